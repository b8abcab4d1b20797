# ==============================================================================
# __init__.py  Measurement helpers for the amplifier benches
# ==============================================================================
from .corners import read_values, worst
from .figures import (band_max, db, gbw_ghz, mu, mu_min, ripple, slope, upper_3db,
                      value_at)
from .mixed_mode import mixed_mode, single_ended
from .post import report
from .ringing import second_peak_ratio
from .noise import noise_figure_at, noise_figure_db
from .spice_data import DataError, read_wrdata, require, signoff_file
from .tone import (amplitude, crossings, envelope, period_edges, settle_time,
                   settled_amplitude, window_mean)
