# Cases of the logic bench, run in order in one simulation

import os
import re

import cocotb
from cocotb.triggers import Timer

from logic_bench import (CODE_COARSE, CODE_FINE_HI, CODE_FINE_LO, COUNT, CORNERS, CPC, CTRL, ENABLE, ERROR,
                         FAILED, FCW, GAIN, HIGH, MANUAL, MCOARSE, MFINE_HI, MFINE_LO, N, PERIOD, RATIO,
                         READ_WRITE, RESET_VALUES, STATUS, TOLERANCE, Bench, Tally, check_average, step_codes)


async def registers(bench):
    check = bench.tally.check
    await bench.reset()

    async def read_all():
        return {address: await bench.read(address) for address in READ_WRITE}

    # reset values, and no bursts with enable 0
    check(await read_all() == RESET_VALUES, f"reset values {await read_all()}")
    check(await bench.read(STATUS) == 0, "STATUS not 0 after reset")
    await Timer(12 * PERIOD, "ns")
    check(not bench.bursts, "bursts with enable 0")

    # every read-write register takes a legal value and reads it back
    legal = {CTRL: MANUAL, FCW: 17, N: 9, GAIN: 0x37, RATIO: 40, CPC: 3, MCOARSE: 0x55, MFINE_LO: 0xAA, MFINE_HI: 0}
    for address, data in legal.items():
        await bench.write(address, data)
    check(await read_all() == legal, f"read-back {await read_all()}, written {legal}")
    for address, data in ((FCW, 15), (FCW, 24), (N, 2), (N, 16), (GAIN, 0x99), (GAIN, 0x00)):
        await bench.write(address, data)
        check(await bench.read(address) == data, f"register {address:#x} refused {data}")
    check(not await bench.read(STATUS) & ERROR, "error bit set by accepted writes")

    # refused values keep the old value and set the sticky error bit
    await bench.write(FCW, 20)
    await bench.write(N, 6)
    await bench.write(GAIN, 0x48)
    kept = await read_all()
    refused = [(FCW, 14), (FCW, 25), (FCW, 0), (FCW, 0x91), (N, 1), (N, 17), (N, 0), (N, 0x82),
               (GAIN, 0xA5), (GAIN, 0x5A), (GAIN, 0xFF),
               (CODE_COARSE, 1), (CODE_FINE_LO, 1), (CODE_FINE_HI, 1), (COUNT, 1), (0xE, 0x55), (0xF, 0xFF)]
    for address, data in refused:
        await bench.write(address, data)
        check(await read_all() == kept, f"write of {data:#x} to {address:#x} changed {await read_all()}")
        status = await bench.read(STATUS)
        check(status == ERROR, f"STATUS {status:#x} after refusing {data:#x} at {address:#x}")
        await bench.write(STATUS, 0x07)
        check(await bench.read(STATUS) == ERROR, "error bit cleared by a write without bit 3")
        await bench.write(STATUS, ERROR)
        check(await bench.read(STATUS) == 0, "error bit not cleared by writing bit 3")
    check(await bench.read(0xE) is not None and await bench.read(0xF) is not None, "unmapped read data unknown")


async def cold_start(bench, corner, fcw, n):
    await bench.reset(corner)
    await bench.start(fcw, n)
    if await bench.lock() is not None:
        await bench.hold(12)


async def locked_at(bench, corner, fcw, n):
    await bench.reset(corner)
    await bench.start(fcw, n)
    if await bench.lock() is None:
        raise RuntimeError(f"no lock at FCW {fcw}, N {n}")
    await bench.hold(4)


async def write_manual(bench, coarse, fine):
    await bench.write(MCOARSE, coarse)
    await bench.write(MFINE_LO, fine & 0xFF)
    await bench.write(MFINE_HI, fine >> 8)


def next_run_edge(bench, burst):
    """ARM's falling edge in the burst after this one, inside the run."""
    return burst.start + PERIOD * bench.n + HIGH


