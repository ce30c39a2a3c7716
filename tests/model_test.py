"""Known-answer tests of the phase-domain model."""

import copy
import json

import numpy as np
import pytest

from model import __main__ as model_main
from model import analog, loop
from model import logic as registers
from model.logic import Logic

REF = 25e6
T = 1 / REF


def made_up(**changes):
    """A linear DAC and ring: 30 MHz a microamp, 0.2 uA a coarse code, 1/32 of that a fine code."""
    params = {
        "corner": "made_up",
        "generated_by": "tests/model_test.py",
        "ref_hz": REF,
        "coarse_codes": [0, 127],
        "coarse_current_a": [10e-6, 10e-6 + 127 * 0.2e-6],
        "fine_codes": [0, 511],
        "fine_current_a": [-256 * 6.25e-9, 255 * 6.25e-9],
        "fine_coarse": 64,
        "ring_current_a": [5e-6, 20e-6, 40e-6],
        "ring_hz": [150e6, 600e6, 1200e6],
        "burst_scale": 1.0,
        "share_n2": 1.0,
        "share_n3": 1.0,
        "droop_per_s": 0.0,
        "edge0_delay_s": 0.0,
        "count_close_s": 0.0,
        "startup_deviation": [],
        "lock_offset_15_s": 0.0,
        "lock_offset_24_s": 0.0,
        "settling_size_15": 0.0,
        "settling_size_24": 0.0,
        "settling_tau_s": 1e-6,
        "jitter_15": {"period_s": 0.0, "burst_frequency": 0.0, "edge0_s": 0.0},
        "jitter_24": {"period_s": 0.0, "burst_frequency": 0.0, "edge0_s": 0.0},
    }
    # jitter= sets both ends alike
    if "jitter" in changes:
        jitter = changes.pop("jitter")
        changes.setdefault("jitter_15", jitter)
        changes.setdefault("jitter_24", jitter)
    params.update(changes)
    return params


def ring_at(frequency, **changes):
    """An Analog whose offset puts coarse 50, fine 256 exactly at frequency."""
    ring = analog.Analog(made_up(**changes))
    ring.offset = frequency / ring.frequency(50, 256) - 1
    return ring


# tuning curve

def test_tuning_interpolation():
    ring = analog.Analog(made_up())
    # 10 uA + 50 x 0.2 uA = 20 uA, 600 MHz
    assert ring.frequency(50, 256) == pytest.approx(600e6)
    assert ring.frequency(51, 256) - ring.frequency(50, 256) == pytest.approx(6e6)
    # 32 fine codes make one coarse step, in both directions
    assert ring.frequency(50, 288) == pytest.approx(ring.frequency(51, 256))
    assert ring.frequency(50, 224) == pytest.approx(ring.frequency(49, 256))
    # between transient points the curve stays on the line
    assert ring.frequency(0, 256) == pytest.approx(300e6)


def test_burst_scale():
    ring = analog.Analog(made_up(burst_scale=0.98))
    assert ring.frequency(50, 256) == pytest.approx(0.98 * 600e6)


def test_ring_curve_never_extrapolates_below_its_lowest_point():
    # the curve's first point is the DAC's lowest current, 8.4 uA at coarse 0 and
    # fine 0; a pchip through these points would go negative below it
    params = made_up(ring_current_a=[8.4e-6, 9e-6, 40e-6], ring_hz=[150e6, 300e6, 1200e6])
    ring = analog.Analog(params)
    assert ring.frequency(0, 0) == pytest.approx(150e6)
    ring.lowest_current = 9e-6
    assert ring.frequency(0, 0) == pytest.approx(300e6)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_committed_case_at_code_0_fine_0(corner):
    params = analog.load_params(f"tests/cases/model_{corner}.json")
    ring = analog.Analog(params)
    lowest = ring.frequency(0, 0)
    # the slowest ring transient, at coarse 0 and fine 0, and no code below it
    assert lowest == pytest.approx(params["ring_hz"][0] * params["burst_scale"], rel=1e-9)
    assert 10e6 < lowest < ring.frequency(0, 256) < ring.frequency(1, 256)
    every = ring.frequency(np.repeat(np.arange(128), 512), np.tile(np.arange(512), 128))
    assert every.min() == pytest.approx(lowest, rel=1e-9)


