"""Random jitter of the last burst edge, estimated from the ring's impulse
sensitivity and the device noise that benches/jitter.tcl measures.

ngspice has no periodic noise analysis, so every figure here is an estimate.
The ring terms follow Hajimiri, Limotyrakis and Lee, "Jitter and Phase Noise
in Ring Oscillators" (IEEE JSSC, vol. 34, 1999).
"""

import json
import math
import sys

import numpy as np

GRID = 1024


def periodic(phases, values, grid=GRID):
    """Values at phases in [0, 1), linearly interpolated on a uniform grid of the cycle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2:
        raise ValueError("phases and values must be equal lists of at least two points")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("phases and values must be finite")
    x = np.arange(grid) / grid
    return np.interp(x, np.mod(phases, 1.0), values, period=1.0)


def window(frequency, t):
    """|integral of exp(j 2 pi f s) ds from 0 to t|^2: how a frequency error
    at f moves an edge t after the start."""
    frequency = np.asarray(frequency, dtype=float)
    return (np.sin(np.pi * frequency * t) / (np.pi * frequency)) ** 2


def window_integral(density, t, low, high):
    """Integral of density(f) window(f, t) df from low to high. Above 20/t the
    window swings too fast to sample, so its mean 1/(2 pi^2 f^2) stands in."""
    knee = min(high, 20 / t)
    f = np.geomspace(low, knee, 20000)
    below = np.trapezoid(density(f) * window(f, t), f)
    if high <= knee:
        return below
    f = np.geomspace(knee, high, 2000)
    return below + np.trapezoid(density(f) / (2 * np.pi**2 * f**2), f)


def white_variance(h, white, t, nodes):
    """Hajimiri's white term. h is the edge shift per charge (s/C) and white the
    one-sided noise current density (A^2/Hz), both over a cycle, so
    sigma^2 = nodes t mean(h^2 S) / 2, growing with the square root of the edges."""
    return nodes * t * np.mean(np.asarray(h) ** 2 * np.asarray(white)) / 2


def flicker_variance(h, flicker, t, nodes, low, high=None):
    """Hajimiri's flicker term. flicker is K(x) of a density K/f. Only the dc of
    h sqrt(K) turns slow current into frequency error, which moves the edge by
    its integral over t. Noise below low is followed by the loop."""
    dc = np.mean(np.asarray(h) * np.sqrt(np.asarray(flicker)))
    high = high if high is not None else 1e4 / t
    return nodes * dc**2 * window_integral(lambda f: 1 / f, t, low, high)


def spectrum_variance(frequency, density, t, low):
    """Edge variance t after the start from a fractional frequency error of
    one-sided density (1/Hz), tabulated and interpolated log-log, above low."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal lists of at least two points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("frequency must rise from above zero and density must not be negative")
    if low < frequency[0] or low >= frequency[-1]:
        raise ValueError(f"the lower limit {low} Hz lies outside the spectrum")
    floor = np.finfo(float).tiny
    logs = np.log(np.maximum(density, floor))

    def interpolated(f):
        return np.exp(np.interp(np.log(f), np.log(frequency), logs))

    return window_integral(interpolated, t, low, frequency[-1])


def chain_variance(chain, charge, low):
    """Variance of one edge through a driven chain from kicks across each node's
    transition: white noise adds h^2 S/2 over the time each kick stands for.
    Flicker moves the edge by its value at that edge, so it counts from low up to
    the chain's bandwidth, taken as 1/(2 pi x its mean transition time)."""
    h = np.asarray(chain["shift_s"], dtype=float) / charge
    step = np.asarray(chain["step_s"], dtype=float)
    white = np.asarray(chain["white_a2_per_hz"], dtype=float)
    flicker = np.asarray(chain["flicker_a2"], dtype=float)
    if not (h.shape == step.shape == white.shape == flicker.shape) or h.size == 0:
        raise ValueError("chain lists must be equal and not empty")
    if not np.all(np.isfinite(h)) or np.any(step <= 0) or np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("chain shifts must be finite, steps positive and densities not negative")
    bandwidth = 1 / (2 * np.pi * 2 * np.mean(step))
    if bandwidth <= low:
        raise ValueError("the chain's bandwidth lies below the lower limit")
    dc = np.sum(h * np.sqrt(flicker) * step)
    return np.sum(h**2 * white * step) / 2 + dc**2 * math.log(bandwidth / low)


def last_edge_time(parameters):
    """Time from the start edge to edge FCW - 1."""
    return parameters["start_delay_s"] + (parameters["fcw"] - 1) * parameters["period_s"]


def estimate(parameters, low=None):
    """rms jitter of the last burst edge (s) and each source's share (s)."""
    t = last_edge_time(parameters)
    if not t > 0:
        raise ValueError("the last edge must come after the start")
    low = parameters["tracked_below_hz"] if low is None else low
    ring = parameters["ring"]
    bias = parameters["bias"]

    h = periodic(ring["kick_phases"], np.asarray(ring["shifts_s"]) / ring["kick_charge_c"])
    white = periodic(ring["held_phases"], ring["white_a2_per_hz"])
    flicker = periodic(ring["held_phases"], ring["flicker_a2"])
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise densities must not be negative")
    nodes = ring["nodes"]

    variances = {
        "ring_white": white_variance(h, white, t, nodes),
        "ring_flicker": flicker_variance(h, flicker, t, nodes, low),
        "dac_bias": spectrum_variance(bias["frequency_hz"], bias["dac_bias_per_hz"], t, low),
        "ldo": spectrum_variance(bias["frequency_hz"], bias["ldo_per_hz"], t, low),
        "ring_bias": spectrum_variance(bias["frequency_hz"], bias["ring_per_hz"], t, low),
    }
    for name in ("start_edge", "output_buffer"):
        if name in parameters:
            variances[name] = chain_variance(parameters[name], ring["kick_charge_c"], low)
    shares = {name: math.sqrt(v) for name, v in variances.items()}
    total = math.sqrt(sum(variances.values()))
    return total, shares


def isf_shape(parameters):
    """dc of the ring's ISF over its rms. Flicker turns into jitter through the dc."""
    ring = parameters["ring"]
    h = periodic(ring["kick_phases"], np.asarray(ring["shifts_s"]) / ring["kick_charge_c"])
    return float(np.mean(h) / np.sqrt(np.mean(h**2)))


def load(path):
    with open(path) as handle:
        parameters = json.load(handle)
    for key in ("fcw", "period_s", "start_delay_s", "tracked_below_hz", "ring", "bias",
                "start_edge", "output_buffer"):
        if key not in parameters:
            raise ValueError(f"{path} has no {key}")
    return parameters


def main(arguments):
    if len(arguments) != 1:
        print("usage: jitter.py JITTER_JSON", file=sys.stderr)
        return 2
    parameters = load(arguments[0])
    total, shares = estimate(parameters)
    print(f"note: random jitter is an estimate from the ISF and .noise, corner {parameters.get('corner', '?')}")
    print(f"note: ISF dc over rms {isf_shape(parameters):+.3f}")
    ring = parameters["ring"]
    if "steady_current_s_per_c" in ring:
        print(f"note: mean ISF {ring['kicks_s_per_c']:.4g} s/C from the kicks, "
              f"{ring['steady_current_s_per_c']:.4g} s/C from a steady current")
    for device, density in parameters["bias"].get("largest_at_1mhz", {}).items():
        print(f"note: bias noise at 1 MHz, {device}: {math.sqrt(density):.3g} /sqrt(Hz)")
    print(f"jitter_ps = {total * 1e12:.3f}")
    for name, share in shares.items():
        print(f"jitter_{name}_ps = {share * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
