"""Lock transient of the closed loop on transistors, burst by burst, at the three corners."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from doc import results as run  # noqa: E402

SOURCE = ("loop bench, whole top on transistors with the extracted ring and the RTL in Icarus, FCW = 24, N = 4, "
          "notes of spec/loop/CORNER/command.log")


def main(results, output):
    figure, (frequency, coarse, fine) = plt.subplots(3, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    for corner, colour in zip(run.CORNERS, ("C0", "C3", "C2")):
        bursts = run.loop_bursts(Path(results) / "kapwake" / "spec" / "loop" / corner / "command.log")
        index = range(1, len(bursts) + 1)
        for axes, key in ((frequency, "mhz"), (coarse, "coarse"), (fine, "fine")):
            values = [burst[key] for burst in bursts]
            axes.plot(index, values, color=colour, lw=0.8, label=corner)
            locked = [(i, value) for i, value, burst in zip(index, values, bursts) if burst["locked"]]
            unlocked = [(i, value) for i, value, burst in zip(index, values, bursts) if not burst["locked"]]
            if locked:
                axes.plot(*zip(*locked), "o", color=colour, ms=4)
            if unlocked:
                axes.plot(*zip(*unlocked), "o", color=colour, ms=4, mfc="white")
    frequency.axhline(600, color="grey", lw=0.5)
    for bound in (600 * 0.9975, 600 * 1.0025):
        frequency.axhline(bound, color="grey", lw=0.5, ls=":")
    frequency.set_ylabel("burst (MHz)")
    coarse.set_ylabel("coarse code")
    fine.set_ylabel("fine code")
    fine.set_xlabel("burst (filled: locked high after its capture)")
    frequency.legend(fontsize=7, ncol=3)
    for axes in (frequency, coarse, fine):
        axes.grid(alpha=0.3)
    figure.suptitle("Lock on transistors, extracted ring (loop bench)", fontsize=10)
    run.plot_footer(figure, results, SOURCE)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lock.py RESULTS OUTPUT_PNG")
    try:
        main(*sys.argv[1:])
    except run.ResultsError as error:
        sys.exit(f"lock.py: {error}")
