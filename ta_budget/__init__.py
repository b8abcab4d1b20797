# ==============================================================================
# __init__.py  Error budget of the down-sized line gain
# ==============================================================================
from .allocation import FREQUENCIES, Allocation, allocate
from .line_gain import (CORRECTED, DESIGN_LINES, DESIGN_TERMINATIONS, FORMS, PEAKING, VARIANTS,
                        LineGain, Lines, Stage, Terminations, budget_s21_db, gate_cutoffs,
                        line_gain)
from .ladder import (LADDER_VARIANTS, TRACKING_DB, Validity, form_error_db, form_figures,
                     ladder_s21, ladder_s21_db, validity)