async def same_value(bench):
    check = bench.tally.check
    await locked_at(bench, "tt", 20, 4)
    burst = bench.bursts[-1]
    for address in (FCW, N, GAIN, RATIO, CPC, CTRL):
        await bench.write(address, bench.registers[address])
    await bench.hold(10)
    check(all(b.coarse == burst.coarse for b in bench.bursts[-10:]), "coarse moved after same-value writes")

    # a refused FCW write while locked leaves the loop alone
    await bench.write(FCW, 25)
    await bench.hold(8)
    check(await bench.read(FCW) == 20, "refused FCW write changed FCW")
    await bench.write(STATUS, ERROR)
    await bench.hold(2)


async def one_count(bench, corner):
    check = bench.tally.check
    await locked_at(bench, corner, 20, 4)
    first = len(bench.bursts)

    # up one count, written while a burst runs
    burst = bench.bursts[-1]
    edge = await bench.write(FCW, 21, next_run_edge(bench, burst))
    burst = await bench.next_burst()
    check(burst.start < edge < burst.start + 2 * PERIOD, "write missed the run")
    check(burst.last == 19 and burst.after["last"] == 20, f"last {burst.last} to {burst.after['last']}")
    check(burst.kind == "fcw", f"burst {burst.kind} where FCW changed")
    if await bench.lock() is not None:
        await bench.hold(6)

    # down one count, written in the sleep, with a CPC fitted to the ring and a
    # restart gain of 8 codes
    cpc = max(1, round(25e6 / bench.coarse_step_hz()))
    await bench.write(CPC, cpc)
    await bench.write(GAIN, 0x69)
    await bench.write(N, 8)
    await bench.run(2)
    burst = bench.bursts[-1]
    edge = await bench.write(FCW, 20, burst.start + 2 * PERIOD + HIGH)
    burst = await bench.next_burst()
    check(burst.start > edge and burst.last == 20 and burst.after["last"] == 19,
          f"FCW written in the sleep reached the codes at {burst.last}, {burst.after['last']}")
    if await bench.lock() is not None:
        await bench.hold(6)
    check(all(b.kind != "search" for b in bench.bursts[first:]), "band search after a one-count change")


async def large_change(bench):
    check = bench.tally.check
    await locked_at(bench, "tt", 20, 4)
    for fcw in (24, 15):
        await bench.write(FCW, fcw)
        burst = await bench.next_burst()
        check(burst.kind == "research", f"burst {burst.kind} where FCW changed by several counts")
        searched = await bench.run(7)
        check([b.kind for b in searched] == ["search"] * 7, f"bursts {[b.kind for b in searched]} after the change")
        if await bench.lock() is not None:
            await bench.hold(6)


async def n_change(bench, fcw):
    """N written in lock, down to 2 and up to 16: the droop over the sleep changes, and the
    fine loop follows it with locked held high."""
    check = bench.tally.check
    await locked_at(bench, "tt", fcw, 4)
    coarse = bench.bursts[-1].after["coarse"]
    first = len(bench.bursts)
    writes = ((16, True), (2, False), (3, True), (7, False), (16, True), (2, False), (16, True))
    for n, during_run in writes:
        burst = bench.bursts[-1]
        edge = next_run_edge(bench, burst) if during_run else burst.start + 2 * PERIOD + HIGH
        await bench.write(N, n, edge)
        await bench.hold(8)
        check(bench.bursts[-1].interval == n, f"bursts {bench.bursts[-1].interval} apart after N = {n}")
    changed = bench.bursts[first:]
    check(all(b.locked for b in changed), "locked fell after an N change")
    check(all(b.after["coarse"] == coarse for b in changed), "coarse moved after N changes")
    # in lock the fine step may grow on a run, up to the restart step
    restart_step = step_codes(bench.registers[GAIN] >> 4)
    steps = [b.after["fine"] - b.fine for b in changed]
    check(all(abs(step) <= restart_step for step in steps), f"fine steps {steps} after N changes")
    bench.dut._log.info("%s: largest fine step %d codes over %d bursts", bench.tally.case,
                        max(abs(step) for step in steps), len(steps))