def test_tuning_between_sampled_codes():
    params = made_up(coarse_codes=[0, 64, 127], coarse_current_a=[10e-6, 20e-6, 22e-6])
    ring = analog.Analog(params)
    assert ring.current(32, 256) == pytest.approx(15e-6)
    assert ring.current(64 + 63 // 2 + 1, 256) > 20e-6


# counter and early/late flop

def test_count_at_known_frequency():
    # 24 periods fill one REF period exactly at 600 MHz
    ring = ring_at(600e6)
    assert ring.burst(50, 256, 23, 4) == (24, 0)
    ring = ring_at(600e6 * 1.001)
    assert ring.burst(50, 256, 23, 4) == (24, 1)
    # at FCW = 15 the same ring is far fast: 24 edges, and edge 15 early
    assert ring.burst(50, 256, 14, 4) == (24, 1)


def test_count_boundary_at_half_a_period():
    # edge 24 half a period past the stop edge: 24 edges at 23.5 periods, 23 edges just below
    inside = ring_at(23.51 * REF)
    outside = ring_at(23.49 * REF)
    assert inside.burst(50, 256, 23, 4)[0] == 24
    assert outside.burst(50, 256, 23, 4)[0] == 23
    assert ring_at(24.49 * REF).burst(50, 256, 23, 4)[0] == 24
    assert ring_at(24.51 * REF).burst(50, 256, 23, 4)[0] == 25


def test_edge_fcw_never_comes_reads_late():
    ring = ring_at(23.51 * REF)
    count, early = ring.burst(50, 256, 23, 4)
    assert count == 24 and early == 0
    ring = ring_at(20 * REF)
    assert ring.burst(50, 256, 23, 4) == (20, 0)


def test_lock_offset_sign():
    # with a -21 ps offset, edge 24 at T - 15 ps is late and at T - 25 ps is early
    late = ring_at(24 / (T - 15e-12), lock_offset_24_s=-21e-12)
    early = ring_at(24 / (T - 25e-12), lock_offset_24_s=-21e-12)
    assert late.burst(50, 256, 23, 4) == (24, 0)
    assert early.burst(50, 256, 23, 4) == (24, 1)


@pytest.mark.parametrize("low, high", [(-60e-12, 20e-12), (20e-12, -60e-12)])
def test_lock_offset_follows_the_period(low, high):
    ring = analog.Analog(made_up(lock_offset_15_s=low, lock_offset_24_s=high))
    assert ring.lock_offset(600e6) == pytest.approx(high)
    assert ring.lock_offset(375e6) == pytest.approx(low)
    # halfway in period between 1/600 MHz and 1/375 MHz
    middle = 2 / (1 / 600e6 + 1 / 375e6)
    assert ring.lock_offset(middle) == pytest.approx((low + high) / 2)
    # held at the ends outside the band
    assert ring.lock_offset(900e6) == pytest.approx(high)
    assert ring.lock_offset(200e6) == pytest.approx(low)


def test_lock_offset_at_fcw_15():
    # -50 ps at FCW = 15 and +30 ps at 24: edge 15 at T - 45 ps is late, at T - 55 ps early
    changes = dict(lock_offset_15_s=-50e-12, lock_offset_24_s=30e-12)
    assert ring_at(15 / (T - 45e-12), **changes).burst(50, 256, 14, 4) == (15, 0)
    assert ring_at(15 / (T - 55e-12), **changes).burst(50, 256, 14, 4) == (15, 1)
    # and at FCW = 24 the other end's offset holds: T + 25 ps is early
    assert ring_at(24 / (T + 25e-12), **changes).burst(50, 256, 23, 4) == (24, 1)


def test_edge0_delay_cancels():
    ring = ring_at(24 / (T - 5e-12), edge0_delay_s=300e-12)
    assert ring.burst(50, 256, 23, 4) == (24, 1)
    ring = ring_at(23.51 * REF, edge0_delay_s=300e-12)
    assert ring.burst(50, 256, 23, 4)[0] == 24


def test_count_close_moves_the_count_boundary():
    # edge 24 0.4 period past the close: counted, unless the close comes 0.2 period earlier
    frequency = 24 / (T + 0.4 / 600e6)
    assert ring_at(frequency).burst(50, 256, 23, 4)[0] == 24
    assert ring_at(frequency, count_close_s=-0.2 / 600e6).burst(50, 256, 23, 4)[0] == 23
    assert ring_at(24 / (T + 0.6 / 600e6), count_close_s=0.2 / 600e6).burst(50, 256, 23, 4)[0] == 24


def test_count_saturates():
    ring = ring_at(1.9e9)
    assert ring.burst(50, 256, 23, 4)[0] == 63


def test_startup_deviation_moves_edges():
    ring = ring_at(600e6, startup_deviation=[0.5])
    ring.burst(50, 256, 23, 4)
    period = 1 / 600e6
    assert ring.edges[1] - ring.edges[0] == pytest.approx(1.5 * period)
    assert ring.edges[3] - ring.edges[2] == pytest.approx(period)


def test_next_burst_share_and_droop():
    ring = analog.Analog(made_up(share_n2=0.6, share_n3=0.9, droop_per_s=-1e3))
    ring.burst(50, 256, 23, 2)
    before = ring.frequency(50, 256)
    after = ring.frequency(52, 256)
    ring.burst(52, 256, 23, 2)
    assert 1 / (ring.edges[5] - ring.edges[4]) == pytest.approx(before + 0.6 * (after - before))
    ring.burst(52, 256, 23, 2)
    assert 1 / (ring.edges[5] - ring.edges[4]) == pytest.approx(after)
    ring.burst(50, 256, 23, 3)
    assert 1 / (ring.edges[5] - ring.edges[4]) == pytest.approx(after + 0.9 * (before - after))
    # 13 REF periods of sleep at N = 16 lower it by 1e3 x 520 ns = 0.052 %
    ring.burst(50, 256, 23, 16)
    assert 1 / (ring.edges[5] - ring.edges[4]) == pytest.approx(before * (1 - 520e-9 * 1e3))


@pytest.mark.parametrize("size", [0.01, -0.004])
def test_regulator_settling_after_enable(size):
    ring = ring_at(600e6, settling_size_24=size, settling_tau_s=400e-9)
    frequencies = []
    for n in (4, 4, 4, 16, 4):
        ring.burst(50, 256, 23, n)
        frequencies.append(1 / (ring.edges[5] - ring.edges[4]))
    since = np.array([0, 4, 8, 24, 28]) * T
    assert np.array(frequencies) == pytest.approx(600e6 * (1 - size * np.exp(-since / 400e-9)), rel=1e-9)
    # a gap longer than N = 16 is a new enable
    ring.burst(50, 256, 23, 40)
    assert 1 / (ring.edges[5] - ring.edges[4]) == pytest.approx(600e6 * (1 - size), rel=1e-9)


def test_regulator_settling_follows_the_period():
    ring = analog.Analog(made_up(settling_size_15=0.002, settling_size_24=0.008))
    assert ring.settling(600e6, 4) == pytest.approx(-0.008)
    ring = analog.Analog(made_up(settling_size_15=0.002, settling_size_24=0.008))
    assert ring.settling(375e6, 4) == pytest.approx(-0.002)


@pytest.mark.parametrize("sizes", [(0.008, -0.003), (-0.003, 0.008)])
def test_fit_settling_known_answer(sizes):
    times = np.arange(7) * 4 * T
    runs = [(times, settled * (1 - size * np.exp(-times / 300e-9))) for settled, size in zip((600e6, 375e6), sizes)]
    tau, fits = analog.fit_settling(runs)
    assert tau == pytest.approx(300e-9, rel=0.02)
    assert fits[0][0] == pytest.approx(600e6, rel=1e-5)
    assert fits[1][0] == pytest.approx(375e6, rel=1e-5)
    assert fits[0][1] == pytest.approx(sizes[0], rel=0.02)
    assert fits[1][1] == pytest.approx(sizes[1], rel=0.02)


def test_fit_settling_flat_runs():
    times = np.arange(7) * 4 * T
    tau, fits = analog.fit_settling([(times, np.full(7, 600e6))])
    assert fits[0][0] == pytest.approx(600e6)
    assert abs(fits[0][1]) < 1e-9


@pytest.mark.parametrize("runs", [
    [],
    [([0, 1e-7], [6e8, 6e8])],
    [([0, 2e-7, 1e-7], [6e8, 6e8, 6e8])],
    [([0, 1e-7, 2e-7], [6e8, float("nan"), 6e8])],
    [([0, 1e-7, 2e-7], [6e8, -6e8, 6e8])],
    [([0, 1e-7, 2e-7], [6e8, 6e8])],
])
def test_fit_settling_garbled(runs):
    with pytest.raises(ValueError):
        analog.fit_settling(runs)


def test_settling_command(tmp_path, capsys):
    from model.__main__ import main
    times = list(np.arange(7) * 4 * T)
    path = tmp_path / "runs.json"
    path.write_text(json.dumps([{"times_s": times, "hz": [600e6 * (1 - 0.01 * np.exp(-t / 500e-9)) for t in times]}]))
    assert main(["settling", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(lines["tau_s"]) == pytest.approx(500e-9, rel=0.02)
    assert float(lines["size_0"]) == pytest.approx(0.01, rel=0.02)
    path.write_text('[{"times_s": [0, 1e-7, 2e-7], "hz": [6e8, "x", 6e8]}]')
    assert main(["settling", str(path)]) == 1
    path.write_text('[{"times_s": [0, 1e-7, 2e-7]}]')
    assert main(["settling", str(path)]) == 1
    path.write_text('[{"times_s": [0, 1e-7')
    assert main(["settling", str(path)]) == 1


def test_noise_is_seeded():
    params = made_up(jitter={"period_s": 2e-12, "burst_frequency": 1e-4, "edge0_s": 1e-12})
    first = analog.Analog(params, seed=3)
    second = analog.Analog(params, seed=3)
    first.burst(50, 256, 23, 4)
    second.burst(50, 256, 23, 4)
    assert np.array_equal(first.edges, second.edges)
    third = analog.Analog(params, seed=4)
    third.burst(50, 256, 23, 4)
    assert not np.array_equal(first.edges, third.edges)


def test_period_jitter_accumulates():
    params = made_up(jitter={"period_s": 2e-12, "burst_frequency": 0.0, "edge0_s": 0.0})
    ring = analog.Analog(params, seed=1)
    coarse = np.full(4000, 50)
    ring.burst(coarse, np.full(4000, 256), 23, 4)
    spread = np.std(ring.edges[:, 16] - ring.edges[:, 0])
    assert spread == pytest.approx(2e-12 * 4, rel=0.05)


def quiet_but(**terms):
    return dict({"period_s": 0.0, "burst_frequency": 0.0, "edge0_s": 0.0}, **terms)


@pytest.mark.parametrize("low, high", [(4e-4, 1e-4), (1e-4, 4e-4)])
def test_jitter_follows_the_band(low, high):
    params = made_up(jitter_15=quiet_but(burst_frequency=low), jitter_24=quiet_but(burst_frequency=high))
    # each end's own figure, and the nearer end's beyond them
    for frequency, expected in ((375e6, low), (600e6, high), (300e6, low), (700e6, high)):
        assert analog.jitter_at(params, frequency)["burst_frequency"] == pytest.approx(expected)
    # in between it follows the period: 0.4 of the way from 600 to 375 MHz in period
    between = 1 / (1 / 600e6 + 0.4 * (1 / 375e6 - 1 / 600e6))
    assert analog.jitter_at(params, between)["burst_frequency"] == pytest.approx(high + 0.4 * (low - high))
    # and the model's bursts carry it: frozen noise spreads edge 16 by burst_frequency x 16 periods
    for frequency, expected in ((375e6, low), (600e6, high)):
        ring = ring_at(frequency, jitter_15=params["jitter_15"], jitter_24=params["jitter_24"])
        ring.burst(np.full(4000, 50), np.full(4000, 256), 23, 4)
        spread = np.std(ring.edges[:, 16] - ring.edges[:, 0])
        assert spread == pytest.approx(expected * 16 / frequency, rel=0.05)


@pytest.mark.parametrize("low, high", [(4e-4, 1e-4), (1e-4, 4e-4)])
def test_edge_sigma_takes_its_fcw(low, high):
    params = made_up(jitter_15=quiet_but(burst_frequency=low), jitter_24=quiet_but(burst_frequency=high))
    assert loop.edge_sigma(params, 15) == pytest.approx(low / REF)
    assert loop.edge_sigma(params, 24) == pytest.approx(high / REF)


def test_quiet_ring_carries_no_noise():
    params = made_up(jitter={"period_s": 2e-12, "burst_frequency": 1e-3, "edge0_s": 1e-12})
    ring = analog.Analog(params, seed=1)
    ring.noise = False
    ring.burst(np.full(100, 50), np.full(100, 256), 23, 4)
    assert np.ptp(ring.edges[:, 16] - ring.edges[:, 0]) < 1e-15


# parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(made_up()))
    assert analog.load_params(path)["corner"] == "made_up"


@pytest.mark.parametrize("key", ["lock_offset_15_s", "lock_offset_24_s", "settling_size_15", "settling_tau_s",
                                 "count_close_s", "jitter_15", "jitter_24", "ring_hz", "fine_codes", "share_n2"])
def test_parameter_file_missing_key(tmp_path, key):
    params = made_up()
    del params[key]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(analog.ParameterError):
        analog.load_params(path)


@pytest.mark.parametrize("key, value", [
    ("lock_offset_24_s", "-21e-12"),
    ("lock_offset_15_s", 5e-9),
    ("settling_size_24", 0.5),
    ("settling_tau_s", 0.0),
    ("ring_hz", [150e6, "nan", 1200e6]),
    ("ring_current_a", [5e-6, 40e-6, 20e-6]),
    ("coarse_codes", [0, 126]),
    ("fine_current_a", [1e-6]),
    ("share_n3", 0.0),
    ("burst_scale", 0.2),
    ("jitter_15", {"period_s": 1e-12, "burst_frequency": 0.0}),
    ("jitter_24", {"period_s": 1e-12, "burst_frequency": -1e-4, "edge0_s": 0.0}),
    ("jitter_24", [1e-12, 0.0, 0.0]),
])
def test_parameter_file_garbled_value(tmp_path, key, value):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(made_up(**{key: value})))
    with pytest.raises(analog.ParameterError):
        analog.load_params(path)


def test_parameter_file_not_json(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "ref_hz": 25e6,')
    with pytest.raises(analog.ParameterError):
        analog.load_params(path)
    with pytest.raises(OSError):
        analog.load_params(tmp_path / "missing.json")


def test_committed_cases_load():
    for corner in ("tt", "ss_hot", "ff_cold"):
        try:
            params = analog.load_params(f"tests/cases/model_{corner}.json")
        except FileNotFoundError:
            pytest.fail(f"tests/cases/model_{corner}.json is missing")
        assert params["corner"] == corner
        assert "generated_by" in params


# logic copy

def tracking(fcw=24):
    chip = Logic()
    chip.write(registers.FCW, fcw)
    chip.write(registers.MCOARSE, 50)
    chip.write(registers.CTRL, 3)
    chip.write(registers.CTRL, 1)
    return chip


def test_dead_band_edges():
    # FCW - C = -1 is inside the band: no coarse move, the fine loop steps down
    chip = tracking()
    chip.capture(25, 0)
    assert chip.coarse == 50 and chip.fine < 256
    # FCW - C = +1 is outside: one coarse step up
    chip = tracking()
    chip.capture(23, 0)
    assert chip.coarse == 51 and chip.fine == 256
    # FCW - C = -2 is outside: one coarse step down
    chip = tracking()
    chip.capture(26, 1)
    assert chip.coarse == 49 and chip.fine == 256
    # FCW - C = 0 is inside
    chip = tracking()
    chip.capture(24, 1)
    assert chip.coarse == 50


def test_gain_halves_on_reversal_down_to_an_eighth():
    chip = tracking()
    chip.write(registers.GAIN, 0x59)
    chip.restart_fine(9)
    steps = []
    early = 0
    for _ in range(14):
        before = chip.acc
        chip.capture(24, early)
        steps.append((chip.acc - before) / 8)
        early ^= 1
    # late, then early: 64 up, then 32 down, 16 up ... down to 1/8 and held there
    assert steps[:4] == [64, -32, 16, -8]
    assert steps[9:] == [-0.125, 0.125, -0.125, 0.125, -0.125]
    assert chip.gain == 0


def test_gain_holds_without_reversal():
    chip = tracking()
    chip.restart_fine(9)
    chip.acc = 100 << 3
    chip.capture(24, 0)
    chip.capture(24, 0)
    assert chip.gain == 9 and chip.fine == 100 + 128


def test_coarse_walk_restarts_at_twice_the_restart_step():
    # one coarse step restarts the fine loop at 4 codes, a second in a row at 8
    chip = tracking()
    chip.capture(24, 0)
    chip.capture(23, 0)
    assert chip.coarse == 51 and chip.gain == 5
    chip.capture(23, 0)
    assert chip.coarse == 52 and chip.gain == 6
    chip.capture(23, 0)
    assert chip.coarse == 53 and chip.gain == 6
    # a fine step in between ends the walk
    chip = tracking()
    chip.capture(24, 0)
    chip.capture(26, 0)
    chip.capture(24, 1)
    chip.capture(26, 0)
    assert chip.coarse == 48 and chip.gain == 5


def test_band_search_finds_code_in_seven_bursts():
    # target 600 MHz at coarse 77 and fine mid-scale plus 16 codes: the search keeps 77
    params = made_up(coarse_current_a=[20e-6 - 77.5 * 0.2e-6, 20e-6 + 49.5 * 0.2e-6],
                     ring_current_a=[2.5e-6, 20e-6, 40e-6], ring_hz=[75e6, 600e6, 1200e6])
    ring = analog.Analog(params)
    assert ring.frequency(77, 256) < 600e6 < ring.frequency(78, 256)
    chip = Logic()
    chip.write(registers.CTRL, 1)
    trials = []
    for _ in range(7):
        assert chip.searching
        trials.append(chip.coarse)
        chip.capture(*ring.burst(chip.coarse, chip.fine, chip.last, 4))
    assert not chip.searching and not chip.cal_failed
    assert chip.coarse == 77 and chip.fine == 256
    assert trials == [64, 96, 80, 72, 76, 78, 77]


def test_band_search_that_cannot_succeed():
    params = made_up(ring_hz=[1500e6, 1600e6, 1700e6])
    ring = analog.Analog(params)
    chip = Logic()
    chip.write(registers.CTRL, 1)
    for _ in range(12):
        chip.capture(*ring.burst(chip.coarse, chip.fine, chip.last, 4))
    assert chip.cal_failed and chip.coarse == 0 and not chip.locked


def test_fine_end_handover():
    # RATIO 32: one coarse step up replaces 32 fine codes, and the gain restarts at 4 codes
    chip = tracking()
    chip.write(registers.RATIO, 32)
    chip.restart_fine(5)
    chip.acc = (511 << 3) + 7 - 2
    chip.capture(24, 0)
    assert chip.coarse == 51
    assert chip.fine == 511 - 32
    assert chip.gain == 5
    chip = tracking()
    chip.write(registers.RATIO, 32)
    chip.restart_fine(5)
    chip.acc = 2
    chip.capture(24, 1)
    assert chip.coarse == 49 and chip.fine == 32 and chip.gain == 5
    # the reset value follows the RTL's
    chip = tracking()
    chip.acc = 2
    chip.capture(24, 1)
    assert chip.fine == Logic().read(registers.RATIO)


def test_refused_writes_set_error_and_keep_values():
    chip = Logic()
    for address, value in ((registers.FCW, 25), (registers.N, 1), (registers.GAIN, 0xA9), (0x9, 1)):
        chip.error = False
        chip.write(address, value)
        assert chip.error
    assert chip.fcw == 24 and chip.n == 4 and chip.read(registers.GAIN) == 0x59


def test_one_count_fcw_change_moves_coarse_by_cpc():
    chip = tracking(23)
    chip.write(registers.FCW, 24)
    assert chip.last == 22
    chip.capture(23, 0)
    assert chip.coarse == 54 and chip.last == 23 and chip.gain == 5


# closed loop

def test_cold_start_locks():
    params = made_up()
    result = loop.run(params, 24, 4, 40)
    assert loop.settled_after(result["frequency"], 600e6) < 30
    assert result["locked"][-1]


def test_settled_after():
    target = 600e6
    assert loop.settled_after(target * np.ones(8), target) == 4
    # the first window, bursts 1 to 4, averages 2.5 % high; the one ending at burst 5 is on target
    assert loop.settled_after(target * np.array([1.1, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]), target) == 5
    assert loop.settled_after(target * np.array([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.02]), target) is None
    # one burst 0.5 % off inside a held lock does not break it
    assert loop.settled_after(target * np.array([1.0, 1.0, 1.0, 1.005, 1.0, 1.0, 1.0, 1.0]), target) == 4
    # single bursts, the window of one
    assert loop.settled_after(target * np.array([1.1, 1.01, 1.0, 1.001, 1.0]), target, window=1) == 3
    assert loop.settled_after(target * np.array([1.0, 1.0, 1.1]), target, window=1) is None


def test_first_order_bandwidth():
    # a loop gain of 0.59 a burst gives 0.15 of the update rate
    assert loop.first_order_bandwidth(0.59) == pytest.approx(0.152, abs=0.001)
    assert loop.first_order_bandwidth(0.05) == pytest.approx(0.05 / (2 * np.pi), rel=0.05)
    assert loop.first_order_bandwidth(1.0) == 0.5


def test_fit_pole_recovers_beta():
    k = np.arange(1, 60)
    for beta in (0.03, 0.2):
        assert loop.fit_pole(1 - (1 - beta) ** k) == pytest.approx(beta, rel=1e-3)


def test_bandwidth_falls_with_more_jitter():
    quiet = made_up(jitter={"period_s": 1e-12, "burst_frequency": 0.0, "edge0_s": 0.0})
    noisy = made_up(jitter={"period_s": 4e-12, "burst_frequency": 0.0, "edge0_s": 0.0})
    options = dict(fcws=(24,), ns=(4,), copies=300)
    high, _ = loop.bandwidth_ratio(quiet, **options)
    low, _ = loop.bandwidth_ratio(noisy, **options)
    assert 0 < low < high < 0.5


def test_step_run_follows_fcw():
    params = made_up()
    ring = analog.Analog(params)
    coarse, fine = loop.lock_codes(ring, 575e6)
    frequencies = loop.step_run(params, coarse, fine, before=3, after=25)
    assert abs(frequencies[2] / 575e6 - 1) < 0.0025
    assert abs(frequencies[-1] / 600e6 - 1) < 0.0025
    # the write lands on the capture after the fourth burst, with CPC = 4 coarse codes up
    assert frequencies[4] - frequencies[3] == pytest.approx(4 * 6e6, rel=0.2)


# lock detector and the locked output from cold start

def test_lock_needs_no_three_steps_the_same_way():
    # at steps of one code a walk one way never locks
    chip = tracking()
    chip.restart_fine(3)
    for _ in range(8):
        chip.capture(24, 0)
        assert not chip.locked
    # up, up, down, up: the fourth burst in a row without three steps the same way
    chip.capture(24, 1)
    assert not chip.locked
    chip.capture(24, 0)
    assert chip.locked
    # a count outside the band still clears it at once
    chip.capture(23, 0)
    assert not chip.locked


def test_lock_waits_for_steps_of_one_code():
    # from 2 codes a step, alternating: the first step is 2 codes and does not
    # count, the next four are 1, 1/2, 1/4 and 1/8 code
    chip = tracking()
    chip.restart_fine(4)
    early = 0
    rose = None
    for burst in range(1, 10):
        chip.capture(24, early)
        early ^= 1
        if chip.locked and rose is None:
            rose = burst
    assert rose == 5


def test_locked_bursts_known_answer():
    # Noiseless linear ring, FCW 20: the search ends on coarse 33 (498 MHz) at
    # burst 7, the fine loop steps 64, 32, 32, 16, 8, 4 and 2 codes, the first
    # step of one code is burst 15, and bursts 15 to 18 go up, down, up, up.
    # At FCW 24 the same count gives burst 20.
    params = made_up()
    assert loop.locked_bursts(params, fcws=(20,), ns=(4,), seeds=(1,), bursts=40) == (18, (20, 4, 1), [])
    for fcws in ((20, 24), (24, 20)):
        assert loop.locked_bursts(params, fcws=fcws, ns=(4,), seeds=(1,), bursts=40) == (20, (24, 4, 1), [])
    # runs that never lock count as their length plus one
    assert loop.locked_bursts(params, fcws=(24, 20), ns=(4,), seeds=(1,), bursts=19) == (20, (24, 4, 1), [(24, 4, 1)])
    worst, _, never = loop.locked_bursts(params, fcws=(20, 24), ns=(4,), seeds=(1,), bursts=17)
    assert worst == 18 and never == [(20, 4, 1), (24, 4, 1)]
    with pytest.raises(ValueError):
        loop.locked_bursts(params, fcws=(), bursts=40)


def test_locked_command_prints_figure_and_notes(monkeypatch, capsys, tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(made_up()))
    monkeypatch.setattr(loop, "locked_bursts", lambda params, seeds, bursts: (61, (15, 2, 1), [(15, 2, 1)]))
    assert model_main.main(["locked", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "locked_bursts = 61" in lines
    assert "note: locked never rose in 60 bursts at FCW = 15, N = 2, seed 1" in lines
    assert all(line.startswith("note: ") or line == "locked_bursts = 61" for line in lines)


def test_locked_command_garbled_params(capsys, tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(made_up(ring_hz=[150e6, "nan", 1200e6])))
    assert model_main.main(["locked", str(path)]) == 1
    path.write_text('{"corner": "tt", "ref_hz": 25e6,')
    assert model_main.main(["locked", str(path)]) == 1
    assert model_main.main(["locked", str(tmp_path / "missing.json")]) == 1
    assert "locked_bursts" not in capsys.readouterr().out


# gain doubling and loss of lock

def locked_tracking(fcw=24):
    """A tracking loop at 1/8 code that has just reported lock."""
    chip = tracking(fcw)
    chip.restart_fine(0)
    chip.acc = 256 << 3
    chip.locked = True
    return chip


def fine_steps(chip, earlies, count=None):
    steps = []
    for early in earlies:
        before = chip.acc
        chip.capture(chip.fcw_work if count is None else count, early)
        steps.append((chip.acc - before) / 8)
    return steps


def test_gain_doubles_on_a_run_while_locked():
    # two steps of 1/8 code, then doubling on each further step, capped at the restart step of 4 codes
    chip = locked_tracking()
    assert fine_steps(chip, [0] * 9) == [0.125, 0.125, 0.25, 0.5, 1, 2, 4, 4, 4]
    assert chip.gain == 5


def test_gain_does_not_double_while_unlocked():
    chip = locked_tracking()
    chip.locked = False
    assert fine_steps(chip, [1] * 6) == [-0.125] * 6


def test_reversal_halves_a_doubled_gain():
    chip = locked_tracking()
    steps = fine_steps(chip, [0, 0, 0, 0, 1, 1])
    assert steps == [0.125, 0.125, 0.25, 0.5, -0.25, -0.25]


def test_big_steps_need_three_in_a_run_to_double():
    # from 4 codes a reversal halves to 2, and only the third step the same way doubles again
    chip = locked_tracking()
    fine_steps(chip, [0] * 7)
    assert fine_steps(chip, [1, 1, 1, 1]) == [-2, -2, -2, -4]


def test_long_run_at_the_low_end_of_the_band():
    # at FCW 15 to 18 a run must hold three steps before the step doubles
    chip = locked_tracking(fcw=15)
    assert fine_steps(chip, [0] * 6) == [0.125, 0.125, 0.125, 0.25, 0.5, 1]


def test_locked_falls_on_a_run_past_eight_codes():
    # 0.125 + 0.125 + 0.25 + 0.5 + 1 + 2 + 4 = 8 codes: the eighth step the same way drops locked
    chip = locked_tracking()
    for index in range(9):
        fine_steps(chip, [0])
        moved = chip.run_moved / 8
        assert chip.locked == (index < 7), f"step {index + 1}, run moved {moved} codes"
    assert chip.lock_count == 0


def test_locked_holds_on_a_run_of_eight_codes_that_stops():
    chip = locked_tracking()
    fine_steps(chip, [1] * 7)
    assert chip.run_moved == 64 and chip.locked
    fine_steps(chip, [0])
    assert chip.locked


def test_locked_falls_at_four_codes_at_fcw_15():
    chip = locked_tracking(fcw=15)
    fine_steps(chip, [1] * 7)
    assert chip.run_moved == 33 and chip.locked
    fine_steps(chip, [1])
    assert not chip.locked


def test_locked_falls_on_a_handover():
    chip = locked_tracking()
    chip.acc = 0
    chip.capture(24, 1)
    assert chip.coarse == 49 and not chip.locked and chip.lock_count == 0


# step and relock measurements

def fast_spell(length, first, last, low_from, low_to):
    """600 MHz bursts with bursts first to last - 1 at 1.5 % fast, and locked low from low_from to low_to - 1."""
    frequency = np.full(length, 600e6)
    frequency[first:last] = 609e6
    locked = np.ones(length, dtype=bool)
    locked[low_from:low_to] = False
    return frequency, locked


def test_off_while_locked_known_answer():
    # target 600 MHz: bursts 4 and 5 run 1.5 % fast, so the means ending at 4 to 8 are off
    # (0.375, 0.75, 0.75, 0.75 and 0.375 %); locked falls at burst 5's capture
    frequency, locked = fast_spell(12, 4, 6, 5, 9)
    # bursts 4 and 5 run under locked, 6 to 9 do not
    assert loop.off_while_locked(frequency, locked, 600e6, 4) == 2
    locked[:] = True
    assert loop.off_while_locked(frequency, locked, 600e6, 4) == 5
    # a slow error counts the same, and the start skips earlier means
    assert loop.off_while_locked(1200e6 - frequency, locked, 600e6, 4) == 5
    assert loop.off_while_locked(frequency, locked, 600e6, 6) == 3


def test_relock_after_known_answer():
    # bursts 4 to 7 run 1.5 % fast: the last off mean ends at burst 10
    frequency, locked = fast_spell(16, 4, 8, 6, 12)
    # locked is high again from burst 12, the ninth from the step
    assert loop.relock_after(frequency, locked, 600e6, 4) == 9
    # with locked never down, burst 11 is the first with every later mean inside
    locked[6:] = True
    assert loop.relock_after(frequency, locked, 600e6, 4) == 8
    locked[6:] = False
    assert loop.relock_after(frequency, locked, 600e6, 4) is None


@pytest.mark.parametrize("function", [loop.off_while_locked, loop.relock_after])
def test_step_measurements_garbled(function):
    with pytest.raises(ValueError):
        function(np.full(8, 600e6), np.ones(7, dtype=bool), 600e6, 4)
    with pytest.raises(ValueError):
        function(np.full(8, 600e6), np.ones(8, dtype=bool), 600e6, 8)
    with pytest.raises(ValueError):
        function(np.full(8, 600e6), np.ones(8, dtype=bool), 600e6, 2)


def test_falls_counts_only_high_to_low():
    assert loop.falls([0, 1, 1, 0, 0, 1, 0, 1]) == 2
    assert loop.falls([1, 1, 1]) == 0
    assert loop.falls([]) == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_speed_steps_takes_the_worst_in_either_order(monkeypatch, order):
    # run A: four bursts 1.5 % fast under locked, 7 means off and relocked at 8;
    # run B: one burst fast and locked low to burst 17, 1 mean off and relocked at 9
    runs = []
    for spell, low in ((4, 0), (1, 8)):
        frequency, locked = fast_spell(30, 10, 10 + spell, 10, 10 + low)
        runs.append({"frequency": frequency, "locked": locked})
    assert [loop.off_while_locked(run["frequency"], run["locked"], 600e6, 10) for run in runs] == [7, 1]
    assert [loop.relock_after(run["frequency"], run["locked"], 600e6, 10) for run in runs] == [8, 9]
    calls = iter([runs[index] for index in order])
    monkeypatch.setattr(loop, "run", lambda *args, **options: next(calls))
    (off, _), (relock, _), unlocked = loop.speed_steps(made_up(), fcws=(24,), ns=(4,), seeds=(1,),
                                                         steps=(0.01, -0.01), before=10, after=20)
    assert (off, relock, unlocked) == (7, 9, [])


def test_speed_steps_reports_a_run_not_locked_before_the_step():
    # no noise and a made-up ring: a cold start of 10 bursts has not reported lock yet
    (_, _), (relock, _), unlocked = loop.speed_steps(made_up(), fcws=(24,), ns=(4,), seeds=(1,),
                                                      steps=(0.01,), before=10, after=30)
    assert unlocked == [(24, 4, 1, 0.01)]


def test_false_unlocks_on_a_made_up_ring():
    # a noiseless ring dithers between two codes and never drops lock, N writes included
    total, found = loop.false_unlocks(made_up(), fcws=(24,), seeds=(1,), bursts=300)
    assert (total, found) == (0, [])


def test_false_unlocks_counts_a_run_that_never_locks():
    # code 0 runs at 1.5 GHz: calibration fails and locked never rises, which counts as a fall
    total, found = loop.false_unlocks(made_up(ring_hz=[1500e6, 1600e6, 1700e6]), fcws=(24,), seeds=(1,), bursts=50)
    assert total == 2 and [kind for _, _, kind, _ in found] == ["locked", "N writes"]


def test_n_writes_cover_every_n_from_both_ends():
    writes, length = loop.n_writes(spacing=10, first=20)
    values = [value for burst in sorted(writes) for _, value in writes[burst]]
    assert values[:6] == [16, 2, 2, 16, 2, 3] and set(values) == set(range(2, 17))
    assert min(writes) == 20 and length == 20 + 45 * 10 + 10


def test_unlock_command_prints_three_figures(capsys, tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(made_up()))
    assert model_main.main(["unlock", str(path), "--seeds", "1", "--bursts", "200"]) == 0
    lines = capsys.readouterr().out.splitlines()
    for name in ("step_off_locked_bursts", "relock_bursts", "false_unlocks"):
        assert sum(line.startswith(f"{name} = ") for line in lines) == 1


def test_unlock_command_garbled_params(capsys, tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{")
    assert model_main.main(["unlock", str(path)]) == 1
