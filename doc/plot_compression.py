# ==============================================================================
# plot_compression.py  Input compression curve at 6 GHz
# ==============================================================================
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ta_measure import DataError  # noqa: E402
from ta_model import compression_point, read_compression  # noqa: E402

def main(output, title, *pairs):
    if not pairs:
        raise DataError("no corner=path pairs given")
    curves = {}
    for pair in pairs:
        corner, _, path = pair.partition("=")
        if not corner or not path:
            raise DataError(f"'{pair}' is not corner=path")
        if corner in curves:
            raise DataError(f"corner {corner} given twice")
        curves[corner] = read_compression(path)
    points = {corner: compression_point(pin, gain) for corner, (pin, _, gain) in curves.items()}

    # output power left, gain right
    figure, power_axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    gain_axes = power_axes.twinx()
    for index, (corner, (pin, pout, gain)) in enumerate(curves.items()):
        colour = f"C{index}"
        pin_point, pout_point = points[corner]
        power_axes.plot(pin, pout, color=colour,
                        label=f"{corner}, input P1dB {pin_point:.1f} dBm, output {pout_point:.1f} dBm")
        gain_axes.plot(pin, gain, color=colour, linestyle="--")
        power_axes.plot(pin_point, pout_point, "o", color=colour, markersize=5)
        gain_axes.plot(pin_point, pout_point - pin_point, "o", color=colour, markersize=5,
                       markerfacecolor="none")
    power_axes.set_xlabel("Input power (dBm)")
    power_axes.set_ylabel("Output power (dBm), solid")
    gain_axes.set_ylabel("Gain (dB), dashed")
    power_axes.set_title(title, fontsize=9)
    power_axes.grid(True, linewidth=0.3)

    # legend in front of the gain curves
    power_axes.set_zorder(gain_axes.get_zorder() + 1)
    power_axes.patch.set_visible(False)
    power_axes.legend(fontsize=7, loc="lower right", framealpha=0.95)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: plot_compression.py OUTPUT_PNG TITLE CORNER=COMPRESSION_DAT ...")
    try:
        main(*sys.argv[1:])
    except DataError as error:
        sys.exit(f"plot_compression: {error}")
