"""Sign-sign LMS"""

HOLD, ZERO, ADAPT, MEASURE = 0, 1, 2, 3

DROP_WORDS = 4
SETTLE_REVERSALS = 8
DLEV_LIMIT = 127
H1_LIMIT = 63
THRESHOLD_LIMIT = 127


def sign(x):
    return (x > 0) - (x < 0)


def clip(x, limit):
    """Saturate to +-limit; the second value says whether it clipped."""
    if x > limit:
        return limit, True
    if x < -limit:
        return -limit, True
    return x, False


def forced(value, width, limit):
    """A register's two's-complement field as a code, its most negative value clipped."""
    code = value - (1 << width) if value >> (width - 1) else value
    return clip(code, limit)


class Lms:
    """The LMS state after each word, as the RTL holds it."""

    def __init__(self):
        self.dlev = 0
        self.h1 = 0
        self.threshold = 0
        self.phase = 0
        self.drop_count = DROP_WORDS
        self.last_mode = HOLD
        self.last_overrides = (False, 0, False, 0)
        self.decimation_count = 0
        self.stretch_count = 0
        self.sums = {"level_up": 0, "level_down": 0, "tap_up": 0, "tap_down": 0}
        self.h1_negative = False
        self.stopped = False
        self.last_level_step = 0
        self.last_tap_step = 0
        self.level_reversals = 0
        self.tap_reversals = 0
        self.code_saturated = False
        self.threshold_saturated = False
        self.update = False
        self.floor_a = self.floor_b = 0
        self.seen_a = self.seen_b = self.missed_a = self.missed_b = False

    @property
    def saturated(self):
        return self.code_saturated or self.threshold_saturated

    @property
    def settled(self):
        return self.level_reversals >= SETTLE_REVERSALS and self.tap_reversals >= SETTLE_REVERSALS

    def kept_samples(self, word, error):
        """Counts above and below T of the samples this phase keeps."""
        above = below = 0
        wanted_previous = 1 - self.phase
        for j in range(16):
            d_k = (word >> (8 * j + 6)) & 1
            d_previous = (word >> (8 * j + 5)) & 1
            if d_k == 1 and d_previous == wanted_previous:
                if (error >> j) & 1:
                    above += 1
                else:
                    below += 1
        return above, below

    def steps(self):
        """Signs of e_A + e_B and e_A - e_B over the window: each sum against its pair."""
        s = self.sums
        return sign(s["level_up"] - s["level_down"]), sign(s["tap_up"] - s["tap_down"])

    def step(self, word, error, mode, decimation_log2=4, stretch_log2=3,
             dlev_override=False, dlev_value=0, h1_override=False, h1_value=0, track=False):
        """One word of 128 data bits and 16 error bits; mode HOLD, ZERO, ADAPT or MEASURE.
        In tracking (track) h1 keeps its sign: a step across zero stops at zero."""
        self.update = False
        dlev_forced, dlev_clipped = forced(dlev_value, 8, DLEV_LIMIT)
        h1_forced, h1_clipped = forced(h1_value, 7, H1_LIMIT)
        override_clipped = (dlev_override and dlev_clipped) or (h1_override and h1_clipped)
        overrides = (bool(dlev_override), dlev_value if dlev_override else 0,
                     bool(h1_override), h1_value if h1_override else 0)

        # Events that can move the threshold
        decimation_mask = (1 << decimation_log2) - 1
        stretch_mask = (1 << stretch_log2) - 1
        decimation_end = self.decimation_count == 0
        stretch_end = self.stretch_count == 0
        drop = self.drop_count > 0
        event = ((mode in (ADAPT, MEASURE) and (decimation_end or stretch_end))
                 or mode != self.last_mode or overrides != self.last_overrides)
        floor_entry = self.last_mode != MEASURE
        if mode == ZERO or event:
            drop_count = DROP_WORDS
        else:
            drop_count = self.drop_count - 1 if drop else 0

        # Zero: H1 and ETH at zero for calibration
        if mode == ZERO:
            self.__init__()
            self.dlev = dlev_forced if dlev_override else 0
            self.h1 = h1_forced if h1_override else 0
            self.h1_negative = self.h1 < 0
            self.code_saturated = override_clipped
            self.decimation_count, self.stretch_count = decimation_mask, stretch_mask
            self.last_mode, self.last_overrides, self.drop_count = mode, overrides, drop_count
            return
        self.last_mode, self.last_overrides, self.drop_count = mode, overrides, drop_count

        # Samples of this word, above and below summed apart
        # e_A + e_B counts above against below; e_A - e_B counts above A and below B
        # against below A and above B.
        above, below = (0, 0) if drop else self.kept_samples(word, error)
        if mode == ADAPT:
            self.sums["level_up"] += above
            self.sums["level_down"] += below
            self.sums["tap_up"] += below if self.phase else above
            self.sums["tap_down"] += above if self.phase else below

        # Update at the end of the decimation
        do_update = mode == ADAPT and decimation_end
        level_step, tap_step = self.steps() if do_update else (0, 0)
        dlev, level_clipped = clip(self.dlev + level_step, DLEV_LIMIT)
        h1, tap_clipped = clip(self.h1 + tap_step, H1_LIMIT)

        # Tracking: h1 stops at zero rather than change its sign
        sign_held = track and not h1_override
        tap_stopped = (sign_held and self.h1 == 0
                       and (tap_step > 0 if self.h1_negative else tap_step < 0))
        if tap_stopped:
            h1 = 0
        if dlev_override:
            dlev = dlev_forced
        if h1_override:
            h1 = h1_forced
        if not sign_held:
            self.h1_negative = h1 < 0
        self.stopped = self.stopped or tap_stopped

        # Floors: down after a window with a miss in their phase, up after one without
        floor_clipped = False
        if mode == MEASURE:
            dlev_held = dlev_forced if dlev_override else self.dlev
            h1_held = h1_forced if h1_override else self.h1
            kept_a, kept_b = not drop and self.phase == 0, not drop and self.phase == 1
            miss_a, miss_b = kept_a and below > 0, kept_b and below > 0
            if floor_entry:
                self.floor_a, clipped_a = clip(dlev_held + h1_held, DLEV_LIMIT)
                self.floor_b, clipped_b = clip(dlev_held - h1_held, DLEV_LIMIT)
                floor_clipped = clipped_a or clipped_b
                self.seen_a = self.seen_b = self.missed_a = self.missed_b = False
            elif decimation_end:
                clipped_a = clipped_b = False
                if self.seen_a or kept_a:
                    step = -1 if (self.missed_a or miss_a) else 1
                    self.floor_a, clipped_a = clip(self.floor_a + step, DLEV_LIMIT)
                if self.seen_b or kept_b:
                    step = -1 if (self.missed_b or miss_b) else 1
                    self.floor_b, clipped_b = clip(self.floor_b + step, DLEV_LIMIT)
                floor_clipped = clipped_a or clipped_b
                self.seen_a = self.seen_b = self.missed_a = self.missed_b = False
            else:
                self.seen_a, self.seen_b = self.seen_a or kept_a, self.seen_b or kept_b
                self.missed_a, self.missed_b = self.missed_a or miss_a, self.missed_b or miss_b

        # Threshold
        phase = self.phase ^ stretch_end if mode in (ADAPT, MEASURE) else self.phase
        if mode == MEASURE:
            threshold, threshold_clipped = clip(self.floor_b if phase else self.floor_a,
                                                THRESHOLD_LIMIT)
        else:
            threshold, threshold_clipped = clip(dlev - h1 if phase else dlev + h1,
                                                THRESHOLD_LIMIT)

        # Settling: reversals, and steps clipped at a rail
        if level_step and (level_clipped or (self.last_level_step and level_step != self.last_level_step)):
            self.level_reversals = min(self.level_reversals + 1, 15)
        if tap_step and (tap_clipped or tap_stopped
                         or (self.last_tap_step and tap_step != self.last_tap_step)):
            self.tap_reversals = min(self.tap_reversals + 1, 15)
        if level_step:
            self.last_level_step = level_step
        if tap_step:
            self.last_tap_step = tap_step

        # Accumulators and counters
        if mode in (ADAPT, MEASURE):
            self.decimation_count = decimation_mask if decimation_end else self.decimation_count - 1
        if mode == ADAPT and decimation_end:
            self.sums = dict.fromkeys(self.sums, 0)
            self.update = True
        if mode in (ADAPT, MEASURE):
            self.stretch_count = stretch_mask if stretch_end else self.stretch_count - 1

        self.code_saturated = (self.code_saturated or override_clipped or floor_clipped
                               or level_clipped or tap_clipped)
        self.threshold_saturated = self.threshold_saturated or threshold_clipped
        self.dlev, self.h1, self.threshold, self.phase = dlev, h1, threshold, phase
