"""Known answers of the jitter estimate's arithmetic (model/jitter.py)."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import jitter  # noqa: E402

PERIOD = 1 / 600e6
CHARGE = 0.2e-15


def parameters(fcw=24, h=None, white=1e-23, flicker=0.0, bias=None, low=1e5):
    """A ring of 8 nodes with the ISF h(x) in s/C, flat noise over the cycle
    and a bias spectrum that is zero unless given."""
    phases = (np.arange(64) + 0.5) / 64
    h = h if h is not None else (lambda x: 1e4 * np.sin(2 * np.pi * x))
    bias = bias or {}
    frequency = bias.get("frequency", [1e4, 1e10])
    silent = [0.0] * len(frequency)
    return {
        "fcw": fcw,
        "period_s": PERIOD,
        "start_delay_s": 0.0,
        "tracked_below_hz": low,
        "ring": {
            "nodes": 8,
            "kick_charge_c": CHARGE,
            "kick_phases": phases.tolist(),
            "shifts_s": (h(phases) * CHARGE).tolist(),
            "held_phases": [0.0, 0.25, 0.5, 0.75],
            "white_a2_per_hz": [white] * 4,
            "flicker_a2": [flicker] * 4,
        },
        "bias": {
            "frequency_hz": frequency,
            "dac_bias_per_hz": bias.get("dac_bias", silent),
            "ldo_per_hz": bias.get("ldo", silent),
            "ring_per_hz": bias.get("ring", silent),
        },
    }


def test_white_sine_isf_has_closed_form():
    # h = A sin: mean(h^2) = A^2 / 2, so sigma^2 = 8 t A^2 S / 4
    amplitude, density = 1e4, 1e-23
    p = parameters(h=lambda x: amplitude * np.sin(2 * np.pi * x), white=density)
    t = 23 * PERIOD
    total, shares = jitter.estimate(p)
    expected = math.sqrt(8 * t * amplitude**2 * density / 4)
    assert shares["ring_white"] == pytest.approx(expected, rel=0.01)
    assert total == pytest.approx(expected, rel=0.01)


def test_white_jitter_grows_with_the_square_root_of_the_periods():
    _, four = jitter.estimate(parameters(fcw=5))
    _, sixteen = jitter.estimate(parameters(fcw=17))
    assert sixteen["ring_white"] / four["ring_white"] == pytest.approx(2.0, rel=1e-9)


def test_frozen_frequency_error_grows_linearly_with_the_edges():
    # 1e-12 /Hz from 0.1 to 1 MHz, far below 1/t: the burst sees a fixed
    # frequency error of rms sqrt(0.9e6 x 1e-12) and the edge moves by t times it
    spectrum = {"frequency": [1e5, 1e6, 1.001e6, 1e10], "dac_bias": [1e-12, 1e-12, 1e-60, 1e-60]}
    _, short = jitter.estimate(parameters(fcw=9, white=0.0, bias=spectrum))
    _, long = jitter.estimate(parameters(fcw=17, white=0.0, bias=spectrum))
    expected = 8 * PERIOD * math.sqrt(0.9e6 * 1e-12)
    assert short["dac_bias"] == pytest.approx(expected, rel=0.02)
    assert long["dac_bias"] / short["dac_bias"] == pytest.approx(2.0, rel=0.01)
    assert short["ldo"] < 1e-6 * short["dac_bias"]


def test_flicker_turns_into_jitter_through_the_dc_of_the_isf():
    t = 23 * PERIOD
    constant = jitter.estimate(parameters(h=lambda x: np.full_like(x, 3e3), white=0.0, flicker=1e-18))[1]
    integral, _ = quad(lambda f: (math.sin(math.pi * f * t) / (math.pi * f)) ** 2 / f, 1e5, 1e11, limit=2000,
                       points=[1 / t, 10 / t])
    expected = math.sqrt(8 * 3e3**2 * 1e-18 * integral)
    assert constant["ring_flicker"] == pytest.approx(expected, rel=0.02)

    sine = jitter.estimate(parameters(white=0.0, flicker=1e-18))[1]
    assert sine["ring_flicker"] < 1e-3 * constant["ring_flicker"]


def test_the_sign_of_the_isf_does_not_change_the_jitter():
    plus = jitter.estimate(parameters(h=lambda x: 2e3 + 1e4 * np.sin(2 * np.pi * x), flicker=1e-18))[0]
    minus = jitter.estimate(parameters(h=lambda x: -2e3 - 1e4 * np.sin(2 * np.pi * x), flicker=1e-18))[0]
    assert plus == pytest.approx(minus, rel=1e-12)


@pytest.mark.parametrize("spoil", [
    lambda p: p["ring"].update(shifts_s=p["ring"]["shifts_s"][:-1]),
    lambda p: p["ring"]["shifts_s"].__setitem__(3, float("nan")),
    lambda p: p["ring"].update(white_a2_per_hz=[1e-23, -1e-23, 1e-23, 1e-23]),
    lambda p: p["bias"].update(frequency_hz=[1e10, 1e4]),
    lambda p: p.update(tracked_below_hz=1e3),
    lambda p: p.update(start_delay_s=-1.0),
])
def test_garbled_parameters_fail(spoil):
    p = parameters()
    spoil(p)
    with pytest.raises(ValueError):
        jitter.estimate(p)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        jitter.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"fcw": 24, "period_s": ')
    with pytest.raises(ValueError):
        jitter.load(garbled)
    partial = tmp_path / "partial.json"
    p = parameters()
    del p["ring"]
    partial.write_text(json.dumps(p))
    with pytest.raises(ValueError):
        jitter.load(partial)


def test_command_prints_the_figure(tmp_path, capsys):
    path = tmp_path / "jitter.json"
    p = parameters()
    p["start_edge"] = chain()
    p["output_buffer"] = chain(shift=-2e-13)
    path.write_text(json.dumps(p))
    assert jitter.main([str(path)]) == 0
    output = capsys.readouterr().out
    total, shares = jitter.estimate(p)
    assert set(shares) == {"ring_white", "ring_flicker", "dac_bias", "ldo", "ring_bias", "start_edge", "output_buffer"}
    assert f"jitter_ps = {total * 1e12:.3f}" in output
    assert jitter.main([]) == 2


def chain(shift=1e-13, step=20e-12, white=1e-22, flicker=0.0, count=1):
    return {
        "nodes": ["kd"] * count,
        "step_s": [step] * count,
        "shift_s": [shift] * count,
        "white_a2_per_hz": [white] * count,
        "flicker_a2": [flicker] * count,
    }


def test_chain_white_term_has_closed_form():
    # one kick of 0.1 ps per 0.2 fC standing for 20 ps of 1e-22 A^2/Hz
    p = parameters(white=0.0)
    p["output_buffer"] = chain()
    _, shares = jitter.estimate(p)
    h = 1e-13 / CHARGE
    assert shares["output_buffer"] == pytest.approx(math.sqrt(h**2 * 1e-22 * 20e-12 / 2), rel=1e-9)

    p["output_buffer"] = chain(count=4)
    assert jitter.estimate(p)[1]["output_buffer"] == pytest.approx(2 * shares["output_buffer"], rel=1e-9)


def test_chain_flicker_counts_up_to_its_bandwidth():
    p = parameters(white=0.0)
    p["start_edge"] = chain(white=0.0, flicker=1e-16)
    _, shares = jitter.estimate(p)
    dc = 1e-13 / CHARGE * 1e-8 * 20e-12
    bandwidth = 1 / (2 * math.pi * 40e-12)
    assert shares["start_edge"] == pytest.approx(dc * math.sqrt(math.log(bandwidth / 1e5)), rel=1e-9)


@pytest.mark.parametrize("spoil", [
    lambda c: c.update(step_s=[0.0]),
    lambda c: c.update(white_a2_per_hz=[-1e-22]),
    lambda c: c.update(shift_s=[]),
    lambda c: c.update(shift_s=[float("inf")]),
])
def test_garbled_chain_fails(spoil):
    p = parameters()
    p["output_buffer"] = chain()
    spoil(p["output_buffer"])
    with pytest.raises(ValueError):
        jitter.estimate(p)
