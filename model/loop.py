"""Closed-loop runs of the model: cold start, tracking bandwidth, drift and the FCW step."""

import math

import numpy as np
from scipy.optimize import minimize_scalar

from . import logic as registers
from .analog import Analog, FINE_CODES, jitter_at
from .logic import Logic

FCW_RANGE = range(15, 25)
N_RANGE = range(2, 17)
TOLERANCE = 0.0025


def run(params, fcw, n, bursts, seed=1, setup=None, noise=True, offsets=None, writes=None):
    """Cold start from reset, or whatever setup(logic, ring) writes, for a number of bursts.

    offsets, when given, sets the ring's frequency offset before each burst.
    writes maps a burst's index to register writes, (address, value) pairs,
    made in the sleep before that burst.
    Returns a dict of per-burst arrays: coarse, fine, count, early, frequency, locked.
    """
    ring = Analog(params, seed=seed)
    if not noise:
        ring.noise = False
    chip = Logic()
    chip.write(registers.FCW, fcw)
    chip.write(registers.N, n)
    if setup is None:
        chip.write(registers.CTRL, 1)
    else:
        setup(chip, ring)

    writes = writes or {}
    record = {name: [] for name in ("coarse", "fine", "count", "early", "frequency", "locked", "fcw")}
    for index in range(bursts):
        if offsets is not None:
            ring.offset = offsets[index]
        for address, value in writes.get(index, ()):
            chip.write(address, value)
        coarse, fine, last = chip.coarse_out, chip.fine, chip.last
        count, early = ring.burst(coarse, fine, last, chip.n_work)
        record["coarse"].append(coarse)
        record["fine"].append(fine)
        record["count"].append(count)
        record["early"].append(early)
        record["frequency"].append(ring.burst_frequency)
        record["fcw"].append(last + 1)
        chip.capture(count, early)
        record["locked"].append(chip.locked)
    return {name: np.asarray(values) for name, values in record.items()}


def window_means(frequency, window=4):
    return np.convolve(np.asarray(frequency, dtype=float), np.ones(window) / window, mode="valid")


def settled_after(frequency, target, tolerance=TOLERANCE, window=4):
    """Bursts up to the end of the first window of bursts whose mean is within tolerance,
    when every later window is too; None if the last window misses.

    The window is the loop bench's four bursts, so one burst's frozen noise
    does not count as a loss of lock.
    """
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < window:
        return None
    means = window_means(frequency, window)
    outside = np.flatnonzero(np.abs(means / target - 1.0) > tolerance)
    if len(outside) == 0:
        return window
    if outside[-1] == len(means) - 1:
        return None
    return int(outside[-1]) + 1 + window


def cold_start(params, seeds=(1, 2, 3), bursts=60):
    """Worst bursts from reset and enable to an average frequency within 0.25 % that holds.

    A run that never settles counts as bursts + 1. Returns the worst count and its (fcw, n, seed).
    """
    ref = params["ref_hz"]
    worst = (0, None)
    for fcw in FCW_RANGE:
        for n in N_RANGE:
            for seed in seeds:
                result = run(params, fcw, n, bursts, seed=seed)
                settled = settled_after(result["frequency"], fcw * ref)
                settled = bursts + 1 if settled is None else settled
                if settled > worst[0]:
                    worst = (settled, (fcw, n, seed))
    return worst


def lock_codes(ring, target):
    """Coarse and fine codes whose settled frequency is nearest target, fine nearest mid-scale."""
    mid = ring.frequency(np.arange(128), np.full(128, 256))
    coarse = int(np.argmin(np.abs(mid - target)))
    fine = np.arange(FINE_CODES)
    fine_frequency = ring.frequency(np.full(FINE_CODES, coarse), fine)
    return coarse, int(np.argmin(np.abs(fine_frequency - target)))


def edge_sigma(params, fcw):
    """rms random error of edge FCW against edge 0, from the jitter estimate at that FCW."""
    ref = 1.0 / params["ref_hz"]
    jitter = jitter_at(params, fcw / ref)
    return math.sqrt(fcw * jitter["period_s"] ** 2 + (ref * jitter["burst_frequency"]) ** 2)


