# ==============================================================================
# stepper.py  Gain and phase code stepper of gopiq_cal
# ==============================================================================
"""Gain and phase code stepper of gopiq_cal, one counting window at a time.

Clocks are counted from the edge on which the logic leaves IDLE, as in
rtl/gopiq_cal.sv, and sample indices of the window follow the same count.
"""

MID_CODE = 32
TOP_CODE = 63
COARSE_STEP = 4

# ------------------------------------------------------------------------------
# Sign table
# ------------------------------------------------------------------------------
GAIN_DIRECTION = -1     # a positive gain count (|Q| > |I|) lowers gcode
PHASE_DIRECTION = +1    # a positive phase count raises pcode

# ------------------------------------------------------------------------------
# Window samples of each period setting
# ------------------------------------------------------------------------------
#                 any code coarse   both codes out of coarse
WINDOW_SAMPLES = {
    0:           (32,              32),
    1:           (800,             800),
    2:           (800,             1600),
    3:           (800,             2400),
}

# ------------------------------------------------------------------------------
# Clock accounting
# ------------------------------------------------------------------------------
# Counts within samples / 400 of zero read as the null, because decision
# noise flips a sample or two near each crossing and the counts move by 8
# for each 0.45 degree step of the sample grid in a 1600-sample window.
NULL_BAND_DIVISOR = 400

# A found code keeps its place while its count stays within twice that band,
# so that noise near the null cannot reopen the search.
KEEP_BANDS = 2

# A code out of coarse mode takes coarse steps again when its count exceeds
# four bands, because the null moves with the other code (a gain code turns
# Q by about 0.1 degree) and leaves the bracket ends stale.
FAR_BANDS = 4

# Between two and four bands a unit-mode code steps by two codes
STRIDE_BANDS = 2

SETTLE_CLOCKS = 8
STEP_CLOCKS = 1
TIMEOUT_CLOCKS = 40000
QUIET_WINDOWS = 4

COARSE, UNIT, FOUND = "coarse", "unit", "found"


def sign(value):
    return (value > 0) - (value < 0)


class CodeSearch:
    """Coarse steps, then a unit-step search for both ends of the null.

    below and above hold (code, |count|) of the highest code seen wanting up
    and the lowest seen wanting down, zero the codes (low, high) seen with a
    count of exactly zero.
    """

    def __init__(self, direction):
        self.direction = direction
        self.code = MID_CODE
        self.mode = COARSE
        self.fail = False
        self.found_by = None
        self.last_direction = 0
        self.previous = None
        self.below = None
        self.above = None
        self.zero = None
        self.pair_limit = float("inf")
        self.wide = False

    def step(self, count, scale=1, band=0, pair_limit=None):
        self.pair_limit = float("inf") if pair_limit is None else pair_limit
        self.wide = band > 0 and abs(count) > STRIDE_BANDS * band
        direction = self.direction * sign(count) if abs(count) > band else 0
        size = abs(count) * scale
        if self.mode == FOUND and abs(count) <= KEEP_BANDS * band:
            return
        if self.mode != COARSE and self._far(direction, count, band):
            # The null has moved away with the other code: coarse steps again
            self.previous = (self.code, size)
            self.last_direction = direction
            self.below = self.above = self.zero = None
            self.mode = COARSE
            self.found_by = None
            self.fail = False
            self.code = min(max(self.code + COARSE_STEP * direction, 0), TOP_CODE)
            return
        if self.mode != COARSE:
            self._observe(direction, size)
            self._decide(direction)
            return

        code = self.code
        pushed = not 0 <= code + direction <= TOP_CODE
        if direction == 0:
            self.zero = (code, code)
            if self.last_direction > 0:
                self.below = self.previous
            elif self.last_direction < 0:
                self.above = self.previous
            self._decide(direction)
        elif direction == -self.last_direction:
            if direction > 0:
                self.below, self.above = (code, size), self.previous
            else:
                self.below, self.above = self.previous, (code, size)
            self._decide(direction)
        elif pushed:
            self._observe(direction, size)
            self._decide(direction)
        else:
            self.previous = (code, size)
            self.last_direction = direction
            self.code = min(max(code + COARSE_STEP * direction, 0), TOP_CODE)

    def _stride(self, direction):
        """Two codes for a count beyond two bands, unless a bracket end or an end is nearer."""
        if not self.wide:
            return 1
        target = self.code + 2 * direction
        if not 0 <= target <= TOP_CODE:
            return 1
        if direction > 0 and self.above is not None and self.above[0] <= target:
            return 1
        if direction < 0 and self.below is not None and self.below[0] >= target:
            return 1
        return 2

    def _far(self, direction, count, band):
        """A count far from zero, with room to move toward its null."""
        if band == 0 or abs(count) <= FAR_BANDS * band:
            return False
        if direction > 0:
            return self.code < TOP_CODE
        return self.code > 0

    # Bracket update
    def _observe(self, direction, size):
        code = self.code
        if direction > 0:
            self.below = (code, size)
            if self.above is not None and self.above[0] <= code:
                self.above = None
            if self.zero is not None and self.zero[0] <= code <= self.zero[1]:
                self.zero = None
        elif direction < 0:
            self.above = (code, size)
            if self.below is not None and self.below[0] >= code:
                self.below = None
            if self.zero is not None and self.zero[0] <= code <= self.zero[1]:
                self.zero = None
        else:
            if self.zero is not None and self.zero[0] - 1 <= code <= self.zero[1] + 1:
                self.zero = (min(self.zero[0], code), max(self.zero[1], code))
            else:
                self.zero = (code, code)
            if self.below is not None and self.below[0] >= code:
                self.below = None
            if self.above is not None and self.above[0] <= code:
                self.above = None

    def closed(self):
        """Code to freeze at once the bracket is closed, else None."""
        if self.below is None or self.above is None:
            return None
        (below, below_size), (above, above_size) = self.below, self.above
        if above - below == 1:
            # Opposite signs at adjacent codes close the null even when no
            # zero is ever seen, because an offset can make every count odd.
            # Two large counts mean an end read while the other code was
            # elsewhere, so the pair must be small to close. A stretch of
            # zeros already seen is the better null, so it must be closed
            # on its own.
            if below_size + above_size > self.pair_limit or self.zero is not None:
                return None
            return below if below_size <= above_size else above
        if self.zero == (below + 1, above - 1):
            return (self.zero[0] + self.zero[1]) // 2
        return None

    # Next code
    def _decide(self, direction):
        target = self.closed()
        if target is not None:
            self.mode = FOUND
            self.found_by = "adjacent" if self.above[0] - self.below[0] == 1 else "null"
            self.fail = False
            self.code = target
            return

        low, high = self.zero if self.zero is not None else (None, None)
        if direction > 0 and low == self.code + 1:
            probe = high + 1
        elif direction < 0 and high == self.code - 1:
            probe = low - 1
        elif direction != 0:
            probe = self.code + direction * self._stride(direction)
        elif self.below is None:
            probe = low - 1
        elif self.above is None or self.below[0] == low - 1:
            probe = high + 1
        else:
            probe = low - 1

        # A push against an end holds the code there with fail set, until a
        # later count points back into the range
        if 0 <= probe <= TOP_CODE:
            self.mode = UNIT
            self.found_by = None
            self.fail = False
            self.code = probe
        elif direction == 0:
            # A null that runs into an end is closed by it
            self.mode = FOUND
            self.found_by = "null"
            self.code = (low + high) // 2
            self.fail = self.code in (0, TOP_CODE)
        else:
            self.mode = FOUND
            self.found_by = "end"
            self.fail = True


