# Self-checking bench of kapwake_logic, its loops closed around the phase-domain model

import os

import cocotb
from cocotb.triggers import Event, Lock, Timer, with_timeout
from cocotb.utils import get_sim_time

import analog
import logic

CORNERS = ("tt", "ss_hot", "ff_cold")
CASES = "tests/cases"

# REF at 40 % duty, rising at multiples of 40 ns. The count settles just after the
# window closes, and the early/late bit 12 ns after it, 4 ns before the capture edge.
PERIOD = 40
HIGH = 16
COUNT_SETTLED = 1
EARLY_SETTLED = 12

# register map
CTRL, FCW, N, GAIN, RATIO, CPC, MCOARSE, MFINE_LO, MFINE_HI = range(9)
CODE_COARSE, CODE_FINE_LO, CODE_FINE_HI, COUNT, STATUS = range(9, 14)
READ_WRITE = (CTRL, FCW, N, GAIN, RATIO, CPC, MCOARSE, MFINE_LO, MFINE_HI)
RESET_VALUES = {CTRL: 0x00, FCW: 24, N: 4, GAIN: 0x59, RATIO: 20, CPC: 4,
                MCOARSE: 0, MFINE_LO: 0, MFINE_HI: 1}
ENABLE, MANUAL = 0x1, 0x2
LOCKED, SEARCHING, FAILED, ERROR = 0x1, 0x2, 0x4, 0x8

SEARCH_BURSTS = 7
LOCK_LIMIT = 60
LOCK_BURSTS = 4
LOCK_GAIN = 3
TOLERANCE = 0.0025

# A run of fine steps the same way that has moved this many codes drops locked
# at its next step the same way; at FCW 15 and 16 a fine code moves the last
# edge about three times as far as at FCW 24.
LOSS_CODES = 8
LOSS_CODES_LOW = 4
LOSS_LOW_FCW = 16


def refused(address, data):
    if address == FCW:
        return not 15 <= data <= 24
    if address == N:
        return not 2 <= data <= 16
    if address == GAIN:
        return (data & 0xF) > 9 or (data >> 4) > 9
    return address not in READ_WRITE and address != STATUS


def check_average(check, bursts):
    """The model's bursts carry frozen random jitter, so only their average is held to the tolerance."""
    if not check(bool(bursts), "no locked bursts to average"):
        return
    error = sum(burst.frequency / (burst.fcw * 25e6) for burst in bursts) / len(bursts) - 1
    check(abs(error) <= TOLERANCE, f"average of {len(bursts)} locked bursts at {error:+.3%}")


def step_codes(exponent):
    """Fine-code step of a gain exponent, in whole codes (0 below one code)."""
    return (1 << exponent) // 8


def loss_eighths(fcw):
    """Movement of a run, in eighths of a code, past which a step the same way drops locked."""
    return 8 * (LOSS_CODES_LOW if fcw <= LOSS_LOW_FCW else LOSS_CODES)


class Tally:
    def __init__(self, log):
        self.log = log
        self.checks = 0
        self.failures = 0
        self.case = ""
        self.case_failures = 0

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.failures += 1
            self.case_failures += 1
            self.log.error("FAIL %s at %.0f ns: %s", self.case, get_sim_time("ns"), what)
        return ok


class Burst:
    def __init__(self):
        self.start = None
        self.coarse = None
        self.fine = None
        self.fine_step = None
        self.down = None
        self.last = None
        self.interval = None
        self.interval_next = None
        self.fcw = None
        self.count = None
        self.early = None
        self.frequency = None
        self.after = None
        self.locked = None
        self.status = None
        self.kind = ""


