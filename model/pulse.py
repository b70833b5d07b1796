"""Pulse responses"""
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sources    # noqa: E402

from model.channel_s21 import DF   # noqa: E402

UI = 62.5e-12
DT = 0.5e-12                          # time step of the pulse: 1 THz Nyquist
N_FFT = int(round(1 / (DF * DT)))     # 100000 points over 1 / DF = 50 ns
PRE_UI = 12                           # window before the channel's delay
POST_UI = 60                          # window after it: the pulse tail is in here


class WindowError(RuntimeError):
    """The pulse's peak lies outside the window taken from the channel's delay (F13)."""


@dataclass
class Pulse:
    t: np.ndarray          # s after the symbol's launch at the transmitter's source
    p: np.ndarray          # V at the slicer input, differential, for one symbol a = +1
    channel: str
    code: int
    delay: float           # the channel and blocks' group delay the window came from, s

    @property
    def t_peak(self):
        return float(self.t[int(np.argmax(self.p))])


# symbol at the transmitter
def symbol_spectrum(f, amplitude=sources.TX_VOC / 2, ui=UI):
    """Fourier transform of one open-circuit symbol of +amplitude (V diff), launched at t = 0.

    X(f) = A T sinc(f T) exp(-j pi f T) sinc(f t_step) / (1 + j 2 pi f tau)^2: a rectangle of
    one UI whose 1 ps steps (sources.STEP) pass the two-pole edge filter."""
    f = np.asarray(f, float)
    tau = sources.TX_FILTER / sources.T2080_PER_TAU
    rect = amplitude * ui * np.sinc(f * ui) * np.exp(-1j * np.pi * f * ui)
    return rect * np.sinc(f * sources.STEP) / (1 + 2j * np.pi * f * tau) ** 2


# block responses on the model's grid
def on_grid(f_block, h_block, f):
    """A block's response from its characterisation grid onto f.

    Magnitude (log) and unwrapped phase are interpolated; below the first point the first
    value holds, above the last point the block passes nothing."""
    f_block = np.asarray(f_block, float)
    h_block = np.asarray(h_block, complex)
    if np.any(np.diff(f_block) <= 0):
        raise ValueError("characterisation grid not increasing")
    mag = np.interp(f, f_block, np.log(np.abs(h_block)))
    phase = np.interp(f, f_block, np.unwrap(np.angle(h_block)))
    h = np.exp(mag + 1j * phase)
    h[np.asarray(f) > f_block[-1]] = 0.0
    return h


# inverse FFT
def impulse_to_time(f, h, x):
    """y(t) on t = k DT, k = 0 .. N_FFT - 1, from H(f) X(f) on f = DF .. F_MAX (circular).

    The DC bin takes the lowest bin's real part: the 100 nF coupling's 10 us settling lies far
    beyond the 50 ns the pulse spans, so the pulse rides on a settled run as on the bench."""
    if not np.allclose(f[:3], DF * np.arange(1, 4)):
        raise ValueError("pulse cascade needs the model's DF grid")
    spec = np.zeros(N_FFT // 2 + 1, complex)
    spec[1:len(f) + 1] = h * x
    spec[0] = (h[0] * x[0]).real
    return np.fft.irfft(spec, N_FFT) / DT


def group_delay(f, h, f_lo=0.5e9, f_hi=4e9):
    """Mean group delay of H between f_lo and f_hi, from its phase slope, s."""
    m = (f >= f_lo) & (f <= f_hi)
    phase = np.unwrap(np.angle(h[m]))
    slope = np.polyfit(f[m], phase, 1)[0]
    return -slope / (2 * np.pi)


def window(y, delay, pre_ui=PRE_UI, post_ui=POST_UI):
    """(t, p): y taken from delay - pre_ui UI to delay + post_ui UI (circular in 1 / DF).

    The peak of |y| over the whole period must lie inside the window's middle part, else
    the window (and every cursor read from it) is wrong: WindowError (F13)."""
    t0 = delay - pre_ui * UI
    k0 = int(np.floor(t0 / DT))
    n = int(round((pre_ui + post_ui) * UI / DT))
    idx = (k0 + np.arange(n)) % N_FFT
    t = (k0 + np.arange(n)) * DT
    period = N_FFT * DT
    t_pk = int(np.argmax(np.abs(y))) * DT
    t_pk += np.round(((t[0] + t[-1]) / 2 - t_pk) / period) * period   # nearest the window
    if not (t[0] + 2 * UI <= t_pk <= t[0] + (pre_ui + 8) * UI):
        raise WindowError(f"pulse peak at {t_pk * 1e12:.1f} ps lies outside its window "
                          f"{t[0] * 1e12:.1f} .. {t[-1] * 1e12:.1f} ps (delay {delay * 1e12:.1f} ps)")
    return t, y[idx]


def pulse(f, h_total, channel, code, extra_delay=0.0):
    """The slicer-input pulse of one symbol through H_total (pad response times blocks).

    extra_delay (s) multiplies H_total by exp(-j 2 pi f extra_delay): a longer channel of
    the same loss, for the F13 check."""
    h = h_total * np.exp(-2j * np.pi * f * extra_delay)
    y = impulse_to_time(f, h, symbol_spectrum(f))
    delay = group_delay(f, h) + UI / 2
    t, p = window(y, delay)
    if p[int(np.argmax(np.abs(p)))] < 0:
        raise RuntimeError(f"{channel} code {code}: the pulse's main cursor is negative, the "
                           "chain inverts the data")
    return Pulse(t=t, p=p, channel=channel, code=code, delay=delay)