async def manual(bench):
    check = bench.tally.check
    await locked_at(bench, "tt", 20, 4)
    burst = bench.bursts[-1]
    coarse, fine = burst.after["coarse"], burst.after["fine"]
    offset = 40 if fine < 256 else -40
    first, second = fine + offset, fine + offset // 2
    await write_manual(bench, coarse, first)
    burst = await bench.next_burst()

    # manual mode from a burst end
    await bench.write(CTRL, ENABLE | MANUAL, next_run_edge(bench, burst))
    burst = await bench.next_burst()
    check(burst.fine != first, "manual codes applied before the capture edge")
    check((burst.after["coarse"], burst.after["fine"]) == (coarse, first), "manual codes missed the capture edge")
    await bench.run(4)

    # a new manual code written in a burst waits for its end
    edge = next_run_edge(bench, bench.bursts[-1])
    await bench.write(MFINE_LO, second & 0xFF, edge - PERIOD)
    await bench.write(MFINE_HI, second >> 8, edge)
    burst = await bench.next_burst()
    check(burst.fine == first and burst.after["fine"] == second,
          f"manual fine {burst.fine} to {burst.after['fine']}, written {second} during the burst")
    await bench.run(3)

    # warm start from the manual codes
    begin = len(bench.bursts)
    await bench.write(CTRL, ENABLE)
    if await bench.lock(40) is not None:
        await bench.hold(8)
    check(all(b.kind != "search" for b in bench.bursts[begin:]), "band search on leaving manual mode")


# After a jump the coarse loop walks, and from its second step the fine loop restarts at
# 8 codes a burst, so recovery gets the same limit as a cold start.
RECOVERY_LIMIT = 60

# After a handover or a step of the ring's speed in lock, locked must be high again
# within this many bursts.
RELOCK_LIMIT = 30

# Steps of the ring's speed in lock (fractional, applied one after the other so that
# the ring ends at its own speed), the bursts run after each, and how many four-burst
# means may be off by more than the tolerance while locked is high.
SPEED_STEPS = (0.004, -0.004, 0.01, -0.01)
SPEED_BURSTS = 45
OFF_LOCKED_LIMIT = 8


async def lock_loss(bench, corner):
    check = bench.tally.check
    await locked_at(bench, corner, 24, 4)
    target = 24 * 25e6
    for steps in (-6, 10):
        begin = len(bench.bursts)
        bench.ring.offset = steps * bench.coarse_step_hz() / target
        lost = [(await bench.next_burst()).locked for _ in range(2)]
        check(not lost[-1], f"still locked after a jump of {steps} coarse steps")
        if await bench.lock(RECOVERY_LIMIT) is not None:
            await bench.hold(6)
        check(all(b.kind != "search" for b in bench.bursts[begin:]), "band search after a loss of lock")


def locked_during(bursts, k):
    """locked while burst k ran: as the capture before it set it."""
    return bool(bursts[k - 1].locked)


def four_burst_error(bursts, k, target):
    """Fractional error of the mean frequency of bursts k - 3 to k."""
    return sum(b.frequency for b in bursts[k - 3:k + 1]) / 4 / target - 1


