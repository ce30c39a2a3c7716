"""Analog part of the loop, burst by burst: DAC, ring, counter and early/late flop.

Parameter file (JSON, one corner, written by benches/model.tcl):

    corner              corner name
    generated_by        command that wrote the file
    ref_hz              REF frequency (25e6)
    coarse_codes        increasing coarse codes from 0 to 127
    coarse_current_a    DAC output current (A) at each of them, fine at 256
    fine_codes          increasing fine codes from 0 to 511
    fine_current_a      DAC output current (A) at each of them, at coarse fine_coarse
    fine_coarse         coarse code of the fine sweep
    ring_current_a      DAC currents (A) of the ring transients, increasing, the first at
                        coarse 0 and fine 0 (the lowest current)
    ring_hz             settled ring frequency (Hz) at each of those currents
    burst_scale         settled burst frequency in the whole top over ring_hz at the same codes
    share_n2            share of a code step's frequency change seen in the next burst at N = 2
    share_n3            the same for N of 3 and more
    droop_per_s         fractional frequency change per second with PRESET low (N - 3 REF periods)
    edge0_delay_s       ring edge 0 after the REF start edge
    count_close_s       the counter's window close less edge 0 less one REF period
    startup_deviation   fractional deviation of ring periods 1, 2, ... from the settled period
    lock_offset_15_s    edge FCW less edge 0 less one REF period at the early/late boundary,
    lock_offset_24_s    at the lock codes of FCW = 15 and 24; in between it follows the ring's
                        period, and beyond them it holds the nearer end
    settling_size_15    fractional frequency shortfall of the first burst after enable against
    settling_size_24    the settled bursts at the lock codes of FCW = 15 and 24 (the regulator
                        settling to the burst load), interpolated like the offset
    settling_tau_s      time constant of that settling
    jitter_15           period_s (white, each ring period), burst_frequency (fractional,
    jitter_24           frozen over a burst) and edge0_s (edge 0), all rms, at the lock
                        codes of FCW = 15 and 24; an estimate from the impulse sensitivity
                        function and .noise, interpolated like the offset

The DAC current of (coarse, fine) is the coarse current plus the fine sweep's
change from mid-scale, each interpolated linearly between its codes, and the
ring frequency follows the current through a monotone cubic through the
transient points. The lowest transient point is coarse 0 and fine 0, the
DAC's lowest current. Near it the sum of the two sweeps falls below what the
DAC gives (at tt it reads -2.6 uA where the DAC gives 2.2 uA), so the current
is held at that point and the curve never extrapolates below it.
"""

import json
import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import minimize_scalar

COARSE_CODES = 128
FINE_CODES = 512
FINE_MID = 256
COUNT_MAX = 63

SCALARS = ("ref_hz", "burst_scale", "share_n2", "share_n3", "droop_per_s", "edge0_delay_s", "count_close_s",
           "lock_offset_15_s", "lock_offset_24_s", "settling_size_15", "settling_size_24", "settling_tau_s")
N_MAX = 16
JITTER = ("period_s", "burst_frequency", "edge0_s")
JITTER_ENDS = ("jitter_15", "jitter_24")


class ParameterError(ValueError):
    pass


def _numbers(params, key, length=None):
    values = params.get(key)
    if not isinstance(values, list) or not values:
        raise ParameterError(f"{key} must be a list of numbers")
    if length is not None and len(values) != length:
        raise ParameterError(f"{key} has {len(values)} values, not {length}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{key} holds {value!r}, not a finite number")
    return np.asarray(values, dtype=float)


def _number(table, key, where=""):
    if key not in table:
        raise ParameterError(f"missing key {where}{key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}{key} is {value!r}, not a finite number")
    return float(value)


