"""Known-answer tests of the datasheet generator on small made-up runs."""

from pathlib import Path

import pytest

from doc import datasheet
from doc.results import ResultsError

ROOT = Path(__file__).resolve().parent.parent
POWER = ROOT / "tests" / "cases" / "power"
HEADER = "row,where,value,unit,netlist\n"


def configuration():
    """Two rows on one deck bench that holds the drawn ring and one on the model."""
    return {
        "name": "kapwake",
        "corners": ["tt", "ss_hot", "ff_cold"],
        "rows": [
            {"name": "coarse_step", "figure": "dac_ring.coarse_step_max_mhz", "max": 20, "unit": "MHz",
             "about": "largest coarse step"},
            {"name": "range_high", "figure": "dac_ring.high_mhz", "min": 600, "unit": "MHz",
             "about": "code 127"},
            {"name": "cold_start", "figure": "model.cold_start_bursts", "max": 30, "about": "cold start"},
        ],
        "benches": datasheet.load_configuration(ROOT / "signoff" / "kapwake.toml")["benches"],
        "cells": datasheet.load_configuration(ROOT / "signoff" / "kapwake.toml")["cells"],
    }


def cells_spice(results, bench, corner, cells):
    folder = results / "kapwake" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* The cells of bench {bench}"]
    lines += [f"* {name}, extracted by Magic" if name == "ring" else f"* {name}" for name in cells]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n.subckt x a\n.ends\n")


def made_up_run(tmp_path, values):
    results = tmp_path / "signoff"
    (results / "kapwake" / "spec").mkdir(parents=True)
    (results / "kapwake" / "spec" / "values.csv").write_text(HEADER + values)
    for corner in ("tt", "ss_hot", "ff_cold"):
        cells_spice(results, "dac_ring", corner, ["ring", "bias", "ldo", "dac"])
        cells_spice(results, "model", corner, ["ring", "ldo", "bias", "dac", "phasegen", "counter", "sampler",
                                                "outbuf", "lsup"])
        cells_spice(results, "counter", corner, ["counter"])
    return results


# worst figure