async def speed_step(bench, corner, fcw, n):
    """Steps of the ring's speed in lock. After each, few four-burst means may be off while
    locked is high, and locked must be high again, with every later mean on target, soon."""
    check = bench.tally.check
    await locked_at(bench, corner, fcw, n)
    target = fcw * 25e6
    ring = bench.ring
    figures = []
    for step in SPEED_STEPS:
        # the three bursts before the step share the first means after it
        before = bench.bursts[-3:]
        ring.offset += step
        bursts = before + await bench.run(SPEED_BURSTS)
        after = range(len(before), len(bursts))
        errors = {k: four_burst_error(bursts, k, target) for k in after}
        off = [k for k in after if abs(errors[k]) > TOLERANCE and locked_during(bursts, k)]
        fell = any(not bursts[k].locked for k in after)

        # relock: the first capture from which locked stays high and every mean is on target
        relock = None
        for k in reversed(after):
            if not bursts[k].locked or abs(errors[k]) > TOLERANCE:
                break
            relock = k
        relock_bursts = None if relock is None else relock - len(before) + 1
        name = f"{step:+.1%} step"
        check(len(off) <= OFF_LOCKED_LIMIT,
              f"{name}: {len(off)} four-burst means off by more than {TOLERANCE:.2%} while locked "
              f"({', '.join(f'{errors[k]:+.2%}' for k in off)})")
        check(relock_bursts is not None and relock_bursts <= RELOCK_LIMIT,
              f"{name}: locked with every later four-burst mean on target only after {relock_bursts} bursts")
        worst = max((abs(errors[k]) for k in off), default=0.0)
        figures.append(f"{name}: {len(off)} off while locked (worst {worst:.2%}), "
                       f"locked {'fell' if fell else 'held'}, settled after {relock_bursts}")
    bench.dut._log.info("%s: %s", bench.tally.case, "; ".join(figures))


async def fine_end(bench, corner, top):
    """Drift the ring until the fine code reaches an end and hands over to coarse."""
    check = bench.tally.check
    fcw = 20
    await bench.reset(corner)
    ring = bench.ring
    start = 487 if top else 24
    target = fcw * 25e6
    coarse = min(range(128), key=lambda code: abs(ring.frequency(code, start) - target))
    await write_manual(bench, coarse, start)
    await bench.start(fcw, 2, manual=True)
    await bench.run(3)
    await bench.write(CTRL, ENABLE)
    if await bench.lock() is None:
        return

    # The loop follows at most an eighth of a code a burst, so the ring drifts at 60 %
    # of that. Towards the bottom end it speeds up.
    drift = 0.6 * bench.fine_step_hz() / 8 / target * (-1 if top else 1)
    handover = None
    unlocked = longest = dropped = 0
    before, after = [], []
    for index in range(1500):
        ring.offset += drift
        burst = await bench.next_burst()
        if burst.kind == "handover" and handover is None:
            handover = index
            wanted = 1 if top else -1
            check(burst.after["coarse"] - burst.coarse == wanted, f"coarse moved the wrong way at the {end_name(top)} end")
            # locked falls on the handover's capture, and not before it
            check(bench.bursts[-2].locked and not burst.locked,
                  f"locked {bench.bursts[-2].locked} before the handover capture and {burst.locked} after it")
        if handover is None and len(bench.bursts) > 1 and bench.bursts[-2].locked and not burst.locked:
            dropped += 1
        if handover is None:
            before += [burst] if burst.locked else []
        else:
            after += [burst] if burst.locked else []
            unlocked = 0 if burst.locked else unlocked + 1
            longest = max(longest, unlocked)
            if index > handover + 40:
                break
    check(handover is not None, f"fine code never reached the {end_name(top)} end")
    check(longest <= RELOCK_LIMIT, f"lock lost for {longest} bursts after the handover")
    check_average(check, before)
    check_average(check, after)
    worst = max((abs(b.frequency / target - 1) for b in after[:5]), default=0)
    bench.dut._log.info("%s: handover after %s bursts of drift, %d drops of locked before it, unlocked for %d, "
                        "worst of the next 5 locked bursts %.3f %%",
                        bench.tally.case, handover, dropped, longest, 100 * worst)


def end_name(top):
    return "top" if top else "bottom"


