"""Peak distortion and pattern eyes"""
import numpy as np


def cursors(t, p, t0, ui, pre=2, post=12):
    """p sampled at t0 + nT for n = -pre .. post (linear interpolation)."""
    n = np.arange(-pre, post + 1)
    return n, np.interp(t0 + n * ui, t, p, left=0.0, right=0.0)


def worst_case_height(t, p, t0, ui, h1_dfe, pre=2, post=12):
    """Peak-distortion eye height at phase t0 with the DFE cancelling h1_dfe."""
    n, h = cursors(t, p, t0, ui, pre, post)
    h0 = h[n == 0][0]
    h1 = h[n == 1][0]
    isi = np.sum(np.abs(h[(n != 0) & (n != 1)]))
    return 2.0 * (h0 - isi - abs(h1 - h1_dfe))


def pattern_waveform(t, p, bits, ui, t_first):
    """Superposed slicer-input waveform for bits (0/1), symbol k launched at t_first + kT.

    t is the pulse response's time axis relative to its symbol's launch."""
    a = 2.0 * np.asarray(bits, float) - 1.0
    tt = np.arange(t_first, t_first + len(bits) * ui, ui / 32.0)
    y = np.zeros_like(tt)
    for k, ak in enumerate(a):
        y += ak * np.interp(tt - (t_first + k * ui), t, p, left=0.0, right=0.0)
    return tt, y


def conditioned_eye(times, v, bits, t_bit0, ui, h1, skip=8, phases=64):
    """DFE-conditioned eye of a waveform v(times) carrying bits (0/1).

    Bit k's UI starts at t_bit0 + kT. For each phase within the UI the samples are
    v - h1 * a_(k-1); the eye height at that phase is min over ones minus max over
    zeros. Returns (phase_fraction array, height array); the first `skip` bits are
    left out (start-up).
    """
    a = 2.0 * np.asarray(bits, float) - 1.0
    frac = np.arange(phases) / phases
    height = np.full(phases, -np.inf)
    ks = np.arange(max(skip, 1), len(bits))
    tk = t_bit0 + ks * ui
    ok = tk + ui <= times[-1]
    ks, tk = ks[ok], tk[ok]
    for i, f in enumerate(frac):
        s = np.interp(tk + f * ui, times, v) - h1 * a[ks - 1]
        ones, zeros = s[a[ks] > 0], s[a[ks] < 0]
        if len(ones) and len(zeros):
            height[i] = ones.min() - zeros.max()
    return frac, height


def eye_summary(frac, height):
    """Best height, the eye's centre and its open width (circular, in UI).

    The centre is the middle of the open span (height > 0) around the best phase: a flat-
    topped eye's highest point can sit anywhere on its plateau, its middle cannot."""
    i = int(np.argmax(height))
    best = float(height[i])
    n = len(height)
    if best <= 0:
        return best, float(frac[i]), 0.0
    w = 1
    while w < n and height[(i + w) % n] > 0:
        w += 1
    lo = 1
    while lo < n and height[(i - lo) % n] > 0:
        lo += 1
    span = min(n, w + lo - 1)
    centre = (i - (lo - 1) + (span - 1) / 2.0) % n
    return best, float(centre / n), span / n


# DFE tap as trained
def quantise_h1(h1, lsb, full_code=63):
    """(code, value): the h1 DAC's nearest code to h1 (same units as lsb), clamped."""
    code = int(np.clip(np.round(h1 / lsb), -full_code, full_code))
    return code, code * lsb


# peak distortion over sampling phases
def cursor_scan(t, p, phases, ui, pre, post):
    """(n, h): h[i, j] = p(phases[i] + n[j] T)."""
    n = np.arange(-pre, post + 1)
    return n, np.interp(np.asarray(phases)[:, None] + n[None, :] * ui, t, p, left=0.0, right=0.0)


def dfe_half_eye(n, h, h1_dfe):
    """Worst-case inner half-eye per phase: h0 - sum_(n != 0, 1) |h_n| - |h1 - h1_dfe|.

    h1_dfe is a number (the tap as trained) or an array per phase."""
    h0 = h[:, n == 0][:, 0]
    h1 = h[:, n == 1][:, 0]
    isi = np.sum(np.abs(h[:, (n != 0) & (n != 1)]), axis=1)
    return h0 - isi - np.abs(h1 - h1_dfe)


def open_span(phases, height, start):
    """(first, last, centre): the contiguous span of phases around index `start` where
    height > 0, its edges at the interpolated zero crossings; the centre is the span's
    middle (a flat-topped eye's highest point can sit anywhere on its plateau, its middle
    cannot). None when height[start] <= 0."""
    if height[start] <= 0:
        return None
    lo = start
    while lo > 0 and height[lo - 1] > 0:
        lo -= 1
    hi = start
    while hi < len(height) - 1 and height[hi + 1] > 0:
        hi += 1

    def crossing(i, j):
        return phases[i] + (phases[j] - phases[i]) * height[i] / (height[i] - height[j])

    first = crossing(lo, lo - 1) if lo > 0 else phases[0]
    last = crossing(hi, hi + 1) if hi < len(height) - 1 else phases[-1]
    return first, last, 0.5 * (first + last)