def first_order_bandwidth(beta):
    """-3 dB frequency over the update rate of e[k+1] = (1 - beta) e[k] + beta u[k]."""
    a = 1.0 - beta
    if a <= 0:
        return 0.5
    cosine = (1.0 + a * a - 2.0 * beta * beta) / (2.0 * a)
    if cosine <= -1.0:
        return 0.5
    return math.acos(min(1.0, cosine)) / (2.0 * math.pi)


def tracking_step(params, fcw, n, copies=200, settle=80, length=80, seed=7, step=None):
    """Mean fine-code response of many tracking loops to a small frequency step.

    Every copy is a whole Logic, warm-started within a code of the lock
    point at the tracking step of 1/8 code, so the response carries the gain
    rule (doubling on runs once locked, halving on reversals). After settle
    bursts the ring's frequency rises by step (fractional). A second set of
    copies with the same noise and no step runs alongside, so that the
    difference of the two means is the response alone. It is returned as a
    share of the change that cancels the step.
    """
    rings = [Analog(params, seed=seed), Analog(params, seed=seed)]
    ref = 1.0 / params["ref_hz"]
    target = fcw / ref
    coarse, fine = lock_codes(rings[0], target)
    if step is None:
        sigma = edge_sigma(params, fcw)
        code_step = abs(rings[0].frequency(coarse, min(fine + 1, 511)) - rings[0].frequency(coarse, fine)) / target
        step = max(0.5 * sigma / ref, code_step)
    rng = np.random.default_rng(seed)
    starts = np.clip(fine + rng.integers(-1, 2, copies), 0, FINE_CODES - 1)
    sets = []
    for _ in rings:
        chips = []
        for start in starts:
            chip = Logic()
            warm_setup(coarse, int(start), fcw, n)(chip, None)
            chips.append(chip)
        sets.append(chips)

    means = []
    for index in range(settle + length):
        if index == settle:
            rings[0].offset = step
        for ring, chips in zip(rings, sets):
            coarse_codes = np.array([chip.coarse_out for chip in chips])
            fine_codes = np.array([chip.fine for chip in chips])
            count, early = ring.burst(coarse_codes, fine_codes, fcw - 1, n)
            for chip, chip_count, chip_early in zip(chips, count, early):
                chip.capture(int(chip_count), int(chip_early))
        stepped, still = (np.mean([chip.acc for chip in chips]) / 8.0 for chips in sets)
        means.append(stepped - still)

    # the code change that cancels the step, from the tuning curve's local gain
    slope = (rings[1].frequency(coarse, min(fine + 8, 511)) - rings[1].frequency(coarse, max(fine - 8, 0))) / 16.0
    final = -step * rings[1].frequency(coarse, fine) / slope
    return np.asarray(means[settle:]) / final


def fit_pole(response):
    """beta of the first-order response 1 - (1 - beta)^k that fits best, k = 1, 2, ..."""
    k = np.arange(1, len(response) + 1)

    def error(beta):
        return float(np.sum((response - (1.0 - (1.0 - beta) ** k)) ** 2))

    return minimize_scalar(error, bounds=(1e-4, 1.8), method="bounded").x


def bandwidth_ratio(params, fcws=(15, 24), ns=N_RANGE, **options):
    """Worst tracking bandwidth over REF/N, and the (fcw, n) where it falls.

    The tracking bandwidth is the -3 dB frequency of the closed fine loop at
    g = 1/8 code, from a small frequency step at the ring to the loop's
    correction. A bang-bang detector is linear only on average over the
    jitter, so the small-signal step response is the mean over many copies
    with their own noise (tracking_step). The first-order pole fitted to it,
    e[k+1] = (1 - beta) e[k], gives the bandwidth as a share of the update
    rate REF/N. For example beta = 0.59 a burst gives 0.15 of REF/N.
    """
    worst = (0.0, None)
    for fcw in fcws:
        for n in ns:
            beta = fit_pole(tracking_step(params, fcw, n, **options))
            ratio = first_order_bandwidth(beta)
            if ratio > worst[0]:
                worst = (ratio, (fcw, n))
    return worst


