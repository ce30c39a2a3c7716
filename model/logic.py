"""Python copy of the burst logic, one call a burst, for cold start and bandwidth runs.

The RTL in rtl/ stays the real logic. This copy follows its register map and
rules at burst granularity: a write lands between bursts and takes effect on
the next capture, and capture() is the capture edge. The logic bench holds its
codes and locked to the RTL's after every capture.
"""

CTRL, FCW, N, GAIN, RATIO, CPC, MCOARSE, MFINE_LO, MFINE_HI = range(9)
CODE_COARSE, CODE_FINE_LO, CODE_FINE_HI, COUNT, STATUS = range(9, 14)

LOCKED, SEARCHING, CAL_FAILED, ERROR = 1, 2, 4, 8
SLOW, UP, DOWN, FAST = range(4)
ACC_MAX = (1 << 12) - 1
SEARCH_BURSTS = 7
LOCK_BURSTS = 4
LOCK_GAIN = 3
BIG_GAIN = 4           # 2 codes: from here a run must be three steps long to double
LONG_RUN_FCW = 18      # up to here too, because a code is large against the noise
LOSS_EIGHTHS = 64      # run movement that drops locked, 8 codes
LOSS_EIGHTHS_LOW = 32  # 4 codes at FCW 15 and 16
LOSS_LOW_FCW = 16
MOVED_MAX = 127