class Bench:
    def __init__(self, dut, tally):
        self.dut = dut
        self.tally = tally
        self.bus = Lock()
        self.captured = Event()
        self.ring = None
        self.clock = None

    # clock, reset and the analog part

    async def reset(self, corner="tt", seed=1):
        dut = self.dut
        self.ring = analog.Analog(analog.load_params(os.path.join(CASES, f"model_{corner}.json")), seed=seed)
        self.corner = corner
        self.registers = dict(RESET_VALUES)
        self.error = False
        self.enabled = False
        self.disabled_at = 0.0
        self.fcw = 24
        self.n = 4
        self.mode = "off"
        self.bursts = []
        self.burst = None
        self.capture_at = None
        self.captured_at = 0.0
        self.preset_rose = None
        self.previous = None
        self.search = []
        self.retry = False
        self.restart(None)
        self.lock_reset()
        self.copy = logic.Logic()

        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.count.value = 0
        dut.early.value = 0
        if self.clock is None:
            self.clock = cocotb.start_soon(self.run_clock())
        await Timer(3 * PERIOD, "ns")
        await self.at(4)
        dut.rst_n.value = 1
        await self.at(HIGH + 2)
        self.previous = self.sample()

    async def at(self, phase):
        """Wait for the next time at the given phase of REF (ns after the rising edge)."""
        now = get_sim_time("ns")
        wait = (phase - now) % PERIOD
        await Timer(wait if wait > 0 else PERIOD, "ns")

    async def run_clock(self):
        dut = self.dut
        clk = dut.clk
        clk.value = 0
        await Timer(PERIOD - get_sim_time("ns") % PERIOD, "ns")
        while True:
            rise = get_sim_time("ns")
            clk.value = 1
            burst = self.burst
            await Timer(COUNT_SETTLED, "ns")

            # start edge, window close and the count
            if burst is not None and burst.start is None:
                self.start_burst(rise)
                await Timer(HIGH - COUNT_SETTLED, "ns")
            elif burst is not None and rise == burst.start + PERIOD:
                dut.count.value = burst.count
                await Timer(EARLY_SETTLED - COUNT_SETTLED, "ns")
                dut.early.value = burst.early
                await Timer(HIGH - EARLY_SETTLED, "ns")
            else:
                await Timer(HIGH - COUNT_SETTLED, "ns")

            clk.value = 0
            await Timer(1, "ns")
            self.falling_edge(rise + HIGH)
            await Timer(PERIOD - HIGH - 1, "ns")

    def value(self, name):
        handle = getattr(self.dut, name).value
        return int(handle) if handle.is_resolvable else None

    def sample(self):
        return {name: self.value(name) for name in ("preset", "arm", "coarse", "fine", "last", "locked")}

    def start_burst(self, rise):
        burst = self.burst
        now = self.sample()
        previous = self.bursts[-1].start if self.bursts else None
        interval = self.n if previous is None else round((rise - previous) / PERIOD)
        burst.start = rise
        burst.coarse, burst.fine, burst.last = now["coarse"], now["fine"], now["last"]
        burst.interval = interval
        burst.fcw = self.fcw
        check = self.tally.check
        known = None not in (burst.coarse, burst.fine, burst.last)
        check(known, "codes unknown at the start edge")
        if not known:
            burst.coarse, burst.fine, burst.last = 0, 0, 0
        check(burst.last == self.fcw - 1, f"last {burst.last} at the start edge, FCW is {self.fcw}")
        if previous is not None and self.bursts[-1].kind != "first":
            check(interval == self.bursts[-1].interval_next,
                  f"burst {interval} REF periods after the last one, N is {self.bursts[-1].interval_next}")
        burst.count, burst.early = self.ring.burst(burst.coarse, burst.fine, burst.last, interval)
        burst.frequency = self.ring.burst_frequency
        self.capture_at = rise + PERIOD + HIGH
        if self.mode == "search":
            self.search_start_edge(burst)

    def falling_edge(self, edge):
        """Sequencer and code checks after every falling edge."""
        dut = self.dut
        check = self.tally.check
        now = self.sample()
        before = self.previous
        self.previous = now
        for name, level in now.items():
            if not check(level is not None, f"{name} unknown after the falling edge"):
                return
        if before is None or None in before.values():
            return

        moved = now["coarse"] != before["coarse"] or now["fine"] != before["fine"]
        changed = moved or now["last"] != before["last"]
        capture = self.capture_at == edge

        if not self.enabled and edge > self.disabled_at + 2 * PERIOD:
            check(not now["preset"] and not now["arm"], "PRESET or ARM high with enable 0")
            check(not moved, "codes moved with enable 0")

        if before["preset"] and now["preset"] and not capture:
            check(not changed, "codes moved while PRESET was high, away from the capture edge")
        check(not (now["locked"] and not before["locked"] and not capture), "locked rose away from a capture edge")
        if now["preset"] and not before["preset"]:
            self.preset_rose = edge

        burst = self.burst
        if burst is not None and burst.start is not None and burst.after is None:
            if edge == burst.start + HIGH:
                check(not now["arm"], "ARM still high after the start edge")
                check(now["preset"] == 1, "PRESET fell during the run")
            elif capture:
                self.capture(burst, before, now)

        # ARM rises one edge before the start edge, under PRESET raised an edge
        # earlier; at N = 2 that edge is also the capture edge
        if now["arm"] and not before["arm"]:
            check(self.burst is None or self.burst.after is not None, "ARM rose during a burst")
            check(before["preset"] == 1 and now["preset"] == 1, "ARM rose without PRESET high a cycle before")
            if self.preset_rose is not None and self.preset_rose > self.captured_at:
                check(self.preset_rose == edge - PERIOD, f"PRESET rose {edge - self.preset_rose:.0f} ns before ARM")
            self.burst = Burst()
            dut.count.value = 0
            dut.early.value = 0

    def capture(self, burst, before, now):
        check = self.tally.check
        self.capture_at = None
        self.captured_at = get_sim_time("ns")
        burst.after = now
        burst.locked = now["locked"]
        fcw = self.fcw
        in_band = burst.count in (fcw, fcw + 1)
        if not in_band and self.mode != "manual":
            check(not now["locked"], f"locked with count {burst.count} outside the dead band at FCW {fcw}")

        # settings that take effect on this edge
        self.fcw = self.registers[FCW]
        self.n = self.registers[N]
        burst.interval_next = self.n
        check(now["preset"] == (self.n <= 3), f"PRESET {now['preset']} after the capture at N = {self.n}")
        manual = bool(self.registers[CTRL] & MANUAL)

        if self.mode in ("search", "bottom") and self.fcw != fcw:
            self.begin_search(burst, now)
        elif self.mode == "search":
            self.search_capture(burst, now)
        elif self.mode == "bottom":
            if burst.count > fcw + 1 or (in_band and (burst.early or burst.count == fcw + 1)):
                self.mode = "failed"
            else:
                self.mode = "loop"
                self.loop_capture(burst, before, now)
        elif self.mode == "failed":
            check(not now["locked"], "locked after a failed calibration")
            if self.retry:
                self.begin_search(burst, now)
        elif manual:
            self.mode = "manual"
            wanted = (self.registers[MCOARSE] & 0x7F, self.registers[MFINE_LO] | (self.registers[MFINE_HI] & 1) << 8)
            check((now["coarse"], now["fine"]) == wanted,
                  f"codes {now['coarse']}, {now['fine']} after the capture in manual mode, registers hold {wanted}")
            burst.kind = "manual"
        elif self.mode == "manual":
            self.mode = "loop"
            self.restart(self.registers[GAIN] >> 4)
            burst.kind = "warm"
            self.loop_capture(burst, before, now)
        elif self.fcw != fcw:
            burst.kind = "fcw"
            self.lock_reset()
            if abs(self.fcw - fcw) == 1:
                cpc = self.registers[CPC] if self.fcw > fcw else -self.registers[CPC]
                wanted = min(127, max(0, burst.coarse + cpc))
                check(now["coarse"] == wanted,
                      f"coarse {burst.coarse} to {now['coarse']} on FCW {fcw} to {self.fcw}, CPC {self.registers[CPC]}")
                self.restart(self.registers[GAIN] >> 4)
            else:
                self.begin_search(burst, now)
        elif self.mode == "loop":
            self.loop_capture(burst, before, now)

        if self.mode == "loop":
            if self.expect_locked is not None:
                check(now["locked"] == self.expect_locked,
                      f"locked {now['locked']} after a {burst.kind} burst, the lock rule says {int(self.expect_locked)}")
            if now["locked"] and not before["locked"]:
                self.check_lock_rise(burst)
        else:
            self.lock_reset()
            check(not now["locked"], f"locked in mode {self.mode}")
        # the model's copy of the logic, fed the same writes and bursts
        self.copy.capture(burst.count, burst.early)
        copied = (self.copy.coarse_out, self.copy.fine, int(self.copy.locked))
        check(copied == (now["coarse"], now["fine"], now["locked"]),
              f"coarse, fine and locked {now['coarse']}, {now['fine']}, {now['locked']}, the model's copy {copied}")
        self.bursts.append(burst)
        self.captured.set()

    # lock detector

    def lock_reset(self):
        self.lock_run = 0
        self.lock_repeat = False
        self.expect_locked = False

    def lock_burst(self, burst, small, loss):
        """The lock rule on one bang-bang step. small is None where the bench can't tell
        whether the step was a code or less, and loss (the step continues a run that has
        already moved the loss movement) is None where it can't tell the run's movement."""
        if small is None or self.lock_run is None:
            self.lock_run = None
            if not self.expect_locked:
                self.expect_locked = None
        else:
            previous = self.bursts[-1] if self.bursts else None
            reverse = previous is not None and previous.down is not None and previous.down != burst.down
            if not small:
                self.lock_run = 0
            elif self.lock_run == 0:
                self.lock_run, self.lock_repeat = 1, False
            elif not reverse and self.lock_repeat:
                self.lock_run = 2
            else:
                self.lock_run = min(LOCK_BURSTS, self.lock_run + 1)
                self.lock_repeat = not reverse
            if self.lock_run == LOCK_BURSTS:
                self.expect_locked = True

        # the movement check comes after the count, and wins over a rise
        if loss:
            self.lock_run = 0
            self.expect_locked = False
        elif loss is None:
            if self.lock_run != 0:
                self.lock_run = None
            if self.expect_locked is not False:
                self.expect_locked = None

    def check_lock_rise(self, burst):
        """Independent of the bench's own count: the four bursts up to a rise."""
        check = self.tally.check
        window = self.bursts[-(LOCK_BURSTS - 1):] + [burst]
        check(len(window) == LOCK_BURSTS and all(b.kind == "step" for b in window),
              f"locked rose after bursts {[b.kind for b in window]}")
        check(all(b.fine_step is not None and abs(b.fine_step) <= 1 for b in window),
              f"locked rose after fine steps {[b.fine_step for b in window]}")
        directions = [b.down for b in window]
        walking = any(directions[k] == directions[k + 1] == directions[k + 2] for k in range(LOCK_BURSTS - 2))
        check(not walking, f"locked rose while the fine code walked one way (down {directions})")

    # band search

    def begin_search(self, burst, now):
        self.mode = "search"
        self.search = []
        self.retry = False
        self.lock_reset()
        if burst is not None:
            burst.kind = "research"
            self.tally.check((now["coarse"], now["fine"]) == (64, 256),
                             f"codes {now['coarse']}, {now['fine']} when the band search restarts")

    def search_start_edge(self, burst):
        check = self.tally.check
        burst.kind = "search"
        check(burst.fine == 256, f"fine {burst.fine} in a search burst")
        if not self.search:
            check(burst.coarse == 64, f"first search burst at coarse {burst.coarse}")
        else:
            last = self.search[-1]
            size = 64 >> len(self.search)
            allowed = self.directions(last, size)
            check(burst.coarse - last.coarse in allowed,
                  f"search from coarse {last.coarse} (count {last.count}) to {burst.coarse}")
        self.search.append(burst)

    def directions(self, burst, size):
        if burst.count < burst.fcw:
            return (size,)
        if burst.count > burst.fcw + 1:
            return (-size,)
        return (size, -size)

    def search_capture(self, burst, now):
        if len(self.search) < SEARCH_BURSTS:
            return
        final = now["coarse"]
        wanted = {burst.coarse if step > 0 else burst.coarse - 1 for step in self.directions(burst, 1)}
        self.tally.check(final in wanted, f"search ends at coarse {final} after coarse {burst.coarse}, count {burst.count}")
        self.restart(self.registers[GAIN] & 0xF)
        if final == 127 and burst.count < burst.fcw:
            self.mode = "failed"
        elif final == 0:
            self.mode = "bottom"
        else:
            self.mode = "loop"

    # coarse and fine loops

    def restart(self, gain):
        """Known gain exponent after a restart, or None where the rules leave it open.
        The run of steps the same way starts again, with no movement."""
        self.gain = gain
        self.direction = None
        self.run_steps = 0
        self.moved = 0

    def loop_capture(self, burst, before, now):
        check = self.tally.check
        fcw = burst.fcw
        coarse_step = now["coarse"] - burst.coarse
        fine_step = now["fine"] - burst.fine
        ratio = self.registers[RATIO]
        if burst.kind == "warm" and coarse_step == 0 and fine_step == 0:
            # a manual capture, unless the restart step is below a code
            if self.registers[GAIN] >> 4 < LOCK_GAIN:
                self.lock_run = None
            return

        if burst.count < fcw or burst.count > fcw + 1:
            slow = burst.count < fcw
            burst.kind = "slow" if slow else "fast"
            wanted = 0 if burst.coarse == (127 if slow else 0) else (1 if slow else -1)
            check(coarse_step == wanted, f"coarse {burst.coarse} to {now['coarse']} with count {burst.count} at FCW {fcw}")
            self.restart(None)
            self.lock_reset()
        elif coarse_step != 0:
            burst.kind = "handover"
            top = coarse_step == 1 and fine_step == -ratio and burst.fine >= 448
            bottom = coarse_step == -1 and fine_step == ratio and burst.fine <= 63
            check(top or bottom, f"codes {burst.coarse}, {burst.fine} to {now['coarse']}, {now['fine']} "
                                 f"inside the dead band (RATIO {ratio})")
            # a handover drops locked
            self.restart(self.registers[GAIN] >> 4)
            self.lock_reset()
        else:
            burst.kind = "step"
            self.fine_step(burst, fine_step, bool(before["locked"]))

    def fine_step(self, burst, fine_step, locked):
        """Bang-bang step. Before it is applied the gain halves on a reversal, and with
        locked high before this capture it doubles on a step that continues a run of at
        least two steps (three from a step of 2 codes up, and at FCW 15 to 18), up to the
        restart gain."""
        check = self.tally.check
        down = bool(burst.early) or burst.count == burst.fcw + 1
        size = abs(fine_step)
        if fine_step:
            check((fine_step < 0) == down, f"fine stepped {fine_step} with early {burst.early}, count {burst.count}")
        reverse = self.direction is not None and self.direction != down
        same = self.direction is not None and not reverse
        gain = self.gain
        if gain is not None:
            if reverse and gain > 0:
                gain -= 1
            elif locked and same and self.run_steps >= (3 if step_codes(gain) >= 2 or burst.fcw <= 18 else 2) \
                    and gain < self.registers[GAIN] >> 4:
                gain += 1
            wanted = step_codes(gain)
            if gain >= 3:
                check(size == wanted, f"fine step {fine_step} at gain {gain}, wanted {wanted} codes")
            else:
                check(size <= 1, f"fine step {fine_step} at gain {gain}, wanted at most 1 code")
        elif size >= 2:
            gain = 3 + size.bit_length() - 1
            check(size == step_codes(gain), f"fine step {fine_step} is no power of 2")

        # the run's movement in eighths of a code, unknown while the gain is
        moved = self.moved if same else 0
        loss = None if moved is None else same and moved >= loss_eighths(burst.fcw)
        self.moved = None if moved is None or gain is None else moved + (1 << gain)
        self.run_steps = self.run_steps + 1 if same else 1
        self.gain = gain
        self.direction = down
        burst.fine_step = fine_step
        burst.down = down

        # With the gain unknown, a step of a code or less means a gain of a code
        # or less, except at the ends of the coarse range where steps are clamped.
        if gain is not None:
            small = gain <= LOCK_GAIN
        elif size <= 1 and not (burst.coarse == 127 and not down) and not (burst.coarse == 0 and down):
            small = True
        else:
            small = None
        self.lock_burst(burst, small, loss)

    # host

    async def write(self, address, data, edge=None):
        """Write on the given falling edge, or on the next one; returns the edge."""
        dut = self.dut
        now = get_sim_time("ns")
        if edge is None:
            edge = now - now % PERIOD + HIGH
            while edge - 12 <= now:
                edge += PERIOD
        if edge - 12 <= now:
            raise ValueError(f"write on the edge at {edge} ns asked for at {now} ns")
        await Timer(edge - 12 - now, "ns")
        async with self.bus:
            if get_sim_time("ns") != edge - 12:
                raise RuntimeError(f"write on the edge at {edge} ns held off by a read")
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_write.value = 1
            await Timer(14, "ns")
            dut.reg_write.value = 0
            self.written(address, data)
            self.copy.write(address, data)
        return edge

    def written(self, address, data):
        if refused(address, data):
            self.error = True
            return
        if self.mode == "failed":
            self.retry = True
        if address == STATUS:
            if data & ERROR:
                self.error = False
            return
        self.registers[address] = data
        if address == CTRL:
            enable = bool(data & ENABLE)
            if enable and not self.enabled:
                self.fcw = self.registers[FCW]
                self.n = self.registers[N]
                self.lock_reset()
                if data & MANUAL:
                    self.mode = "manual"
                else:
                    self.begin_search(None, None)
                if self.bursts:
                    self.bursts[-1].kind = "first"
            elif not enable and self.enabled:
                self.mode = "off"
                self.disabled_at = get_sim_time("ns")
                self.burst = None
                self.capture_at = None
            self.enabled = enable

    async def read(self, address):
        dut = self.dut
        async with self.bus:
            dut.reg_addr.value = address
            await Timer(1, "ns")
            value = dut.reg_rdata.value
        return int(value) if value.is_resolvable else None

    async def next_burst(self, limit=20):
        """Wait for the next capture, then check the read-back registers against it."""
        count = len(self.bursts)
        deadline = get_sim_time("ns") + limit * PERIOD
        while len(self.bursts) == count:
            self.captured.clear()
            remaining = deadline - get_sim_time("ns")
            if remaining <= 0:
                raise TimeoutError(f"no burst within {limit} REF periods")
            await with_timeout(self.captured.wait(), remaining, "ns")
        burst = self.bursts[-1]
        await self.readback(burst)
        return burst

    async def readback(self, burst):
        check = self.tally.check
        now = burst.after
        values = {address: await self.read(address) for address in (CODE_COARSE, CODE_FINE_LO, CODE_FINE_HI, COUNT, STATUS)}
        if not check(None not in values.values(), f"unknown read data {values}"):
            return
        check(values[CODE_COARSE] == now["coarse"], f"CODE_COARSE {values[CODE_COARSE]}, coarse {now['coarse']}")
        fine = values[CODE_FINE_LO] | values[CODE_FINE_HI] << 8
        check(fine == now["fine"], f"CODE_FINE {fine}, fine {now['fine']}")
        check(values[COUNT] == burst.count, f"COUNT {values[COUNT]}, count {burst.count}")
        status = values[STATUS]
        check(bool(status & LOCKED) == bool(now["locked"]), f"STATUS {status:#x} with locked {now['locked']}")
        check(bool(status & ERROR) == self.error, f"STATUS {status:#x}, error bit should be {int(self.error)}")
        check(bool(status & SEARCHING) == (self.mode == "search"), f"STATUS {status:#x} in mode {self.mode}")
        if self.mode in ("loop", "search", "manual"):
            check(not status & FAILED, f"STATUS {status:#x} in mode {self.mode}")
        burst.status = status

    async def run(self, bursts):
        return [await self.next_burst() for _ in range(bursts)]

    async def lock(self, limit=LOCK_LIMIT):
        """Run until locked; returns the bursts it took, or None."""
        for index in range(limit):
            burst = await self.next_burst()
            if burst.locked:
                self.dut._log.info("%s: locked after %d bursts", self.tally.case, index + 1)
                return index + 1
        self.tally.check(False, f"no lock within {limit} bursts")
        return None

    async def hold(self, bursts):
        """Run locked bursts, their average frequency within the tolerance of FCW x REF."""
        check = self.tally.check
        await self.count_in_run()
        held = []
        for _ in range(bursts):
            burst = await self.next_burst()
            check(burst.locked, "lock lost with nothing disturbed")
            held.append(burst)
        check_average(check, held)

    async def count_in_run(self):
        """COUNT must keep the last capture while the next burst runs."""
        last = self.bursts[-1]
        await Timer(last.start + PERIOD * self.n + HIGH + 4 - get_sim_time("ns"), "ns")
        value = await self.read(COUNT)
        self.tally.check(value == last.count, f"COUNT {value} during a run, the last capture was {last.count}")

    async def start(self, fcw, n, manual=False):
        await self.write(FCW, fcw)
        await self.write(N, n)
        await self.write(CTRL, ENABLE | (MANUAL if manual else 0))

    def coarse_step_hz(self):
        ring = self.ring
        return (ring.frequency(127, 256) - ring.frequency(0, 256)) / 127

    def fine_step_hz(self):
        ring = self.ring
        return (ring.frequency(64, 511) - ring.frequency(64, 0)) / 511