def warm_setup(coarse, fine, fcw, n, gain=0x59):
    """Writes of the compare run: lock-point codes, restart gain 1/8, manual left, gains back."""

    def setup(chip, ring):
        chip.write(registers.FCW, fcw)
        chip.write(registers.N, n)
        chip.write(registers.MCOARSE, coarse)
        chip.write(registers.MFINE_LO, fine & 255)
        chip.write(registers.MFINE_HI, fine >> 8)
        chip.write(registers.GAIN, gain & 0x0F)
        chip.write(registers.CTRL, 3)
        chip.write(registers.CTRL, 1)
        chip.write(registers.GAIN, gain)

    return setup


def step_run(params, coarse, fine, before=4, after=8, fcw_from=23, fcw_to=24, n=4, noise=False):
    """Bursts locked at fcw_from, then the write of fcw_to, as the compare bench runs them."""
    ring_setup = warm_setup(coarse, fine, fcw_from, n)
    ring = Analog(params)
    if not noise:
        ring.noise = False
    chip = Logic()
    ring_setup(chip, ring)
    frequencies = []
    for index in range(before + after):
        if index == before:
            chip.write(registers.FCW, fcw_to)
        count, early = ring.burst(chip.coarse_out, chip.fine, chip.last, chip.n_work)
        frequencies.append(ring.burst_frequency)
        chip.capture(count, early)
    return np.asarray(frequencies)


def drift(params, fcw=24, n=4, direction=1, codes_per_burst=1 / 16, margin=200, seed=1):
    """Locked loop under a steady frequency drift that runs the fine code to one end.

    The drift moves the lock point by codes_per_burst fine codes a burst, half
    the slew of the tracking gain. direction 1 raises the ring's frequency and
    runs the fine code down to 0. Returns the run, the burst of the first
    handover (None if none) and the bursts outside 0.25 % after it.
    """
    ring = Analog(params, seed=seed)
    ref = 1.0 / params["ref_hz"]
    target = fcw / ref
    coarse, fine = lock_codes(ring, target)
    code_step = (ring.frequency(coarse, fine + 4) - ring.frequency(coarse, fine - 4)) / 8.0 / target
    end = fine if direction > 0 else 511 - fine
    bursts = int(1.3 * end / codes_per_burst) + margin
    offsets = direction * code_step * codes_per_burst * np.maximum(0, np.arange(bursts) - 20)
    result = run(params, fcw, n, bursts, seed=seed, setup=warm_setup(coarse, fine, fcw, n), offsets=offsets)
    moves = np.flatnonzero(np.diff(result["coarse"]) != 0)
    handover = int(moves[0]) + 1 if len(moves) else None
    return result, handover, int(np.sum(np.abs(window_means(result["frequency"][20:]) / target - 1.0) > TOLERANCE))


def locked_bursts(params, fcws=FCW_RANGE, ns=N_RANGE, seeds=(1, 2, 3), bursts=60):
    """Worst burst from reset and enable at which the logic's locked output first rises.

    Bursts are counted as cold_start counts them, the band search included. A
    run that never locks counts as bursts + 1. Returns the worst count, its
    (fcw, n, seed) and the runs that never locked.
    """
    worst = (0, None)
    never = []
    for fcw in fcws:
        for n in ns:
            for seed in seeds:
                locked = np.flatnonzero(run(params, fcw, n, bursts, seed=seed)["locked"])
                if len(locked):
                    first = int(locked[0]) + 1
                else:
                    first = bursts + 1
                    never.append((fcw, n, seed))
                if first > worst[0]:
                    worst = (first, (fcw, n, seed))
    if worst[1] is None:
        raise ValueError("no FCW, N and seed to run")
    return worst[0], worst[1], never


def off_while_locked(frequency, locked, target, start, tolerance=TOLERANCE, window=4):
    """Four-burst means from burst start on that are off by more than tolerance
    while locked is high as their last burst runs.

    locked[k] is the output after burst k's capture, so burst k runs under
    locked[k - 1], which is what a link sees while it sends that burst.
    """
    frequency = np.asarray(frequency, dtype=float)
    locked = np.asarray(locked, dtype=bool)
    if frequency.shape != locked.shape or len(frequency) < window or not window <= start < len(frequency):
        raise ValueError("frequency and locked must be equal-length runs with the start after the first window")
    means = window_means(frequency, window)
    count = 0
    for last in range(start, len(frequency)):
        if locked[last - 1] and abs(means[last - window + 1] / target - 1.0) > tolerance:
            count += 1
    return count


