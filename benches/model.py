# ==============================================================================
# model.py  gm-cell model against the extracted amplifier
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ta_measure import DataError  # noqa: E402
from ta_model import SimulationError  # noqa: E402
from ta_model.runs import (COMPARED, environment, fit_core, model_compression,  # noqa: E402
                           model_sparam, transistor_amplifier, transistor_compression)

# The transistor tone sweep costs minutes a corner, so it runs only at the
# corners of the compression row: typical, slow and cold where the stages
# compress from the gate, and fast and hot where the drain limit sets the point.
COMPRESSION_CORNERS = ("tt", "ss_cold", "ff_hot")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        operating, transistor_db = transistor_amplifier(env, folder)
        stages, icm = fit_core(env, folder, operating, large_signal=True)
        model_db = model_sparam(env, folder, stages, icm)
        ip1db = model_compression(env, folder, stages, icm)[0]
        transistor_ip1db = None
        if env["SIGNOFF_CORNER"] in COMPRESSION_CORNERS:
            transistor_ip1db = transistor_compression(env, folder)[0]
    except (DataError, SimulationError, OSError) as error:
        sys.exit(f"model.py: {error}")

    # parameters, for the datasheet
    with open(folder / "parameters.csv", "w") as handle:
        names = list(stages[1].as_dict())
        handle.write("stage," + ",".join(names) + "\n")
        for stage, values in stages.items():
            handle.write(f"{stage}," + ",".join(f"{values.as_dict()[name]:.6g}" for name in names) + "\n")

    error = np.abs(model_db - transistor_db)
    for frequency, transistor, model in zip(COMPARED, transistor_db, model_db):
        label = f"{frequency / 1e9:g}g"
        print(f"s21_transistor_{label}_db = {transistor:.4f}")
        print(f"s21_model_{label}_db = {model:.4f}")
    for stage, values in stages.items():
        print(f"stage{stage}_gm_ms = {values.gm * 1e3:.4f}")
        print(f"stage{stage}_cgd_ff = {values.cgd * 1e15:.4f}")
        print(f"stage{stage}_cn_ff = {values.cn * 1e15:.4f}")
        print(f"stage{stage}_isteer_ma = {values.isteer * 1e3:.4f}")
        print(f"stage{stage}_vfloor_v = {values.vfloor:.4f}")
        print(f"stage{stage}_vknee_v = {values.vknee:.4f}")
    print(f"s21_error_db = {error.max():.4f}")
    print(f"ip1db_dbm = {ip1db:.4f}")
    if transistor_ip1db is not None:
        print(f"ip1db_model_dbm = {ip1db:.4f}")
        print(f"ip1db_transistor_dbm = {transistor_ip1db:.4f}")
        print(f"ip1db_error_db = {abs(ip1db - transistor_ip1db):.4f}")


if __name__ == "__main__":
    main()