@pytest.mark.parametrize("first, second", [(("tt", 13.5), ("ff_cold", 15.0)), (("ff_cold", 15.0), ("tt", 13.5))])
def test_worst_of_a_maximum_is_the_largest(first, second):
    row = {"name": "coarse_step", "max": 20, "unit": "MHz"}
    entries = [(where, value, "MHz") for where, value in (first, second)]
    assert datasheet.worst(entries, row) == ("ff_cold", 15.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum_is_the_smallest(order):
    row = {"name": "range_high", "min": 600, "unit": "MHz"}
    entries = [("tt", 863.2, "MHz"), ("ss_hot", 789.4, "MHz"), ("ff_cold", 965.7, "MHz")][::order]
    assert datasheet.worst(entries, row) == ("ss_hot", 789.4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_is_the_nearest_edge(order):
    row = {"name": "lock_offset_loop", "min": -40, "max": 40, "unit": "ps"}
    entries = [("tt", -30.0, "ps"), ("ss_hot", 39.0, "ps")][::order]
    assert datasheet.worst(entries, row) == ("ss_hot", 39.0)


def test_worst_from_values_csv_in_both_orders(tmp_path):
    for order, lines in enumerate(["coarse_step,tt,13.4,MHz,schematic\ncoarse_step,ff_cold,15.0,MHz,schematic\n",
                                   "coarse_step,ff_cold,15.0,MHz,schematic\ncoarse_step,tt,13.4,MHz,schematic\n"]):
        path = tmp_path / f"values{order}.csv"
        path.write_text(HEADER + lines)
        values = datasheet.read_values(path, configuration())
        assert datasheet.worst(values["coarse_step"], configuration()["rows"][0]) == ("ff_cold", 15.0)


def test_unit_that_differs_from_the_row_fails():
    with pytest.raises(ResultsError, match="values.csv gives"):
        datasheet.worst([("tt", 15.0, "kHz")], {"name": "coarse_step", "max": 20, "unit": "MHz"})


# missing and garbled input

def test_row_missing_from_values_csv_fails(tmp_path):
    results = made_up_run(tmp_path, "coarse_step,tt,13.4,MHz,schematic\nrange_high,tt,863.2,MHz,schematic\n")
    with pytest.raises(ResultsError, match="cold_start of kapwake has no figure"):
        datasheet.row_table([configuration()], results, {})


def test_missing_row_on_the_pending_list_is_open(tmp_path):
    results = made_up_run(tmp_path, "coarse_step,tt,13.4,MHz,schematic\nrange_high,tt,863.2,MHz,schematic\n")
    pending = {"kapwake:spec:cold_start": "not built yet; the search is missing"}
    table = datasheet.row_table([configuration()], results, pending)
    assert table[2][2] == "not measured"
    assert table[2][5] == "open: not built yet"


@pytest.mark.parametrize("line", ["coarse_step,tt,fast,MHz,schematic", "coarse_step,tt,nan,MHz,schematic",
                                  "coarse_step,tt,13.4,MHz", "coarse_stop,tt,13.4,MHz,schematic",
                                  "coarse_step,,13.4,MHz,schematic"])
def test_garbled_values_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + line + "\n")
    with pytest.raises(ResultsError):
        datasheet.read_values(path, configuration())


def test_values_csv_without_its_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("coarse_step,tt,13.4,MHz,schematic\n")
    with pytest.raises(ResultsError, match="header"):
        datasheet.read_values(path, configuration())


def test_missing_values_csv_fails(tmp_path):
    with pytest.raises(ResultsError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv", configuration())


# source of each figure

def test_source_of_a_model_row(tmp_path):
    results = made_up_run(tmp_path, "")
    assert datasheet.source(configuration(), "model", results) == "model, fed from benches on the extracted ring"


def test_source_of_a_deck_bench_on_the_ring(tmp_path):
    results = made_up_run(tmp_path, "")
    assert datasheet.source(configuration(), "dac_ring", results) == "extracted ring"


def test_source_of_a_schematic_row(tmp_path):
    results = made_up_run(tmp_path, "")
    assert datasheet.source(configuration(), "counter", results) == "schematic"


def test_source_of_the_ring_configuration(tmp_path):
    ring = datasheet.load_configuration(ROOT / "signoff" / "ring.toml")
    folder = tmp_path / "ring" / "spec" / "ring_start" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench ring_start\n* ring, extracted by Magic\n")
    assert datasheet.source(ring, "ring_start", tmp_path) == "extracted ring"


def test_run_that_simulated_the_ring_schematic_fails(tmp_path):
    results = made_up_run(tmp_path, "")
    cells_spice(results, "dac_ring", "ss_hot", ["bias", "ldo", "dac"])
    (results / "kapwake" / "spec" / "dac_ring" / "ss_hot" / "cells.spice").write_text(
        "* The cells of bench dac_ring\n* ring\n* bias\n")
    with pytest.raises(ResultsError, match="extracted nothing"):
        datasheet.source(configuration(), "dac_ring", results)


def test_unknown_bench_fails(tmp_path):
    results = made_up_run(tmp_path, "")
    with pytest.raises(ResultsError, match="no bench named"):
        datasheet.source(configuration(), "power_typo", results)


def test_bench_without_a_run_folder_fails(tmp_path):
    results = made_up_run(tmp_path, "")
    with pytest.raises(ResultsError, match="no run"):
        datasheet.source(configuration(), "ripple", results)


# pending reasons and numbers

def test_first_clause_stops_outside_parentheses():
    reason = "0.052 % at ff_cold (0.040 at tt; 0.016 at ss_hot), model bench; the miss is the simulator's: more"
    assert datasheet.first_clause(reason) == "0.052 % at ff_cold (0.040 at tt; 0.016 at ss_hot), model bench"


@pytest.mark.parametrize("value, text", [(14.9978, "15.00"), (0.03655135, "0.03655"), (1760.65, "1761"),
                                         (24.0, "24"), (-11.033, "-11.03"), (0.0, "0")])
def test_shown_numbers(value, text):
    assert datasheet.shown(value) == text


# power

def test_power_of_the_test_input():
    power = datasheet.read_power({n: POWER / f"n{n}" / "command.log" for n in (2, 4, 16)})
    assert power[4]["average_mw"] == 0.8
    assert power[16]["share_logic_uw"] == 145
    text = datasheet.power_section(power, "test input", POWER)
    assert "not from a run" in text
    assert "260 (32 %)" in text


def test_power_run_at_the_wrong_n_fails():
    with pytest.raises(ResultsError, match="not N = 4"):
        datasheet.read_power({4: POWER / "n2" / "command.log"})


def test_power_log_without_a_share_fails(tmp_path):
    path = tmp_path / "command.log"
    lines = (POWER / "n4" / "command.log").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("share_ring_uw")) + "\n")
    with pytest.raises(ResultsError, match="share_ring_uw"):
        datasheet.read_power({4: path})


