"""Lane waveform measurements"""
import numpy as np

from model.pulse import UI

# a pulse's window about its own peak, in UI
PULSE_PRE, PULSE_POST = 4, 12
# words are read up to this long before the run's end
WORD_END_GUARD = 10e-12


class MeasureError(RuntimeError):
    pass


def compare(sent, rx_words):
    """rx_words[j][k] is Sk at word j, received bit 8j+k. Returns (errors, compared, L) at
    the one latency L (received n is sent n - L) with fewest errors. Every received bit is
    compared at each latency tried; the order of S0..S7 is never searched."""
    received = np.array([b for w in rx_words for b in w], int)
    sent = np.asarray(sent, int)
    if len(received) < 127:
        raise MeasureError(f"{len(received)} bits received, fewer than one PRBS7 period")
    best = None
    for latency in range(len(received) - len(sent), 1):
        errors = int(np.sum(received != sent[np.arange(len(received)) - latency]))
        if best is None or errors < best[0]:
            best = (errors, len(received), latency)
    if best is None:
        raise MeasureError(f"{len(received)} bits received, more than the {len(sent)} sent")
    return best


def conditioned_eye(t, v, bits, t_bit0, h1, skip, phases=64):
    """Eye of v(t) carrying bits (bit k's UI starts at t_bit0 + kT), each sample less
    h1 a(k-1): (phase fractions, height at each phase); bits before skip are left out."""
    a = 2.0 * np.asarray(bits, float) - 1.0
    frac = np.arange(phases) / phases
    height = np.full(phases, -np.inf)
    ks = np.arange(max(skip, 1), len(bits))
    ks = ks[t_bit0 + (ks + 1) * UI <= t[-1]]
    for i, f in enumerate(frac):
        s = np.interp(t_bit0 + (ks + f) * UI, t, v) - h1 * a[ks - 1]
        ones, zeros = s[a[ks] > 0], s[a[ks] < 0]
        if len(ones) and len(zeros):
            height[i] = ones.min() - zeros.max()
    return frac, height


def eye_summary(frac, height):
    """(best height, centre as a UI fraction, open width in UI). The centre is the middle
    of the open span around the best phase, so a flat-topped eye's centre is its middle."""
    i = int(np.argmax(height))
    n = len(height)
    if height[i] <= 0:
        return float(height[i]), float(frac[i]), 0.0
    left = right = 0
    while left < n - 1 and height[(i - left - 1) % n] > 0:
        left += 1
    while right < n - 1 - left and height[(i + right + 1) % n] > 0:
        right += 1
    width = (left + right + 1) / n
    centre = (frac[i] + (right - left) / (2 * n)) % 1.0
    return float(height[i]), float(centre), float(width)


def fit_pulse(t, v, bits, t_bit0, window, skip, phases=32):
    """The pulse behind v(t) by least squares on the bits sent: at each phase,
    v(t_bit0 + kT + tau) = c + sum_n p(nT + tau) a(k-n), over the window (lo, hi) of
    delays after launch. Returns (delay axis, pulse)."""
    a = 2.0 * np.asarray(bits, float) - 1.0
    lo, hi = window
    n0, n1 = int(np.floor(lo / UI)), int(np.ceil(hi / UI))
    taps = np.arange(n0, n1 + 1)
    ks = np.arange(max(skip, n1), len(bits) + min(n0, 0))
    ks = ks[t_bit0 + (ks + 1) * UI <= t[-1]]
    if len(ks) < 2 * len(taps):
        raise MeasureError(f"pulse fit: {len(ks)} samples for {len(taps)} taps")
    rows = np.column_stack([np.ones(len(ks))] + [a[ks - n] for n in taps])
    delay, pulse, residual, spread = [], [], 0.0, 0.0
    for f in np.arange(phases) / phases:
        y = np.interp(t_bit0 + (ks + f) * UI, t, v)
        coef = np.linalg.lstsq(rows, y, rcond=None)[0]
        delay.extend((taps + f) * UI)
        pulse.extend(coef[1:])
        residual += np.sum((y - rows @ coef) ** 2)
        spread += np.sum((y - y.mean()) ** 2)
    # a window that misses the pulse leaves the waveform unexplained
    if residual > 0.2 * spread:
        raise MeasureError(f"pulse fit explains {100 * (1 - residual / spread):.0f} % of the "
                         f"waveform: the pulse lies outside its window {lo * 1e12:.0f}.."
                         f"{hi * 1e12:.0f} ps")
    order = np.argsort(delay)
    return np.asarray(delay)[order], np.asarray(pulse)[order]


