"""doc/datasheet.rst from a finished sign-off run: every row of both configurations, power and area."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from doc import results as run  # noqa: E402
from doc.results import ResultsError  # noqa: E402

ROOT = run.ROOT
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
POWER_N = (2, 4, 16)
POWER_FCW = 24
POWER_SHARES = (("ldo", "LDO"), ("bias", "bias"), ("dac", "DAC"), ("ring", "ring"), ("counter", "counter"),
                ("phasegen", "phase generator"), ("outbuf", "output buffer"), ("lsup", "level shifters"),
                ("logic", "logic"))
POWER_KEYS = ("average_mw", "burst_mhz", "n", "fcw") + tuple(f"share_{name}_uw" for name, _ in POWER_SHARES)
AREA_BLOCKS = ("ldo", "bias", "dac", "ring", "phasegen", "counter", "sampler", "outbuf", "lsup")
JITTER_SOURCES = (("ring_white", "ring devices, white"), ("ring_flicker", "ring devices, flicker"),
                  ("dac_bias", "DAC and bias"), ("ldo", "LDO"), ("ring_bias", "ring bias diodes"),
                  ("start_edge", "start edge"), ("output_buffer", "output buffer"))


# Configuration

def load_configuration(path):
    """The configuration with its included limits: corners, rows in order, benches and cells."""
    path = Path(path)
    try:
        own = tomllib.loads(run.read_text(path))
        included = tomllib.loads(run.read_text(ROOT / own["include"])) if "include" in own else {}
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None
    rows = included.get("spec", []) + own.get("spec", [])
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise ResultsError(f"{path}: a row name is used twice")
    return {
        "name": path.stem,
        "corners": [corner["name"] for corner in included.get("corner", []) + own.get("corner", [])],
        "rows": rows,
        "benches": {bench["name"]: bench for bench in own.get("bench", [])},
        "cells": {cell["name"]: cell for cell in own.get("cell", [])},
    }


def load_pending(path):
    pending = {}
    for line in run.read_text(path).splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def first_clause(reason):
    """The reason up to its first semicolon or colon outside parentheses."""
    depth = 0
    for index, character in enumerate(reason):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0 and character in ";:":
            return reason[:index].strip()
    return reason.strip()


# Figures

def read_values(path, configuration):
    """values.csv as row -> list of (where, value, unit); any line that can't be read fails."""
    known = {row["name"] for row in configuration["rows"]}
    values = {}
    lines = list(csv.reader(run.read_text(path).splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise ResultsError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for line_number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise ResultsError(f"{path}:{line_number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, _ = fields
        if name not in known:
            raise ResultsError(f"{path}:{line_number}: no row {name!r} in {configuration['name']}")
        if not where:
            raise ResultsError(f"{path}:{line_number}: {name} has no corner")
        values.setdefault(name, []).append((where, run.number(text, f"{path}:{line_number}"), unit))
    return values


def margin(value, row):
    """Distance inside the row's limits; negative outside them."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise ResultsError(f"row {row['name']} has no limit")
    return min(margins)


def worst(entries, row):
    """The (where, value) with the least margin, the first of equals."""
    chosen = None
    for where, value, unit in entries:
        if unit != row.get("unit", ""):
            raise ResultsError(f"row {row['name']}: values.csv gives {unit!r}, the configuration {row.get('unit', '')!r}")
        if chosen is None or margin(value, row) < margin(chosen[1], row):
            chosen = (where, value)
    return chosen


# Where each figure comes from

def deck_cells(deck, cells):
    """Cells that a deck bench instances, through the subcircuits of the project files it includes."""
    instances = {None: set()}
    texts = [ROOT / deck]
    seen = set()
    while texts:
        path = texts.pop()
        if path in seen:
            continue
        seen.add(path)
        current = None
        for line in run.read_text(path).splitlines():
            words = line.split()
            if not words:
                continue
            first = words[0].lower()
            if first in (".include", ".inc"):
                included = (path.parent / words[1].strip("\"'")).resolve()
                if ROOT in included.parents and included.is_file():
                    texts.append(included)
            elif first == ".subckt":
                current = words[1].lower()
                instances.setdefault(current, set())
            elif first == ".ends":
                current = None
            elif first.startswith("x"):
                models = [word for word in words[1:] if "=" not in word]
                if models:
                    instances[current].add(models[-1].lower())

    found = set()
    waiting = list(instances[None])
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        found.add(name)
        waiting.extend(instances.get(name, ()))
    return sorted(name for name in found if name in cells)


def bench_cells(configuration, bench_name):
    bench = configuration["benches"][bench_name]
    if "command" in bench:
        return sorted(bench.get("cell", []))
    if "deck" in bench:
        return deck_cells(bench["deck"], configuration["cells"])
    raise ResultsError(f"bench {bench_name} has neither a deck nor a command")


def extracted_in_run(folder):
    """Cells of a run folder's cells.spice, as name -> True where extracted by Magic."""
    listed = {}
    for line in run.read_text(folder / "cells.spice").splitlines()[1:]:
        match = re.match(r"^\* (\w+)(, extracted by Magic)?$", line.strip())
        if match:
            listed[match.group(1)] = bool(match.group(2))
        elif not line.startswith("*"):
            break
    return listed


def confirm_run(folder, drawn):
    extracted = sorted(name for name, flag in extracted_in_run(folder).items() if flag)
    if extracted != drawn:
        raise ResultsError(f"{folder}/cells.spice has extracted {extracted or 'nothing'}, "
                           f"the configuration {drawn or 'nothing'}")


def drawn_cells(configuration, bench_name):
    return [name for name in bench_cells(configuration, bench_name) if "layout" in configuration["cells"][name]]


def source(configuration, bench_name, results):
    """Label of a bench's figures: model, RTL, flow, extracted cells or schematic, confirmed by its runs."""
    if bench_name not in configuration["benches"]:
        raise ResultsError(f"{configuration['name']}: no bench named {bench_name}")
    drawn = drawn_cells(configuration, bench_name)

    # every run folder of the bench must agree with the configuration
    folder = Path(results) / configuration["name"] / "spec" / bench_name
    runs = sorted(path.parent for path in folder.glob("*/cells.spice"))
    if not runs:
        raise ResultsError(f"{folder} holds no run with a cells.spice")
    for path in runs:
        confirm_run(path, drawn)

    layout = " and ".join(f"extracted {name}" for name in drawn)
    if bench_name == "logic":
        return "RTL in Icarus"
    if bench_name == "flow":
        return "ORFS on sky130hd"
    if bench_name == "model":
        return f"model, fed from benches on the {layout}" if drawn else "model, fed from schematic benches"
    if bench_name == "compare":
        return f"model against transistors, {layout}" if drawn else "model against the schematic"
    return layout or "schematic"


# Text helpers

def shown(value):
    """Whole numbers as they are, others to four significant digits without an exponent."""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for fields in [header] + rows:
        for index, field in enumerate(fields):
            lines.append(("   * - " if index == 0 else "     - ") + (str(field) if str(field) else ""))
    return "\n".join(lines) + "\n"


# Rows of both configurations

def row_table(configurations, results, pending):
    table = []
    for configuration in configurations:
        name = configuration["name"]
        values = read_values(Path(results) / name / "spec" / "values.csv", configuration)
        for row in configuration["rows"]:
            bench_name = row["figure"].split(".")[0]
            key = f"{name}:spec:{row['name']}"
            entries = values.get(row["name"])
            if not entries:
                if key in pending:
                    table.append([f"{row['about']} ({row['name']})", limit_text(row), "not measured", "",
                                  f"``{bench_name}``", f"open: {first_clause(pending[key])}"])
                    continue
                raise ResultsError(f"row {row['name']} of {name} has no figure in values.csv")
            label = source(configuration, bench_name, results)
            where, value = worst(entries, row)
            status = "met" if margin(value, row) >= 0 else "missed"
            if row.get("stretch"):
                status = f"stretch, {status}"
            if key in pending:
                status = f"{status}, open: {first_clause(pending[key])}"
            unit = f" {row['unit']}" if row.get("unit") else ""
            table.append([f"{row['about']} ({row['name']})", limit_text(row), f"{shown(value)}{unit}", where,
                          f"{label} (``{bench_name}``)", status])
    return table


# Power

def power_logs(results, configuration, override):
    """command.log of the power bench at N = 2, 4 and 16, or None while the bench is not configured."""
    if override is not None:
        return {n: Path(override) / f"n{n}" / "command.log" for n in POWER_N}
    if "power" not in configuration["benches"]:
        return None
    return {2: Path(results) / f"power-tt-{POWER_FCW}-2" / "spec" / "power" / "tt" / "command.log",
            4: Path(results) / "kapwake" / "spec" / "power" / "tt" / "command.log",
            16: Path(results) / f"power-tt-{POWER_FCW}-16" / "spec" / "power" / "tt" / "command.log"}


def read_power(logs):
    power = {}
    for n, path in logs.items():
        found = run.figures(path)
        missing = [key for key in POWER_KEYS if key not in found]
        if missing:
            raise ResultsError(f"{path} does not print {', '.join(missing)}")
        if found["n"] != n or found["fcw"] != POWER_FCW:
            raise ResultsError(f"{path} is a run at N = {shown(found['n'])}, FCW = {shown(found['fcw'])}, "
                               f"not N = {n}, FCW = {POWER_FCW}")
        power[n] = found
    return power


def power_section(power, label, override):
    rows = []
    for key, block in POWER_SHARES:
        cells = []
        for n in POWER_N:
            share = power[n][f"share_{key}_uw"]
            cells.append(f"{shown(share)} ({100 * share / (1000 * power[n]['average_mw']):.0f} %)")
        rows.append([block] + cells)
    rows.append(["total"] + [f"{shown(1000 * power[n]['average_mw'])}" for n in POWER_N])
    header = ["block (uW, share)"] + [f"N = {n} ({shown(power[n]['burst_mhz'])} MHz)" for n in POWER_N]
    text = (f"Average power from the 1.8 V rail in lock at FCW = {POWER_FCW} and tt, from the power bench "
            f"({label}). The logic's share comes from its synthesised netlist simulated alone with the inputs "
            "of a locked burst. The row at N = 4 is the sign-off run's, and N = 2 and 16 are runs of the "
            "same bench by hand (``make power N=2`` and ``make power N=16``) into the same results folder. The "
            "specification's power row (1.5 mW) is set at N = 4 alone; at smaller N the ring, counter and output "
            "buffer run more often, and a rail budgeted for N = 2 takes the N = 2 column.\n\n")
    if override is not None:
        text = (f"**The power figures below are test input from {run.shown_path(override)}, not from a run.**\n\n"
                + text)
    return text + list_table(header, rows, [30, 23, 23, 24])


# Area

def block_areas():
    """Silicon, MIM and footprint of each block from benches/area.tcl, um2."""
    done = subprocess.run(["tclsh", str(ROOT / "benches" / "area.tcl")], capture_output=True, text=True)
    if done.returncode != 0:
        raise ResultsError(f"benches/area.tcl failed: {done.stderr.strip()}")
    areas = {}
    for line in done.stdout.splitlines()[1:]:
        words = line.split()
        if words and words[0] in AREA_BLOCKS:
            if len(words) != 5:
                raise ResultsError(f"benches/area.tcl printed '{line}'")
            areas[words[0]] = dict(count=int(words[1]), silicon=run.number(words[2], "area.tcl"),
                                   mim=run.number(words[3], "area.tcl"), footprint=run.number(words[4], "area.tcl"))
    missing = [block for block in AREA_BLOCKS if block not in areas]
    if missing:
        raise ResultsError(f"benches/area.tcl printed no area for {', '.join(missing)}")
    return areas


def logic_die(results):
    path = Path(results) / "kapwake" / "spec" / "flow" / "tt" / "command.log"
    for line in run.read_text(path).splitlines():
        match = re.match(r"^note: (\d+) instances, (\d+) of them cells other than fill, tap and decap; "
                         r"die (\S+) x (\S+) um$", line.strip())
        if match:
            return (int(match.group(2)), run.number(match.group(3), str(path)), run.number(match.group(4), str(path)))
    raise ResultsError(f"{path} has no note with the die size")


def area_section(results, ring_report):
    areas = block_areas()
    drawn = ring_report["figures"].get("ring.area_um2")
    if drawn is None:
        raise ResultsError("the ring's report.json has no ring.area_um2")
    cells, width, height = logic_die(results)
    rows = []
    total = 0.0
    for block in AREA_BLOCKS:
        area = areas[block]
        if block == "ring":
            rows.append(["ring", "drawn cell, LVS of signoff/ring.toml", "", "", shown(drawn)])
            total += drawn
            continue
        count = f" (x{area['count']})" if area["count"] > 1 else ""
        rows.append([block + count, "device estimate", shown(area["silicon"]), shown(area["mim"]),
                     shown(area["footprint"])])
        total += area["footprint"]
    rows.append(["analog total", "", "", "", shown(total)])
    rows.append(["logic", f"die of the stock OpenROAD flow, {cells} cells", "", "", shown(width * height)])
    return (
        "The analog blocks are given as device area from this tree's netlists (``tclsh benches/area.tcl``). A MOS "
        "device counts W x (L + 0.58 um), a resistor its body and a MIM capacitor its plates. MIM sits between "
        "metal 3 and 4 over a block's own devices, so a block's footprint is the larger of the two. The ring is "
        "its drawn cell as measured by LVS in the sign-off run. The logic is the die that the flow placed it on "
        f"({shown(width)} x {shown(height)} um), not a device estimate, so it is kept apart from the analog "
        "total.\n\n"
        + list_table(["block", "basis", "silicon (um2)", "MIM (um2)", "footprint (um2)"], rows, [18, 40, 14, 14, 14])
    )


# Jitter

JITTER_ENDS = (15, 24)


def jitter_ends(log):
    """Each end's sources and total from a model bench log: {fcw: ({source: ps}, total ps)}."""
    notes = run.figures(log, notes=True)
    printed = run.figures(log)
    ends = {}
    for fcw in JITTER_ENDS:
        total = printed.get(f"jitter_{fcw}_ps")
        if total is None:
            raise ResultsError(f"{log} does not print jitter_{fcw}_ps")
        missing = [key for key, _ in JITTER_SOURCES if f"jitter_{fcw}_{key}_ps" not in notes]
        if missing:
            raise ResultsError(f"{log} has no note of jitter_{fcw}_{missing[0]}_ps")
        ends[fcw] = ({key: notes[f"jitter_{fcw}_{key}_ps"] for key, _ in JITTER_SOURCES}, total)
    if printed.get("jitter_ps") != max(total for _, total in ends.values()):
        raise ResultsError(f"{log}: jitter_ps is not the worse of the two ends")
    return ends


def jitter_section(results, corners):
    sys.path.insert(0, str(ROOT))
    from model.analog import Analog, load_params
    from model.loop import lock_codes

    rows = []
    dither = []
    for corner in corners:
        folder = Path(results) / "kapwake" / "spec" / "model" / corner
        for fcw, (sources, total) in jitter_ends(folder / "command.log").items():
            rows.append([corner, str(fcw)] + [f"{sources[key]:.2f}" for key, _ in JITTER_SOURCES] + [f"{total:.1f}"])

        # one fine code at the lock codes moves edge FCW by FCW times the change of period
        ring = Analog(load_params(folder / "params.json"))
        moves = []
        for fcw in (24, 15):
            coarse, fine = lock_codes(ring, fcw * ring.params["ref_hz"])
            step = fcw * abs(1 / ring.frequency(coarse, fine) - 1 / ring.frequency(coarse, fine + 1))
            moves.append(f"{1e12 * step:.0f} ps (coarse {coarse}, fine {fine})")
        dither.append([corner] + moves)

    header = ["corner", "FCW"] + [label for _, label in JITTER_SOURCES] + ["total (root sum square)"]
    return (
        "Random jitter of the last burst edge is an estimate, not a measurement. The model bench takes the "
        "impulse sensitivity function from small charge kicks in one transient and each source's noise from "
        ".noise at the cycle's bias points (model, fed from benches on the extracted ring), at the lock codes "
        "of FCW = 15 and of FCW = 24; the row judges the worse end. The DAC and bias noise is sampled at the "
        "preset and frozen over the burst, so it moves the whole burst's frequency; its share is largest at "
        "FCW = 15, where the least current sets the frequency. The row jitter_fast_hot (Results) takes the same "
        "estimate at ff with low passives, 1.71 V and 105 C, where the DAC draws the least current over the supply "
        "and temperature range. Figures are ps rms.\n\n"
        + list_table(header, rows)
        + "\nOn top of that, the tracking loop dithers between two fine codes in lock, and one fine code moves "
        "edge FCW by the amounts below from burst to burst. This is deterministic jitter of the last edge, peak "
        "to peak, and it is not part of the random estimate. It is the model's tuning curve at the lock codes "
        "(model, fed from benches on the extracted ring). A fine bank whose step follows the coarse current, to hold "
        "this to 20 ps at both ends of the band, is not built yet (signoff/pending, fine-step).\n\n"
        + list_table(["corner", "FCW = 24", "FCW = 15"], dither)
    )


# Document

def generate(results, output, power_override=None):
    results = Path(results)
    configurations = [load_configuration(ROOT / "signoff" / f"{name}.toml") for name in run.CONFIGURATIONS]
    pending = load_pending(ROOT / "signoff" / "pending")
    description = run.run_description(results)
    run_only = run.run_description(results, generation=False)
    kapwake = configurations[0]
    ring_report = run.report(results, "ring")

    table = row_table(configurations, results, pending)
    logs = power_logs(results, kapwake, power_override)
    if logs is None:
        key = "kapwake:spec:power"
        if key not in pending:
            raise ResultsError("signoff/kapwake.toml has no power bench and signoff/pending has no row for power")
        power = ("The power bench is not built yet, so the specification's power row (1.5 mW at N = 4 and "
                 "600 MHz, tt) stands open in signoff/pending and this datasheet gives no power figure.\n")
    else:
        label = "test input"
        if power_override is None:
            label = source(kapwake, "power", results)
            for path in logs.values():
                confirm_run(path.parent, drawn_cells(kapwake, "power"))
        power = power_section(read_power(logs), label, power_override)
    corners = [corner for corner in run.CORNERS if corner in kapwake["corners"]]
    text = TEMPLATE.format(
        description=description,
        run=run_only,
        rows=list_table(["row", "limit", "worst", "at", "run", "status"], table, [34, 14, 11, 11, 18, 12]),
        power=power,
        area=area_section(results, ring_report),
        jitter=jitter_section(results, corners),
    )
    Path(output).write_text(text)


TEMPLATE = """\
.. Generated by doc/datasheet.py (make datasheet) from the {description}.
   Edit the generator, not this file.

kapwake datasheet
=================

kapwake is the forwarded-clock source for the transmit side of a chiplet
die-to-die link on SKY130 at 1.8 V. It is a duty-cycled all-digital PLL.
Every N cycles of the 25 MHz reference (N = 2 to 16) it presets its ring
oscillator for one cycle, runs it for one cycle and sleeps for the rest. The
codes stay in registers and the ring bias stays on two hold capacitors while
it sleeps. Once locked is high, clk_out carries exactly FCW clock cycles at
FCW x 25 MHz (FCW = 15 to 24, so 375 to 600 MHz) beside the link's data
burst in every run, and never a runt. During the band search and
acquisition a trial with the ring slow carries fewer, because the ring stops
one edge after the run window closes, so a link should wait for locked
before it sends data on run. A low-dropout regulator gives the ring and its
timing blocks their own 1.5 V rail (vreg), which keeps supply noise from
digital neighbours out of the ring.

Two loops share one measurement. A ripple counter counts ring edges while
the run window is open, and a count outside the dead band of FCW and FCW + 1
steps the 7-bit coarse bank by one code. Inside the dead band, an early/late
flop clocked by edge FCW compares it with the reference edge that closes the
window and steps the 9-bit fine bank down when the ring is early and up when
it is late. At cold start a successive-approximation search sets the coarse
code in seven bursts.

Every figure in this datasheet comes from the {run}. The ring is
drawn in Magic, and every bench that uses it simulates the netlist extracted
from that layout (capacitance only). The other analog blocks are SPICE
schematics with junction areas and estimated wire loads. The corners are tt
(1.8 V, 27 C), ss_hot (1.71 V, 105 C, resistors and capacitors high) and
ff_cold (1.89 V, -40 C, low).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.8 V +-5 %
   * - ref
     - in
     - 25 MHz reference, 40 to 60 % duty cycle, also the logic clock (falling edge)
   * - rst_n
     - in
     - asynchronous reset, active low, released synchronously to the logic clock
   * - reg_addr[3:0], reg_wdata[7:0], reg_write
     - in
     - register write, sampled on the falling edge of ref
   * - reg_rdata[7:0]
     - out
     - read data of reg_addr
   * - clk_out
     - out
     - burst clock into a 100 fF pad-driver input
   * - run
     - out
     - high for the run cycle, to frame the link's data burst
   * - locked
     - out
     - lock status, as STATUS bit 0

Registers
---------

A write lands on the falling edge of ref with reg_write high. FCW, N and the
manual codes read back at once, but the loop and the sequencer take them at
the next capture.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 10 58

   * - addr
     - name
     - access
     - reset
     - contents
   * - 0x0
     - CTRL
     - rw
     - 0x00
     - bit 0 enable, bit 1 manual
   * - 0x1
     - FCW
     - rw
     - 24
     - 15 to 24
   * - 0x2
     - N
     - rw
     - 4
     - 2 to 16
   * - 0x3
     - GAIN
     - rw
     - 0x59
     - bits 3:0 acquisition gain, bits 7:4 restart gain, each the exponent of
       a step in eighths of a code (9 is 64 codes, 0 is 1/8 code)
   * - 0x4
     - RATIO
     - rw
     - 20
     - fine codes that one coarse step replaces at a fine end
   * - 0x5
     - CPC
     - rw
     - 4
     - coarse codes a count, for a one-count FCW change
   * - 0x6
     - MCOARSE
     - rw
     - 0
     - manual coarse code, bits 6:0
   * - 0x7, 0x8
     - MFINE_LO, MFINE_HI
     - rw
     - 0, 1
     - manual fine code, bits 7:0 and bit 8
   * - 0x9
     - CODE_COARSE
     - ro
     - 0
     - coarse code driven
   * - 0xA, 0xB
     - CODE_FINE_LO, CODE_FINE_HI
     - ro
     - 0, 1
     - fine code driven, bits 7:0 and bit 8
   * - 0xC
     - COUNT
     - ro
     - 0
     - count taken at the last capture
   * - 0xD
     - STATUS
     - r, w1c
     - 0x00
     - bit 0 locked, bit 1 searching, bit 2 calibration failed, bit 3 error
   * - 0xE, 0xF
     -
     -
     - 0x00
     - unmapped

Burst timing
------------

The logic runs on the falling edge of ref, and the phase generator aligns
the ring's start and stop to rising edges. Times below are from the rising
edge that opens the preset cycle, at 50 % duty cycle.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - time
     - event
   * - -20 ns
     - PRESET rises and the preset switches join the hold capacitors to the
       DAC. At N = 2 and 3 PRESET stays high from the capture before.
   * - 20 ns
     - ARM rises.
   * - 40 ns
     - The start switches release the ring (edge 0), the run window opens and
       run rises.
   * - 60 ns
     - ARM falls.
   * - 80 ns
     - The run window closes. The ring makes one more edge and stops on its
       next falling edge. clk_out has carried edges 0 to FCW - 1.
   * - 100 ns
     - Capture: the logic takes the count and the early/late bit, updates the
       codes and lowers PRESET unless N = 2.
   * - 20 + 40 N ns
     - The next preset begins.

At N = 2 there is no sleep cycle. The capture, the code update and the
settling of the DAC and hold capacitors then all fall in the 16 ns between
the falling edge and the next start at 60 % duty cycle.

Start-up and calibration
------------------------

After reset, write FCW and N, then CTRL = 0x01. PRESET rises on the next
falling edge and the first burst starts 100 ns after it. The band search
sets the seven coarse bits in seven bursts, most significant first, with the
fine code at 256, and STATUS.searching is set meanwhile. Each trial keeps its
bit unless the ring was fast (a count above FCW, or equal to FCW with early
set), so the search ends on the highest code that is not fast, within one
coarse step below FCW x 25 MHz. The fine loop then acquires with a step of
64 codes that halves on every reversal, down to 1/8 code in tracking.

For example, with the unit test's linear ring of 4.7 MHz a coarse step and FCW = 24 the trials
are 64, 96, 80, 72, 68, 66 and 67, and the search ends on 66 at 597.8 MHz.

Calibration fails when the search ends at 127 with the ring still slow, or
at 0 with the next burst, run at code 0, still fast. STATUS bit 2 is then
set, the codes are held and lock is never reported. The next accepted write
or a new enable reruns the search.

Stored codes c and f can be loaded without a search through manual mode:
write FCW, N, MCOARSE = c, MFINE_LO = f & 0xFF, MFINE_HI = f >> 8, then
CTRL = 0x03 and CTRL = 0x01. The first capture then updates the codes at the
restart gain. An accepted FCW change of one count moves the coarse code by
CPC and restarts the fine loop at the restart gain, and a larger change
reruns the search. A new N takes effect at the end of a burst and leaves the
loop alone.

Lock and loss of lock
---------------------

locked rises on the capture of the fourth burst in a row with the count in
the dead band and a fine step of one code or less, as long as no three of
those steps in a row go the same way. It can rise before the gain has
reached 1/8 code.

The dead band is a whole count (25 MHz, 4 % at 600 MHz), so the count alone
cannot see a ring that has moved by less than that. While locked is high, a
run of fine steps the same way therefore doubles the step, after two steps
(three at FCW 15 to 18, or once the step is 2 codes or more), up to the
restart step of 4 codes, and every reversal halves it again. locked falls on
the capture of any of these:

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - event
     - reason
   * - a count outside the dead band
     - the coarse loop steps
   * - a fine step continuing a run that has already moved the fine code by
       8 codes (4 codes at FCW 15 and 16)
     - the ring's speed has moved
   * - a fine-end handover to the coarse bank
     - the coarse step and the restart after it move the ring
   * - a search, a manual capture or an accepted FCW change
     - the loop starts again

Clearing CTRL.enable clears locked too, abandons a burst in flight and holds
the codes. A write of N never drops lock.

Errors
------

A write of FCW outside 15 to 24, of N outside 2 to 16, of a GAIN field above
9, or to a read-only or unmapped address (0x9 to 0xC, 0xE, 0xF) is refused.
The old value is kept and STATUS bit 3 is set. The bit is sticky and is
cleared by writing STATUS with bit 3 set. STATUS bit 2 reports a
calibration that failed (above).

Results
-------

Each row is the specification's or the project's own, with its limit from
signoff/kapwake.limits.toml, signoff/kapwake.toml, signoff/ring.limits.toml
or signoff/ring.toml. The worst figure is the one with the least margin over
the corners and crossings, and "at" names where it was found. The run
column gives the bench and what it simulated: the extracted ring, the
schematic, the model fed from benches on the extracted ring, the RTL in
Icarus or the stock OpenROAD flow. Stretch rows gate nothing. A row that is
open stands in signoff/pending with its reason.

The dac_ring bench simulates the ring at nine coarse codes (0, 16, 32 ...
112 and 127) and takes every other code's frequency from a quadratic in the
DAC's current through the nearest three. The coarse-step figures below
(coarse_step, crossing_slow_cold_step and crossing_fast_hot_step) are
therefore interpolated between those nine codes, and the steps at codes 0
to 2, where the tuning curve is steepest, are not simulated one by one.

{rows}
Tuning
------

.. image:: plots/tuning.png

The model's tuning curves come from DAC sweeps and ring transients on the
extracted ring at each corner, through model/analog.py. The band is the
fine bank's span from code 0 to 511 around the coarse curve at mid-scale.

Lock on transistors
-------------------

.. image:: plots/lock.png

The loop bench runs the whole top on transistors with the extracted ring
and the RTL in Icarus, started warm with the fine code 8 steps off, for 11
bursts at FCW = 24 and N = 4. Each point is one burst.

Jitter
------

{jitter}
.. image:: plots/jitter.png

Power
-----

{power}
Area
----

{area}
The ring's drawn cell is shown below (doc/plots/ring_layout.py from
build/layout/ring.gds, the GDS that ``make layout`` builds from
layout/ring.tcl).

.. image:: plots/ring_layout.png
"""


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", default=str(ROOT / "build" / "signoff"),
                        help="folder that holds kapwake/ and ring/ of a sign-off run")
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--power-override", help="folder of n2/, n4/ and n16/command.log, for tests only")
    options = parser.parse_args(arguments)
    try:
        generate(options.results, options.output, options.power_override)
    except ResultsError as error:
        sys.exit(f"datasheet: {error}")
    print(f"datasheet: wrote {run.shown_path(options.output)}")


if __name__ == "__main__":
    main()