class Logic:
    def __init__(self):
        self.enable = False
        self.manual = False
        self.fcw = 24
        self.n = 4
        self.gain_acquire = 9
        self.gain_restart = 5
        self.ratio = 20
        self.cpc = 4
        self.mcoarse = 0
        self.mfine = 256
        self.error = False

        self.fcw_work = self.fcw
        self.n_work = self.n
        self.pending_fcw = None

        self.coarse = 0
        self.acc = 256 << 3
        self.gain = self.gain_acquire
        self.has_direction = False
        self.last_down = False
        self.walking = False
        self.fine_begun = False
        self.searching = False
        self.search_bit = 0
        self.bottom_check = False
        self.cal_failed = False
        self.retry = False
        self.lock_count = 0
        self.lock_repeat = False
        self.locked = False
        self.run_length = 0
        self.run_moved = 0
        self.count = 0

    # codes driven in the next burst
    @property
    def fine(self):
        if self.manual:
            return self.mfine
        return self.acc >> 3

    @property
    def coarse_out(self):
        return self.mcoarse if self.manual else self.coarse

    @property
    def last(self):
        return self.fcw_work - 1

    @property
    def running(self):
        return self.enable

    def read(self, address):
        values = {
            CTRL: int(self.enable) | int(self.manual) << 1,
            FCW: self.fcw, N: self.n, GAIN: self.gain_restart << 4 | self.gain_acquire,
            RATIO: self.ratio, CPC: self.cpc, MCOARSE: self.mcoarse,
            MFINE_LO: self.mfine & 255, MFINE_HI: self.mfine >> 8,
            CODE_COARSE: self.coarse_out, CODE_FINE_LO: self.fine & 255, CODE_FINE_HI: self.fine >> 8,
            COUNT: self.count,
            STATUS: (LOCKED * self.locked | SEARCHING * self.searching
                     | CAL_FAILED * self.cal_failed | ERROR * self.error),
        }
        return values.get(address, 0)

    def write(self, address, value):
        if not self.accept(address, value & 255):
            self.error = True
        elif self.cal_failed and self.enable:
            self.retry = True

    def accept(self, address, value):
        if address == CTRL:
            enable, manual = bool(value & 1), bool(value & 2)
            starting = enable and not self.enable and not manual
            warm = enable and self.enable and self.manual and not manual
            self.enable, self.manual = enable, manual
            if not enable:
                self.locked = False
                self.lock_count = 0
            if starting or warm:
                self.cal_failed = False
                self.retry = False
                self.fcw_work = self.fcw
                self.pending_fcw = None
            if starting:
                self.start_search()
            elif warm:
                self.coarse = self.mcoarse
                self.acc = self.mfine << 3
                self.searching = False
                self.fine_begun = True
                self.lock_count = 0
                self.restart_fine(self.gain_restart)
        elif address == FCW:
            if not 15 <= value <= 24:
                return False
            elif value != self.fcw:
                self.fcw = value
                self.pending_fcw = value
        elif address == N:
            if not 2 <= value <= 16:
                return False
            else:
                self.n = value
        elif address == GAIN:
            if (value & 15) > 9 or (value >> 4) > 9:
                return False
            else:
                self.gain_acquire, self.gain_restart = value & 15, value >> 4
        elif address == RATIO:
            self.ratio = value
        elif address == CPC:
            self.cpc = value
        elif address == MCOARSE:
            self.mcoarse = value & 127
        elif address == MFINE_LO:
            self.mfine = (self.mfine & 256) | value
        elif address == MFINE_HI:
            self.mfine = (self.mfine & 255) | (value & 1) << 8
        elif address == STATUS:
            if value & ERROR:
                self.error = False
        else:
            return False
        return True

    def start_search(self):
        self.searching = True
        self.search_bit = 6
        self.bottom_check = False
        self.cal_failed = False
        self.retry = False
        self.coarse = 1 << 6
        self.acc = 256 << 3
        self.locked = False
        self.lock_count = 0

    def restart_fine(self, gain):
        self.gain = gain
        self.has_direction = False
        self.walking = False
        self.run_length = 0
        self.run_moved = 0

    def loss_eighths(self):
        return LOSS_EIGHTHS_LOW if self.fcw_work <= LOSS_LOW_FCW else LOSS_EIGHTHS

    def doubling_run(self):
        return 3 if self.gain >= BIG_GAIN or self.fcw_work <= LONG_RUN_FCW else 2

    @staticmethod
    def decide(count, early, fcw):
        if count < fcw:
            return SLOW
        if count > fcw + 1:
            return FAST
        if count == fcw + 1 or early:
            return DOWN
        return UP

    def capture(self, count, early):
        """The capture edge: count and early of the burst just run."""
        self.count = count
        self.n_work = self.n
        if not self.enable:
            return

        # manual codes: the loop holds, and takes over from them when manual falls
        if self.manual:
            self.pending_fcw = None
            self.fcw_work = self.fcw
            self.locked = False
            self.lock_count = 0
            return
        if self.cal_failed:
            if self.retry:
                self.fcw_work = self.fcw
                self.pending_fcw = None
                self.start_search()
            return
        if self.pending_fcw is not None:
            change = self.pending_fcw - self.fcw_work
            self.fcw_work = self.pending_fcw
            self.pending_fcw = None
            self.locked = False
            self.lock_count = 0
            if abs(change) == 1 and not self.searching and not self.bottom_check:
                self.coarse = min(127, max(0, self.coarse + change * self.cpc))
                self.fine_begun = True
                self.restart_fine(self.gain_restart)
            else:
                self.start_search()
            return

        decision = self.decide(count, early, self.fcw_work)
        if self.searching:
            self.search_step(decision)
        elif self.bottom_check and decision in (DOWN, FAST):
            self.bottom_check = False
            self.cal_failed = True
        else:
            self.bottom_check = False
            self.track(decision)

    # successive approximation, one coarse bit a burst, fine at mid-scale
    def search_step(self, decision):
        bit = 1 << self.search_bit
        if decision in (DOWN, FAST):
            self.coarse &= ~bit
        self.search_bit -= 1
        if self.search_bit >= 0:
            self.coarse |= 1 << self.search_bit
            return

        # 127 was the last trial and still slow; code 0 gets its own check next burst
        self.searching = False
        self.fine_begun = False
        self.restart_fine(self.gain_acquire)
        self.cal_failed = self.coarse == 127
        self.bottom_check = self.coarse == 0

    # lock detector
    def count_lock(self, in_band, small_step, reverse):
        if not in_band:
            self.lock_count = 0
            self.locked = False
            return
        if not small_step:
            self.lock_count = 0
        elif self.lock_count == 0:
            self.lock_count = 1
            self.lock_repeat = False
        elif not reverse and self.lock_repeat:
            # a third step the same way: the run starts again from the last two
            self.lock_count = 2
        else:
            self.lock_count = min(LOCK_BURSTS, self.lock_count + 1)
            self.lock_repeat = not reverse
        self.locked = self.locked or self.lock_count == LOCK_BURSTS

    # dead-band coarse loop and bang-bang fine loop
    def track(self, decision):
        in_band = decision in (UP, DOWN)
        down = decision == DOWN
        reverse = self.has_direction and down != self.last_down
        same = self.has_direction and not reverse

        # gain: halves on a reversal and, once locked, doubles on a run up to
        # the restart step
        gain = self.gain
        if reverse and gain > 0:
            gain -= 1
        elif self.locked and same and self.run_length >= self.doubling_run() and gain < self.gain_restart:
            gain += 1
        delta = 1 << gain
        over = in_band and not down and self.acc + delta > ACC_MAX
        under = in_band and down and delta > self.acc
        handover = (over and self.coarse < 127) or (under and self.coarse > 0)

        self.count_lock(in_band, gain <= LOCK_GAIN and not handover, reverse)
        if not in_band:
            moved = (decision == SLOW and self.coarse < 127) or (decision == FAST and self.coarse > 0)
            if moved:
                self.coarse += 1 if decision == SLOW else -1
            # a second coarse step in a row leaves the fine code far off
            if self.fine_begun and moved:
                self.restart_fine(min(9, self.gain_restart + 1) if self.walking else self.gain_restart)
                self.walking = True
            return

        self.walking = False
        ratio = self.ratio << 3
        self.fine_begun = True
        if handover:
            # the restart step after a handover moves the ring by about 0.6 %
            self.locked = False
            self.lock_count = 0
            if over:
                self.coarse += 1
                self.acc -= ratio
            else:
                self.coarse -= 1
                self.acc += ratio
            self.restart_fine(self.gain_restart)
            return

        # a run that goes on past the loss movement means the ring has moved
        moved_before = self.run_moved if same else 0
        if same and moved_before >= self.loss_eighths():
            self.locked = False
            self.lock_count = 0
        if over:
            self.acc = ACC_MAX
        elif under:
            self.acc = 0
        else:
            self.acc += -delta if down else delta
        self.run_length = min(3, self.run_length + 1) if same else 1
        self.run_moved = min(MOVED_MAX, moved_before + delta)
        self.gain = gain
        self.has_direction = True
        self.last_down = down