def check_window(delay, pulse, window, what):
    """A pulse whose peak lies outside its window, or on its edge, stops the bench."""
    lo, hi = window
    inside = (delay >= lo) & (delay <= hi)
    if not inside.any():
        raise MeasureError(f"{what}: no sample inside its window "
                           f"{lo * 1e12:.0f}..{hi * 1e12:.0f} ps")
    peak = float(delay[int(np.argmax(np.abs(pulse)))])
    if not lo + UI <= peak <= hi - UI:
        raise MeasureError(f"{what}: peak at {peak * 1e12:.1f} ps lies outside its window "
                         f"{lo * 1e12:.0f}..{hi * 1e12:.0f} ps")
    return peak


def pulse_window(delay, pulse):
    """The window of a pulse, from its own peak: PULSE_PRE UI before, PULSE_POST after."""
    peak = float(delay[int(np.argmax(np.abs(pulse)))])
    return peak - PULSE_PRE * UI, peak + PULSE_POST * UI


def cursors(delay, pulse, t_centre, pre=1, post=8):
    """h_-pre .. h_post: the pulse at t_centre + nT."""
    n = np.arange(-pre, post + 1)
    return n, np.interp(t_centre + n * UI, delay, pulse, left=np.nan, right=np.nan)


def split_threshold(pairs):
    """(wrong decisions, threshold) of (level, decided above) pairs at the threshold that
    best splits them: the middle of the gap with fewest decisions on the wrong side."""
    pts = sorted(pairs)
    if len(pts) < 4:
        raise MeasureError(f"{len(pts)} SE samples, too few to pair")
    best = None
    for i in range(len(pts) + 1):
        wrong = sum(1 for _, up in pts[:i] if up) + sum(1 for _, up in pts[i:] if not up)
        lo = pts[i - 1][0] if i > 0 else pts[0][0] - 0.01
        hi = pts[i][0] if i < len(pts) else pts[-1][0] + 0.01
        if best is None or wrong < best[0]:
            best = (wrong, 0.5 * (lo + hi))
    return best


def rising_crossings(t, v, t_from):
    """Instants where v crosses zero going up after t_from (linear interpolation)."""
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0) & (t[:-1] >= t_from))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def sample_offset_ui(clock_rises, decision_delay, t_bit0, eye_centre):
    """Where the slicer decides against the transistor eye's centre, in UI (R2): the
    clock's rising crossings at the pins in the run, plus the characterised delay from
    those pins to the decision, as a phase of the bit grid, less the eye centre's phase."""
    phase = np.mod((np.asarray(clock_rises) + decision_delay - t_bit0) / UI, 1.0)
    mean = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi) % 1.0
    return float((mean - eye_centre + 0.5) % 1.0 - 0.5)


def mean_current(t, i, t_from, period=8 * UI):
    """Mean of a source's delivered current over whole periods after t_from."""
    n = np.floor((t[-1] - t_from) / period)
    if n < 1:
        raise MeasureError("less than one 2 GHz period to average the supply currents over")
    w = (t >= t_from) & (t <= t_from + n * period)
    return float(-np.trapezoid(i[w], t[w]) / (t[w][-1] - t[w][0]))


def s_sample(t, streams, t_from, period=8 * UI):
    """One instant a 2 GHz period, farthest from every stream's transitions after t_from,
    as the deserialiser's one clock takes S0..S7."""
    phases = []
    for v in streams:
        idx = np.nonzero(np.diff(np.sign(v)) != 0)[0]
        phases.extend(np.mod(t[idx[t[idx] > t_from]], period))
    if len(phases) < 8:
        raise MeasureError("S0..S7 hardly switch: no data reached the demultiplexer outputs")
    grid = np.linspace(0, period, 200, endpoint=False)
    ph = np.array(phases)
    dist = np.array([np.min(np.abs((ph - g + period / 2) % period - period / 2)) for g in grid])
    return float(grid[int(np.argmax(dist))]), float(dist.max())


def word_times(instant, t_from, t_end, period=8 * UI):
    """The instants S0..S7 are read at: one a period from the sampling instant, after
    t_from and WORD_END_GUARD before the run's end t_end."""
    times = np.arange(instant, t_end - WORD_END_GUARD, period)
    return times[times > t_from]