class Stepper:
    """Both code searches, the window length, freeze, time-out and no-tone check."""

    def __init__(self, setting):
        if setting not in WINDOW_SAMPLES:
            raise ValueError(f"period setting must be 0 to 3, not {setting!r}")
        self.setting = setting
        self.gain = CodeSearch(GAIN_DIRECTION)
        self.phase = CodeSearch(PHASE_DIRECTION)
        self.clock = 0
        self.windows = 0
        self.quiet = 0
        self.done = False
        self.stopped = False
        self.alarm = None

    @property
    def gcode(self):
        return self.gain.code

    @property
    def pcode(self):
        return self.phase.code

    @property
    def fail(self):
        """Valid with done: a time-out, no tone, or a code frozen against an end."""
        return self.alarm is not None or (self.done and (self.gain.fail or self.phase.fail))

    @property
    def running(self):
        return not (self.done or self.stopped)

    def window_samples(self):
        coarse, unit = WINDOW_SAMPLES[self.setting]
        return coarse if COARSE in (self.gain.mode, self.phase.mode) else unit

    def first_sample(self):
        """Clock of the window's first counted sample."""
        return self.clock + SETTLE_CLOCKS + 1

    def step_clock(self):
        """Clock on which the window's counts move the codes."""
        return self.first_sample() + self.window_samples() - 1 + STEP_CLOCKS

    def update(self, gain_count, phase_count):
        """End of a window: both codes move at once, or everything freezes."""
        if not self.running:
            raise RuntimeError("the stepper has stopped")
        samples = self.window_samples()
        for name, count in (("gain", gain_count), ("phase", phase_count)):
            if int(count) != count or abs(count) > samples or (count - samples) % 2:
                raise ValueError(f"{name} count {count} cannot come from {samples} samples")

        if self.setting == 0:
            self.clock = self.first_sample() + samples - 1
            self.windows += 1
            self.stopped = True
            return
        if self.step_clock() >= TIMEOUT_CLOCKS:
            self.expire()
            return
        self.clock = self.step_clock()
        self.windows += 1

        full_scale = samples in (abs(gain_count), abs(phase_count))
        self.quiet = self.quiet + 1 if full_scale else 0
        if self.quiet == QUIET_WINDOWS:
            self.alarm = "no tone"
            self.done = True
            return

        # A count from a short window weighs as much as one from a unit window
        scale = WINDOW_SAMPLES[self.setting][1] // samples
        # Both codes freeze only when a window read at the found pair keeps
        # both nulls: a null found while the other code was elsewhere may
        # have moved since.
        confirmed = self.gain.mode == FOUND and self.phase.mode == FOUND
        codes = (self.gain.code, self.phase.code)
        band = samples // NULL_BAND_DIVISOR
        pair_limit = FAR_BANDS * (WINDOW_SAMPLES[self.setting][1] // NULL_BAND_DIVISOR)
        self.gain.step(gain_count, scale, band, pair_limit)
        self.phase.step(phase_count, scale, band, pair_limit)
        if confirmed and self.gain.mode == FOUND and self.phase.mode == FOUND \
                and (self.gain.code, self.phase.code) == codes:
            self.done = True

    def expire(self):
        """Time-out: both codes freeze where they are."""
        self.clock = TIMEOUT_CLOCKS
        self.alarm = "time-out"
        self.done = True