async def walk(bench, corner):
    """From 30 fine codes fast at steps of one code, the fine code walks down with no lock."""
    check = bench.tally.check
    fcw = 24
    await bench.reset(corner)
    ring = bench.ring
    target = fcw * 25e6
    coarse = min(range(128), key=lambda code: abs(ring.frequency(code, 256) - target))
    fine = min(range(512), key=lambda code: abs(ring.frequency(coarse, code) - target))
    start = min(511, fine + 30)
    await bench.write(GAIN, 0x39)
    await write_manual(bench, coarse, start)
    await bench.start(fcw, 4, manual=True)
    await bench.run(2)
    await bench.write(CTRL, ENABLE)

    # The ring is about 2 % fast, inside the dead band (count FCW and early),
    # so every step goes down by one code and lock must wait for the lock point.
    walked = [await bench.next_burst() for _ in range(20)]
    steps = [b.fine_step for b in walked]
    check(steps == [-1] * len(walked), f"fine steps {steps} from {start}")
    check(not any(b.locked for b in walked), "locked while the fine code walked down")
    if await bench.lock() is not None:
        await bench.hold(8)


async def calibration(bench, corner):
    """A band that misses FCW x REF, on both sides, then recovery."""
    check = bench.tally.check
    for fcw, scale, recovery in ((24, 0.8, "write"), (15, 1.3, "enable")):
        await bench.reset(corner)
        ring = bench.ring
        code = 127 if scale < 1 else 0
        ring.offset = scale * fcw * 25e6 / ring.frequency(code, 256) - 1
        await bench.start(fcw, 4)
        bursts = await bench.run(12)
        check(all(b.status & FAILED for b in bursts[-3:]), f"calibration failed not set at FCW {fcw}, scale {scale}")
        check(not any(b.locked for b in bursts), "locked with the band out of reach")

        ring.offset = 0.0
        bursts = await bench.run(6)
        check(all(b.status & FAILED and not b.locked for b in bursts), "failed calibration left without a write")
        if recovery == "write":
            await bench.write(FCW, 20)
        else:
            await bench.write(CTRL, 0)
            await Timer(4 * PERIOD, "ns")
            await bench.write(CTRL, ENABLE)
        if await bench.lock() is not None:
            await bench.hold(6)
            check(not bench.bursts[-1].status & FAILED, "calibration failed still set after lock")


def cases():
    yield "registers", registers, ()
    for corner in CORNERS:
        for fcw in (15, 20, 24):
            for n in (2, 4, 16):
                yield f"cold_start {corner} FCW {fcw} N {n}", cold_start, (corner, fcw, n)
    yield "same_value", same_value, ()
    for corner in CORNERS:
        yield f"one_count {corner}", one_count, (corner,)
    yield "large_change", large_change, ()
    for fcw in (24, 15):
        yield f"n_change FCW {fcw}", n_change, (fcw,)
    yield "manual", manual, ()
    for corner in CORNERS:
        yield f"lock_loss {corner}", lock_loss, (corner,)
        yield f"fine_end {corner} bottom", fine_end, (corner, False)
        yield f"fine_end {corner} top", fine_end, (corner, True)
        yield f"calibration {corner}", calibration, (corner,)
        yield f"walk {corner}", walk, (corner,)
    for corner in CORNERS:
        for fcw, n in ((15, 4), (24, 4), (15, 2)):
            yield f"speed_step {corner} FCW {fcw} N {n}", speed_step, (corner, fcw, n)


@cocotb.test()
async def logic_bench(dut):
    tally = Tally(dut._log)
    bench = Bench(dut, tally)
    pattern = re.compile(os.environ.get("KAPWAKE_LOGIC_CASE", ""))
    passed = failed = 0
    for name, case, arguments in cases():
        if not pattern.search(name):
            continue
        tally.case = name
        tally.case_failures = 0
        try:
            await case(bench, *arguments)
        except Exception as error:
            tally.check(False, f"{type(error).__name__}: {error}")
        if tally.case_failures:
            failed += 1
            dut._log.info("case %s: %d failed checks", name, tally.case_failures)
        else:
            passed += 1
            dut._log.info("case %s: passed", name)
    tally.case = "summary"
    tally.check(passed + failed > 0, "no case ran")
    print(f"checks = {tally.checks}")
    print(f"failures = {tally.failures}")
    print(f"{passed} passed, {failed} failed", flush=True)
