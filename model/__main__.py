"""Command line of the model bench: python -m model codes|run|step|locked|settling ..."""

import argparse
import json
import sys

import numpy as np

from . import analog, loop


def codes(args):
    params = analog.load_params(args.params)
    ring = analog.Analog(params)
    coarse, fine = loop.lock_codes(ring, args.fcw * params["ref_hz"])
    print(coarse, fine)


def frequency(args):
    params = analog.load_params(args.params)
    print(f"{analog.Analog(params).frequency(args.coarse, args.fine):.6f}")


def run(args):
    params = analog.load_params(args.params)
    ref = params["ref_hz"]

    bursts, where = loop.cold_start(params, seeds=range(1, args.seeds + 1))
    print(f"note: cold start worst at FCW = {where[0]}, N = {where[1]}, seed {where[2]}")
    print(f"cold_start_bursts = {bursts}")

    ratio, where = loop.bandwidth_ratio(params)
    print(f"note: tracking bandwidth over REF/N worst at FCW = {where[0]}, N = {where[1]}")
    print(f"bandwidth_ratio = {ratio:.4f}")

    # N = 2, cold start at both ends of the FCW range
    for fcw in (15, 24):
        result = loop.run(params, fcw, 2, 60)
        settled = loop.settled_after(result["frequency"], fcw * ref) or "never"
        error = np.abs(loop.window_means(result["frequency"][-13:]) / (fcw * ref) - 1).max() * 100
        print(f"note: N = 2, FCW = {fcw}: within 0.25 % from burst {settled}, locked {int(result['locked'][-1])}, "
              f"four-burst means of the last 13 bursts within {error:.3f} %")

    # fine code driven to each end by a slow drift
    for direction, end in ((1, "0"), (-1, "511")):
        result, handover, outside = loop.drift(params, direction=direction)
        if handover is None:
            print(f"note: drift toward fine {end}: no handover in {len(result['fine'])} bursts")
            continue
        span = slice(max(0, handover - 4), handover + 12)
        worst = np.abs(loop.window_means(result["frequency"][span]) / (24 * ref) - 1).max() * 100
        print(f"note: drift toward fine {end}: handover at burst {handover}, coarse "
              f"{result['coarse'][handover - 1]} to {result['coarse'][handover]}, fine "
              f"{result['fine'][handover - 1]} to {result['fine'][handover]}, worst four-burst mean {worst:.3f} % "
              f"around it, {outside} such means outside 0.25 %, locked at the end {int(result['locked'][-1])}")


def step(args):
    params = analog.load_params(args.params)
    frequencies = loop.step_run(params, args.coarse, args.fine, before=args.before, after=args.after)
    for value in frequencies:
        print(f"{value:.6f}")


def locked(args):
    params = analog.load_params(args.params)
    bursts, where, never = loop.locked_bursts(params, seeds=range(1, args.seeds + 1), bursts=args.bursts)
    for fcw, n, seed in never:
        print(f"note: locked never rose in {args.bursts} bursts at FCW = {fcw}, N = {n}, seed {seed}")
    print(f"note: locked first rises worst at FCW = {where[0]}, N = {where[1]}, seed {where[2]}")
    print(f"locked_bursts = {bursts}")


def unlock(args):
    params = analog.load_params(args.params)
    seeds = range(1, args.seeds + 1)
    (off, where), (relock, relock_where), unlocked = loop.speed_steps(params, seeds=seeds)
    for fcw, n, seed, step in unlocked:
        print(f"note: not locked when the ring stepped {step:+.1%} at FCW = {fcw}, N = {n}, seed {seed}")
    print(f"note: means off while locked worst at FCW = {where[0]}, N = {where[1]}, seed {where[2]}, "
          f"step {where[3]:+.1%}")
    print(f"note: relock worst at FCW = {relock_where[0]}, N = {relock_where[1]}, seed {relock_where[2]}, "
          f"step {relock_where[3]:+.1%}")
    print(f"step_off_locked_bursts = {off}")
    print(f"relock_bursts = {relock}")
    total, found = loop.false_unlocks(params, seeds=seeds, bursts=args.bursts)
    for fcw, seed, kind, count in found:
        print(f"note: locked fell {count} times at FCW = {fcw}, seed {seed}, {kind}")
    print(f"false_unlocks = {total}")


def settling(args):
    with open(args.bursts) as handle:
        try:
            runs = json.load(handle)
        except json.JSONDecodeError as error:
            raise analog.ParameterError(f"{args.bursts}: {error}") from error
    if not isinstance(runs, list):
        raise analog.ParameterError(f"{args.bursts} must hold a list of runs")
    try:
        tau, fits = analog.fit_settling([(run["times_s"], run["hz"]) for run in runs])
    except (KeyError, TypeError, ValueError) as error:
        raise analog.ParameterError(f"{args.bursts}: {error}") from error
    print(f"tau_s = {tau:.6g}")
    for index, (settled, size) in enumerate(fits):
        print(f"settled_hz_{index} = {settled:.9g}")
        print(f"size_{index} = {size:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("codes", help="lock-point codes at an FCW")
    command.add_argument("params")
    command.add_argument("fcw", type=int)
    command.set_defaults(handler=codes)
    command = commands.add_parser("frequency", help="settled frequency at fixed codes")
    command.add_argument("params")
    command.add_argument("coarse", type=int)
    command.add_argument("fine", type=int)
    command.set_defaults(handler=frequency)
    command = commands.add_parser("run", help="cold start, bandwidth, N = 2 and drift runs")
    command.add_argument("params")
    command.add_argument("--seeds", type=int, default=3)
    command.set_defaults(handler=run)
    command = commands.add_parser("step", help="burst frequencies around the FCW step from 23 to 24")
    command.add_argument("params")
    command.add_argument("coarse", type=int)
    command.add_argument("fine", type=int)
    command.add_argument("--before", type=int, default=2)
    command.add_argument("--after", type=int, default=8)
    command.set_defaults(handler=step)
    command = commands.add_parser("locked", help="worst burst at which locked first rises from cold start")
    command.add_argument("params")
    command.add_argument("--seeds", type=int, default=3)
    command.add_argument("--bursts", type=int, default=60)
    command.set_defaults(handler=locked)
    command = commands.add_parser("unlock", help="loss of lock after steps of the ring's speed, and false unlocks")
    command.add_argument("params")
    command.add_argument("--seeds", type=int, default=3)
    command.add_argument("--bursts", type=int, default=10000)
    command.set_defaults(handler=unlock)
    command = commands.add_parser("settling", help="regulator settling fitted to open-loop bursts at fixed codes")
    command.add_argument("bursts", help="JSON list of runs, each with times_s and hz")
    command.set_defaults(handler=settling)
    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (analog.ParameterError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