def test_power_log_with_a_garbled_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text((POWER / "n4" / "command.log").read_text().replace("average_mw = 0.8", "average_mw = 0.8x"))
    with pytest.raises(ResultsError, match="not a number"):
        datasheet.read_power({4: path})


# jitter at both ends of the band

def jitter_log(tmp_path, ends, worst=None):
    """A model bench log with every source at each end, scaled so that the ends differ."""
    lines = []
    for fcw, total in ends.items():
        for index, (key, _) in enumerate(datasheet.JITTER_SOURCES):
            lines.append(f"note: jitter_{fcw}_{key}_ps = {total / 10 + index}")
        lines.append(f"jitter_{fcw}_ps = {total}")
    lines.append(f"jitter_ps = {max(ends.values()) if worst is None else worst}")
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("low, high", [(25.5, 12.0), (12.0, 25.5)])
def test_jitter_ends_reads_each_end_in_both_orders(tmp_path, low, high):
    ends = datasheet.jitter_ends(jitter_log(tmp_path, {15: low, 24: high}))
    assert ends[15][1] == low and ends[24][1] == high
    assert ends[15][0]["ring_white"] == pytest.approx(low / 10)
    assert ends[24][0]["output_buffer"] == pytest.approx(high / 10 + len(datasheet.JITTER_SOURCES) - 1)


def test_jitter_total_that_is_not_the_worse_end_fails(tmp_path):
    with pytest.raises(ResultsError, match="worse"):
        datasheet.jitter_ends(jitter_log(tmp_path, {15: 25.5, 24: 12.0}, worst=12.0))


def test_jitter_log_without_an_end_fails(tmp_path):
    path = jitter_log(tmp_path, {15: 25.5, 24: 12.0})
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "jitter_24_ps" not in line))
    with pytest.raises(ResultsError, match="jitter_24_ps"):
        datasheet.jitter_ends(path)


def test_jitter_log_without_a_source_fails(tmp_path):
    path = jitter_log(tmp_path, {15: 25.5, 24: 12.0})
    path.write_text(path.read_text().replace("note: jitter_15_ldo_ps", "note: jitter_15_ldx_ps"))
    with pytest.raises(ResultsError, match="jitter_15_ldo_ps"):
        datasheet.jitter_ends(path)


# naming the run

def test_run_is_named_by_configuration_and_commit_not_by_folder(tmp_path):
    from doc import results as run
    folder = tmp_path / "scratch-folder"
    for name, verdict in (("kapwake", "OPEN"), ("ring", "PASS")):
        (folder / name).mkdir(parents=True)
        (folder / name / "report.json").write_text(f'{{"verdict": "{verdict}", "figures": {{}}, "checks": []}}')
    text = run.run_description(folder, generation=False)
    assert "scratch-folder" not in text and str(tmp_path) not in text
    assert "signoff/kapwake.toml and signoff/ring.toml" in text
    assert "kapwake SIGNOFF OPEN, ring SIGNOFF PASS" in text


def test_run_without_a_report_fails(tmp_path):
    from doc import results as run
    (tmp_path / "kapwake").mkdir()
    with pytest.raises(ResultsError):
        run.run_description(tmp_path)
