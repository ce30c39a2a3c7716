"""Random jitter of the last burst edge by noise source, an estimate from the model bench."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from doc import results as run  # noqa: E402
from doc.datasheet import JITTER_SOURCES  # noqa: E402

SOURCE = ("estimate of the model bench from the impulse sensitivity function and .noise, blocks on transistors "
          "with the extracted ring, notes of spec/model/CORNER/command.log")


def main(results, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    labels = [label for _, label in JITTER_SOURCES] + ["total"]
    positions = np.arange(len(labels))
    height = 0.27
    for offset, (corner, colour) in enumerate(zip(run.CORNERS, ("C0", "C3", "C2"))):
        log = Path(results) / "kapwake" / "spec" / "model" / corner / "command.log"
        notes = run.figures(log, notes=True)
        total = run.figures(log).get("jitter_ps")
        missing = [key for key, _ in JITTER_SOURCES if f"jitter_{key}_ps" not in notes]
        if missing or total is None:
            raise run.ResultsError(f"{log} lacks the jitter of {', '.join(missing) or 'the total'}")
        values = [notes[f"jitter_{key}_ps"] for key, _ in JITTER_SOURCES] + [total]
        axes.barh(positions + (offset - 1) * height, values, height, color=colour, label=corner)
    axes.set_yticks(positions, labels, fontsize=7)
    axes.invert_yaxis()
    axes.set_xscale("log")
    axes.set_xlabel("last-edge jitter (ps rms, estimate)")
    axes.axvline(30, color="grey", lw=0.5, ls=":")
    axes.grid(alpha=0.3, axis="x")
    axes.legend(fontsize=7)
    axes.set_title("Random jitter by source, an estimate (model on extracted-ring benches)", fontsize=10)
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