def check_params(params):
    """Raise ParameterError unless params is a whole, sane parameter set."""
    if not isinstance(params, dict):
        raise ParameterError("parameters must be a JSON object")
    for key in ("corner", "coarse_codes", "coarse_current_a", "fine_codes", "fine_current_a", "fine_coarse",
                "ring_current_a", "ring_hz", "startup_deviation") + JITTER_ENDS + SCALARS:
        if key not in params:
            raise ParameterError(f"missing key {key}")

    for bank, codes in (("coarse", COARSE_CODES), ("fine", FINE_CODES)):
        points = _numbers(params, f"{bank}_codes")
        _numbers(params, f"{bank}_current_a", len(points))
        if len(points) < 2 or points[0] != 0 or points[-1] != codes - 1 or np.any(np.diff(points) <= 0):
            raise ParameterError(f"{bank}_codes must rise from 0 to {codes - 1}")
    current = _numbers(params, "ring_current_a")
    frequency = _numbers(params, "ring_hz", len(current))
    if len(current) < 3 or np.any(np.diff(current) <= 0):
        raise ParameterError("ring_current_a needs three or more strictly increasing currents")
    if np.any(frequency <= 0):
        raise ParameterError("ring_hz must be positive")
    fine_coarse = params["fine_coarse"]
    if not isinstance(fine_coarse, int) or isinstance(fine_coarse, bool) or not 0 <= fine_coarse < COARSE_CODES:
        raise ParameterError(f"fine_coarse is {fine_coarse!r}, not a coarse code")

    for key in SCALARS:
        _number(params, key)
    if _number(params, "ref_hz") <= 0:
        raise ParameterError("ref_hz must be positive")
    if not 0.5 < params["burst_scale"] < 2:
        raise ParameterError(f"burst_scale is {params['burst_scale']}, outside 0.5 to 2")
    for key in ("share_n2", "share_n3"):
        if not 0 < params[key] <= 1.5:
            raise ParameterError(f"{key} is {params[key]}, outside 0 to 1.5")
    for key in ("lock_offset_15_s", "lock_offset_24_s"):
        if abs(params[key]) > 2e-9:
            raise ParameterError(f"{key} is {params[key]}, more than 2 ns")
    for key in ("settling_size_15", "settling_size_24"):
        if abs(params[key]) > 0.2:
            raise ParameterError(f"{key} is {params[key]}, more than 20 %")
    if not 0 < params["settling_tau_s"] < 1e-3:
        raise ParameterError(f"settling_tau_s is {params['settling_tau_s']}, outside 0 to 1 ms")

    deviation = params["startup_deviation"]
    if not isinstance(deviation, list):
        raise ParameterError("startup_deviation must be a list")
    if deviation:
        _numbers(params, "startup_deviation")

    for end in JITTER_ENDS:
        jitter = params[end]
        if not isinstance(jitter, dict):
            raise ParameterError(f"{end} must be an object")
        for key in JITTER:
            if _number(jitter, key, f"{end}.") < 0:
                raise ParameterError(f"{end}.{key} is negative")
    return params


def between_ends(ref_hz, frequency, low, high):
    """Interpolate a value measured at FCW = 15 (low) and 24 (high) with the ring's period.

    Beyond the two ends the nearer end's value holds.
    """
    share = (1.0 / frequency - 1.0 / (24 * ref_hz)) / (1.0 / (15 * ref_hz) - 1.0 / (24 * ref_hz))
    return high + (low - high) * np.clip(share, 0.0, 1.0)


def jitter_at(params, frequency):
    """The three jitter terms (rms) at a burst frequency, from the estimates at both ends."""
    return {key: between_ends(params["ref_hz"], frequency, params["jitter_15"][key], params["jitter_24"][key])
            for key in JITTER}


def fit_settling(runs, points=400):
    """Regulator settling from bursts at fixed codes: f = settled (1 - size exp(-t / tau)).

    runs is a list of (times, frequencies), each time from its run's first
    burst. Every run gets its own settled frequency and size, and all share
    one tau. tau is searched on a log grid from 10 ns to three times the
    longest span, because beyond that a decay can't be told from a slope, and
    settled and size come from a linear fit at each tau. Returns tau and a
    list of (settled, size), one for each run.
    """
    data = []
    for times, frequencies in runs:
        times = np.asarray(times, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if times.shape != frequencies.shape or times.ndim != 1 or len(times) < 3:
            raise ValueError("each run needs three or more times and as many frequencies")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(frequencies))):
            raise ValueError("times and frequencies must be finite numbers")
        if np.any(frequencies <= 0) or np.any(np.diff(times) <= 0) or times[0] < 0:
            raise ValueError("frequencies must be positive and times rising from zero or later")
        data.append((times, frequencies))
    if not data:
        raise ValueError("no runs to fit")
    span = max(times[-1] for times, _ in data)

    def fit(tau):
        residual = 0.0
        fits = []
        for times, frequencies in data:
            basis = np.stack([np.ones_like(times), np.exp(-times / tau)], axis=1)
            (settled, change), *_ = np.linalg.lstsq(basis, frequencies, rcond=None)
            residual += float(np.sum(((basis @ [settled, change] - frequencies) / settled) ** 2))
            fits.append((float(settled), float(-change / settled)))
        return residual, fits

    # grid first, then the best point refined between its neighbours
    grid = np.geomspace(10e-9, max(3 * span, 20e-9), points)
    residuals = [fit(tau)[0] for tau in grid]
    best = int(np.argmin(residuals))
    low, high = np.log(grid[max(best - 1, 0)]), np.log(grid[min(best + 1, points - 1)])
    refined = minimize_scalar(lambda x: fit(math.exp(x))[0], bounds=(low, high), method="bounded",
                              options={"xatol": 1e-6})
    tau = math.exp(refined.x) if refined.fun <= residuals[best] else float(grid[best])
    return tau, fit(tau)[1]


def load_params(path):
    with open(path) as handle:
        try:
            params = json.load(handle)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: {error}") from error
    return check_params(params)


