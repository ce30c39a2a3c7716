"""Reading a finished sign-off run for the datasheet and its plots."""

import json
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("kapwake", "ring")
CORNERS = ("tt", "ss_hot", "ff_cold")
GENERATED = ("doc/datasheet.rst", "doc/plots/*.png")

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
NOTE_FIGURE = re.compile(r"^note: ([a-z][a-z0-9_]*) = (\S+)$")


class ResultsError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ResultsError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ResultsError(f"{where}: '{text}' is not a finite number")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    return path.read_text()


def figures(path, notes=False):
    """The `name = number` lines of a command bench's log, or its `note: name = number` lines."""
    pattern = NOTE_FIGURE if notes else FIGURE_LINE
    found = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        match = pattern.match(line.strip())
        if match:
            name, text = match.groups()
            if name in found:
                raise ResultsError(f"{path}:{line_number}: {name} is printed twice")
            found[name] = number(text, f"{path}:{line_number}")
    return found


def report(results, name):
    path = Path(results) / name / "report.json"
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None
    for key in ("verdict", "figures", "checks"):
        if key not in data:
            raise ResultsError(f"{path} has no {key}")
    return data


def git(*arguments, where=ROOT):
    done = subprocess.run(["git", "-C", str(where), *arguments], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else None


def shown_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def tree_commit():
    """Commit of this tree, with a mark when files other than the generated ones differ from it."""
    commit = git("rev-parse", "--short=7", "HEAD")
    if commit is None:
        raise ResultsError(f"{ROOT} is not a git work tree")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                  *(f":(exclude,glob){pattern}" for pattern in GENERATED))
    return commit + (" with uncommitted changes" if changed else "")


def run_description(results, generation=True):
    """One line naming the run by its configurations, verdicts and the commit it ran on, and this tree's commit.

    A run's folder is not named: it is a place on one machine, not a run that a reader can find again.
    """
    results = Path(results)
    verdicts = ", ".join(f"{name} SIGNOFF {report(results, name)['verdict']}" for name in CONFIGURATIONS)
    configurations = " and ".join(f"signoff/{name}.toml" for name in CONFIGURATIONS)
    top = git("rev-parse", "--show-toplevel", where=results) if results.is_dir() else None
    if top is not None and Path(top).resolve() != ROOT:
        ran_on = f"commit {git('rev-parse', '--short=7', 'HEAD', where=results)}"
    else:
        ran_on = f"this tree ({tree_commit()})"
    text = f"sign-off run of {configurations} on {ran_on} ({verdicts})"
    return text + (f", generated at commit {tree_commit()}" if generation else "")


def bench_folder(results, configuration, bench, corner):
    return Path(results) / configuration / "spec" / bench / corner.replace(" ", "_").replace("=", "_")


def loop_bursts(path):
    """Bursts of the loop bench's notes: time, coarse, fine, cycles, MHz, lock point and locked."""
    pattern = re.compile(r"^note: burst at (\S+) ns: coarse (\d+) fine (\d+), (\d+) cycles, (\S+) MHz, "
                         r"lock point (\S+) ps, locked ([01]) after its capture$")
    bursts = []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.startswith("note: burst at"):
            continue
        match = pattern.match(line.strip())
        if not match:
            raise ResultsError(f"{path}:{line_number}: burst note not understood")
        where = f"{path}:{line_number}"
        time, coarse, fine, cycles, mhz, offset, locked = match.groups()
        bursts.append(dict(time_ns=number(time, where), coarse=int(coarse), fine=int(fine), cycles=int(cycles),
                           mhz=number(mhz, where), lock_point_ps=number(offset, where), locked=int(locked)))
    if not bursts:
        raise ResultsError(f"{path} has no burst notes")
    return bursts


def plot_footer(figure, results, source):
    """Small print under a plot: what made the data and which run."""
    import textwrap
    text = f"Source: {source}. Data from the {run_description(results)}."
    width = int(figure.get_figwidth() * 19)
    figure.text(0.01, 0.005, "\n".join(textwrap.wrap(text, width)), fontsize=6, va="bottom", ha="left")
