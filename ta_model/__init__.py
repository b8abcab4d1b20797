# ==============================================================================
# __init__.py  Behavioural model of the amplifier, fit and runs
# ==============================================================================
from .compression import (compression_point, power_dbm, read_compression, source_emf,
                          write_compression)
from .fit import STAGES, Stage, fit_stage, stage_currents
from .netlist import amplifier_body, model_body
from .spice import SimulationError, run_ngspice