class Analog:
    """The ring as the logic sees it, one call a burst.

    offset is a fractional frequency error added on top of the tuning curve,
    for drift and disturbance cases; it is zero unless a bench sets it.
    Codes may be NumPy arrays of equal shape to run many loops at once.
    """

    def __init__(self, params, seed=1):
        self.params = check_params(params)
        self.rng = np.random.default_rng(seed)
        self.ref_period = 1.0 / params["ref_hz"]
        self.coarse_current = np.interp(np.arange(COARSE_CODES), params["coarse_codes"], params["coarse_current_a"])
        fine = np.interp(np.arange(FINE_CODES), params["fine_codes"], params["fine_current_a"])
        self.fine_current = fine - fine[FINE_MID]
        self.curve = PchipInterpolator(params["ring_current_a"], params["ring_hz"], extrapolate=True)
        self.lowest_current = params["ring_current_a"][0]
        self.deviation = np.zeros(COUNT_MAX)
        startup = np.asarray(params["startup_deviation"], dtype=float)[:COUNT_MAX]
        self.deviation[:len(startup)] = startup
        self.noise = True
        self.offset = 0.0
        self.since_enable = None
        self.previous = None
        self.burst_frequency = None
        self.edges = None

    def current(self, coarse, fine):
        coarse = np.clip(np.asarray(coarse, dtype=int), 0, COARSE_CODES - 1)
        fine = np.clip(np.asarray(fine, dtype=int), 0, FINE_CODES - 1)
        return self.coarse_current[coarse] + self.fine_current[fine]

    def frequency(self, coarse, fine):
        """Settled ring frequency (Hz) at the given codes, offset included."""
        current = np.maximum(self.current(coarse, fine), self.lowest_current)
        value = self.curve(current) * self.params["burst_scale"] * (1.0 + self.offset)
        return float(value) if np.ndim(value) == 0 else value

    def share(self, n):
        return self.params["share_n2"] if n <= 2 else self.params["share_n3"]

    def droop(self, n):
        sleep = max(0, n - 3) * self.ref_period
        return self.params["droop_per_s"] * sleep

    def between_ends(self, frequency, low, high):
        return between_ends(self.params["ref_hz"], frequency, low, high)

    def lock_offset(self, frequency):
        return self.between_ends(frequency, self.params["lock_offset_15_s"], self.params["lock_offset_24_s"])

    def settling(self, frequency, n):
        """Fractional frequency change from the regulator's settling after enable.

        A gap of more than N_MAX REF periods means the IP was disabled or REF
        stopped, so the regulator is taken back to its state at enable.
        """
        if self.since_enable is None or n > N_MAX:
            self.since_enable = 0.0
        else:
            self.since_enable += n * self.ref_period
        size = self.between_ends(frequency, self.params["settling_size_15"], self.params["settling_size_24"])
        return -size * math.exp(-self.since_enable / self.params["settling_tau_s"])

    def burst(self, coarse, fine, last, n):
        """Run one burst at the given codes and return (count, early)."""
        settled = np.asarray(self.frequency(coarse, fine), dtype=float)
        previous = settled if self.previous is None else self.previous
        self.previous = settled

        # a code step reaches the ring over two bursts
        frequency = previous + self.share(n) * (settled - previous)
        frequency = frequency * (1.0 + self.droop(n)) * (1.0 + self.settling(frequency, n))

        # ring edges 0 to 63 from the start edge
        shape = np.shape(frequency)
        if self.noise:
            jitter = jitter_at(self.params, frequency)
        else:
            jitter = dict.fromkeys(JITTER, 0.0)
        frozen = 1.0 + jitter["burst_frequency"] * self.rng.standard_normal(shape)
        period = (1.0 / (frequency * frozen))[..., None]
        periods = period * (1.0 + self.deviation)
        periods = periods + np.asarray(jitter["period_s"])[..., None] * self.rng.standard_normal(shape + (COUNT_MAX,))
        edge0 = self.params["edge0_delay_s"] + jitter["edge0_s"] * self.rng.standard_normal(shape)
        edges = np.concatenate([edge0[..., None], edge0[..., None] + np.cumsum(periods, axis=-1)], axis=-1)
        self.edges = edges

        # The counter sees edge k when it comes before its window's close plus
        # half a period, because its enable is retimed on the ring's falling
        # edges. Its window and edge 0 both follow the start edge, so edge 0's
        # delay cancels here too.
        close = edge0 + self.ref_period + self.params["count_close_s"]
        count = np.sum(edges[..., 1:] < close[..., None] + period / 2, axis=-1)

        # The flop compares edge FCW with the stop edge through the replica
        # path, so edge 0's delay cancels and only the lock-point offset is left.
        fcw = np.asarray(last) + 1
        edge_fcw = np.take_along_axis(edges, np.broadcast_to(fcw, shape)[..., None], axis=-1)[..., 0]
        early = (count >= fcw) & (edge_fcw - edge0 - self.ref_period < self.lock_offset(frequency))

        # output average over edges 0 to FCW - 1
        edge_out = np.take_along_axis(edges, np.broadcast_to(fcw - 1, shape)[..., None], axis=-1)[..., 0]
        self.burst_frequency = (fcw - 1) / (edge_out - edge0)

        if np.ndim(count) == 0:
            self.burst_frequency = float(self.burst_frequency)
            return int(count), int(early)
        return count.astype(int), early.astype(int)
