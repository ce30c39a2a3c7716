"""Tuning curves of the model at the three corners: coarse codes at fine mid-scale, and the fine span."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from doc import results as run  # noqa: E402
from model.analog import Analog, load_params, ParameterError  # noqa: E402
from model.loop import lock_codes  # noqa: E402

SOURCE = "model (model/analog.py) on DAC sweeps and ring transients of the extracted ring, model bench's params.json"


def main(results, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.6), dpi=100)
    coarse = np.arange(128)
    fine = np.arange(512)
    for corner, colour in zip(run.CORNERS, ("C0", "C3", "C2")):
        ring = Analog(load_params(Path(results) / "kapwake" / "spec" / "model" / corner / "params.json"))
        middle = ring.frequency(coarse, np.full(128, 256)) / 1e6
        low = ring.frequency(coarse, np.zeros(128, dtype=int)) / 1e6
        high = ring.frequency(coarse, np.full(128, 511)) / 1e6
        left.plot(coarse, middle, color=colour, lw=1, label=corner)
        left.fill_between(coarse, low, high, color=colour, alpha=0.15, lw=0)
        for fcw, style in ((24, "-"), (15, "--")):
            code, _ = lock_codes(ring, fcw * ring.params["ref_hz"])
            right.plot(fine, ring.frequency(np.full(512, code), fine) / 1e6, color=colour, ls=style, lw=1,
                       label=f"{corner}, coarse {code}")
    for axes in (left, right):
        for edge in (375, 600):
            axes.axhline(edge, color="grey", lw=0.5, ls=":")
        axes.grid(alpha=0.3)
        axes.set_ylabel("frequency (MHz)")
        axes.legend(fontsize=6)
    left.set_xlabel("coarse code (fine 256, band fine 0 to 511)")
    right.set_xlabel("fine code")
    left.set_title("Coarse bank", fontsize=9)
    right.set_title("Fine bank at the coarse codes of 600 and 375 MHz", fontsize=9)
    figure.suptitle("Tuning curves, model on extracted-ring benches", fontsize=10)
    run.plot_footer(figure, results, SOURCE)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: tuning.py RESULTS OUTPUT_PNG")
    try:
        main(*sys.argv[1:])
    except (run.ResultsError, ParameterError) as error:
        sys.exit(f"tuning.py: {error}")
