# ==============================================================================
# plot_sparam.py  Mixed-mode S-parameter plot of one sparam run
# ==============================================================================
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ta_measure import read_wrdata  # noqa: E402
from ta_measure.mixed_mode import mixed_mode, single_ended  # noqa: E402


def main(data, output, title):
    frequency, vectors = read_wrdata(data, 20, "frequency")
    differential, _, conversion, _ = mixed_mode(single_ended(vectors))
    curves = {"Sdd21": differential[:, 1, 0], "Sdd11": differential[:, 0, 0], "Sdd22": differential[:, 1, 1],
              "Scd21": conversion[:, 1, 0]}
    figure, axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, curve in curves.items():
        axes.semilogx(frequency / 1e9, 20 * numpy.log10(numpy.maximum(abs(curve), 1e-10)), label=label)
    axes.axvspan(1, 12, color="0.92")
    axes.set_xlim(0.1, 40)
    axes.set_ylim(-60, 15)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:4])