def relock_after(frequency, locked, target, start, tolerance=TOLERANCE, window=4):
    """Bursts from burst start until locked is high with every four-burst mean
    from there on within tolerance, counting the start burst as 1; None if never."""
    frequency = np.asarray(frequency, dtype=float)
    locked = np.asarray(locked, dtype=bool)
    if frequency.shape != locked.shape or len(frequency) < window or not window <= start < len(frequency):
        raise ValueError("frequency and locked must be equal-length runs with the start after the first window")
    off = np.abs(window_means(frequency, window) / target - 1.0) > tolerance
    for burst in range(start, len(frequency)):
        if locked[burst] and not off[burst - window + 1:].any():
            return burst - start + 1
    return None


def falls(locked):
    """Falls of locked, from high to low, in a run."""
    locked = np.asarray(locked, dtype=bool)
    return int(np.sum(locked[:-1] & ~locked[1:]))


SPEED_STEPS = (0.004, -0.004, 0.01, -0.01)


def speed_steps(params, fcws=(15, 24), ns=N_RANGE, seeds=(1, 2, 3), steps=SPEED_STEPS, before=60, after=60):
    """Steps of the ring's speed in lock after a cold start, and the loop's answer.

    Each run locks from reset for before bursts, then the ring runs faster or
    slower by a step (fractional) for after bursts. Returns the worst count of
    four-burst means off by more than 0.25 % while locked is high, the worst
    bursts to relock, each with its (fcw, n, seed, step), and the runs that
    were not locked when the step came. A run that never relocks counts as
    after + 1 bursts.
    """
    ref = params["ref_hz"]
    worst_off = (-1, None)
    worst_relock = (-1, None)
    unlocked = []
    for fcw in fcws:
        for n in ns:
            for seed in seeds:
                for step in steps:
                    offsets = np.where(np.arange(before + after) >= before, step, 0.0)
                    result = run(params, fcw, n, before + after, seed=seed, offsets=offsets)
                    where = (fcw, n, seed, step)
                    if not result["locked"][before - 1]:
                        unlocked.append(where)
                    target = fcw * ref
                    off = off_while_locked(result["frequency"], result["locked"], target, before)
                    relock = relock_after(result["frequency"], result["locked"], target, before)
                    relock = after + 1 if relock is None else relock
                    if off > worst_off[0]:
                        worst_off = (off, where)
                    if relock > worst_relock[0]:
                        worst_relock = (relock, where)
    if worst_off[1] is None:
        raise ValueError("no FCW, N, seed and step to run")
    return worst_off, worst_relock, unlocked


def n_writes(values=N_RANGE, spacing=40, first=60):
    """Writes of N in lock: to 16, to 2 and then to each value in turn, spacing bursts apart."""
    writes = {}
    burst = first
    for value in values:
        for n in (16, 2, value):
            writes[burst] = [(registers.N, n)]
            burst += spacing
    return writes, burst + spacing


def false_unlocks(params, fcws=(15, 24), seeds=(1, 2, 3), bursts=10000, lock_limit=60):
    """Falls of locked with nothing disturbed, and over writes of N in lock.

    Each run at N = 4 locks from reset and then runs bursts more; a second run
    writes N between 2 and 16 (n_writes) once locked. A run whose locked
    output never rose within lock_limit bursts counts as one fall. Returns the
    total and a list of (fcw, seed, kind, falls) for every run with a fall.
    """
    total = 0
    found = []
    writes, length = n_writes()
    for fcw in fcws:
        for seed in seeds:
            for kind, count, options in (("locked", lock_limit + bursts, {}),
                                         ("N writes", length, {"writes": writes})):
                locked = run(params, fcw, 4, count, seed=seed, **options)["locked"]
                rises = np.flatnonzero(locked[:lock_limit])
                fell = 1 if len(rises) == 0 else falls(locked[rises[0]:rises[0] + count - lock_limit])
                if kind == "N writes" and len(rises) and rises[0] >= min(writes):
                    fell += 1
                if fell:
                    found.append((fcw, seed, kind, fell))
                total += fell
    return total, found
