# ==============================================================================
# compression.py  Model 1 dB point against the transistors' tone sweep
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ta_measure import DataError  # noqa: E402
from ta_model import SimulationError  # noqa: E402
from ta_model.runs import (environment, fit_core, model_compression,  # noqa: E402
                           transistor_amplifier, transistor_compression)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])

        # model fitted at the corner, as the model bench does
        operating = transistor_amplifier(env, folder)[0]
        stages, icm = fit_core(env, folder, operating, large_signal=True)
        model_point, _, model_gain = model_compression(env, folder, stages, icm)

        # extracted amplifier, a short tone a level
        transistor_point, _, transistor_gain = transistor_compression(env, folder)
    except (DataError, SimulationError, OSError) as error:
        sys.exit(f"compression.py: {error}")

    for stage, values in stages.items():
        print(f"stage{stage}_isteer_ma = {values.isteer * 1e3:.4f}")
        print(f"stage{stage}_vfloor_v = {values.vfloor:.4f}")
        print(f"stage{stage}_vknee_v = {values.vknee:.4f}")
    print(f"gain_transistor_db = {transistor_gain[0]:.4f}")
    print(f"gain_model_db = {model_gain[0]:.4f}")
    print(f"ip1db_transistor_dbm = {transistor_point:.4f}")
    print(f"ip1db_model_dbm = {model_point:.4f}")
    print(f"ip1db_error_db = {abs(model_point - transistor_point):.4f}")


if __name__ == "__main__":
    main()
