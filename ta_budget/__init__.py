# ==============================================================================
# __init__.py  Error budget of the down-sized line gain
# ==============================================================================
from .allocation import FREQUENCIES, Allocation, allocate
from .line_gain import (DESIGN_LINES, DESIGN_TERMINATIONS, FORMS, VARIANTS, LineGain, Lines,
                        Stage, Terminations, budget_s21_db, line_gain)
from .ladder import LADDER_VARIANTS, ladder_s21, ladder_s21_db
