"""Random jitter of the last burst edge by noise source, an estimate from the model bench."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from doc import results as run  # noqa: E402
from doc.datasheet import JITTER_ENDS, JITTER_SOURCES, jitter_ends  # noqa: E402

SOURCE = ("estimate of the model bench from the impulse sensitivity function and .noise, blocks on transistors "
          "with the extracted ring, notes of spec/model/CORNER/command.log")


def main(results, output):
    figure, panes = plt.subplots(1, len(JITTER_ENDS), figsize=(7.6, 3.8), dpi=100, sharey=True)
    labels = [label for _, label in JITTER_SOURCES] + ["total"]
    positions = np.arange(len(labels))
    height = 0.27
    for offset, (corner, colour) in enumerate(zip(run.CORNERS, ("C0", "C3", "C2"))):
        log = Path(results) / "kapwake" / "spec" / "model" / corner / "command.log"
        for axes, (fcw, (sources, total)) in zip(panes, jitter_ends(log).items()):
            values = [sources[key] for key, _ in JITTER_SOURCES] + [total]
            axes.barh(positions + (offset - 1) * height, values, height, color=colour, label=corner)
            axes.set_title(f"FCW = {fcw}", fontsize=9)
    panes[0].set_yticks(positions, labels, fontsize=7)
    panes[0].invert_yaxis()
    for axes in panes:
        axes.set_xscale("log")
        axes.set_xlabel("last-edge jitter (ps rms, estimate)", fontsize=8)
        axes.axvline(30, color="grey", lw=0.5, ls=":")
        axes.grid(alpha=0.3, axis="x")
    panes[-1].legend(fontsize=7)
    figure.suptitle("Random jitter by source, an estimate (model on extracted-ring benches)", fontsize=10)
    run.plot_footer(figure, results, SOURCE)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: jitter.py RESULTS OUTPUT_PNG")
    try:
        main(*sys.argv[1:])
    except run.ResultsError as error:
        sys.exit(f"jitter.py: {error}")
