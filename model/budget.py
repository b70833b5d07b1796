"""Voltage and timing budget"""
import numpy as np
from scipy.special import erfc, erfcinv

BER_TARGET = 1e-12
Q_TARGET = float(np.sqrt(2) * erfcinv(2 * BER_TARGET))   # 7.034
CLOCK_JITTER_RMS = 0.3e-12                              # s, specification
# The trimmed slicer offset is carried at the specification's bound of 10 mV, not at the
# offset bench's worst sample (6.1 mV at 0 C, 8.6 mV at 100 C in run O3): benches share no
# results, and every sample that passes the offset rows lies within the bound.
RESIDUAL_OFFSET_MV = 10.0
# The offset bench measures trimmed offsets only, and the front end sits outside the trim
# loop; its offset is carried as an estimate: input pair Vbe mismatch of about 0.5 mV and
# 0.5 % load mismatch on 150 mV drops give about 1 mV rms at its output.
FE_OFFSET_SIGMA_MV = 1.0


def q_function(x):
    return 0.5 * erfc(x / np.sqrt(2))


# random terms
def noise_rms(*sigmas):
    """Independent noise sources added in quadrature (same unit in and out)."""
    return float(np.sqrt(np.sum(np.square(np.asarray(sigmas, float)))))


# deterministic terms per rail
def voltage_terms(h1_error_mv, lsb_h1_mv, fe_offset_sigma_mv, gain_to_slicer, sens_mv):
    """Worst-case terms (mV, one rail) that take from the half-eye beside the ISI.

    h1: the trained tap's quantisation error at the sampling phase and one LSB of LMS dither.
    FE offset: 3 sigma, carried to the slicer by the CTLE and buffer's DC gain."""
    return {
        "quantisation_mv": abs(h1_error_mv) + lsb_h1_mv,
        "offset_mv": RESIDUAL_OFFSET_MV,
        "fe_offset_mv": 3.0 * fe_offset_sigma_mv * gain_to_slicer,
        "sensitivity_mv": sens_mv,
    }


# bathtub
def bathtub(phases, v_half, sigma_v, sigma_t=CLOCK_JITTER_RMS):
    """BER at each sampling phase: Q(v / sigma) of the worst-case half-eye v.

    sigma^2 = sigma_v^2 + (dv/dt sigma_t)^2: sampling-clock jitter moves the sample along
    the eye's edge. Where the eye is shut the BER is 0.5."""
    slope = np.gradient(v_half, phases)
    sigma = np.sqrt(sigma_v ** 2 + (slope * sigma_t) ** 2)
    ber = np.full(len(phases), 0.5)
    live = (v_half > 0) & (sigma > 0)
    ber[live] = q_function(v_half[live] / sigma[live])
    ber[(v_half > 0) & (sigma == 0)] = 0.0
    return ber


def margin(phases, ber, centre, target=BER_TARGET):
    """Timing margin: the width of the phase span around `centre` where BER <= target,
    its edges interpolated in log BER. 0 when the centre itself misses the target."""
    span = passing_span(phases, ber, centre, target)
    return 0.0 if span is None else span[1] - span[0]


def passing_span(phases, ber, centre, target=BER_TARGET):
    """(first, last): the phase span around `centre` where BER <= target, its edges
    interpolated in log BER. None when the centre itself misses the target."""
    i = int(np.argmin(np.abs(phases - centre)))
    if ber[i] > target:
        return None
    log_ber = np.log10(np.maximum(ber, 1e-300))
    log_t = np.log10(target)

    def edge(j, k):                      # crossing between index j (passes) and k (misses)
        return phases[j] + (phases[k] - phases[j]) * (log_t - log_ber[j]) / (log_ber[k] - log_ber[j])

    lo = i
    while lo > 0 and ber[lo - 1] <= target:
        lo -= 1
    hi = i
    while hi < len(phases) - 1 and ber[hi + 1] <= target:
        hi += 1
    first = edge(lo, lo - 1) if lo > 0 else phases[0]
    last = edge(hi, hi + 1) if hi < len(phases) - 1 else phases[-1]
    return first, last


def edge_jitter(phases, v_half, centre, sigma_v, sigma_t=CLOCK_JITTER_RMS):
    """Timing terms at the noise-free eye's edges nearest `centre` (zero crossings of v_half).

    Returns [(noise-induced jitter rms, total rms)] for the left and right edge, s: sigma_v
    over the edge's slope, and its root-sum-square with the clock's jitter."""
    slope = np.gradient(v_half, phases)
    rising = np.nonzero((v_half[:-1] <= 0) & (v_half[1:] > 0) & (phases[:-1] < centre))[0]
    falling = np.nonzero((v_half[:-1] > 0) & (v_half[1:] <= 0) & (phases[1:] > centre))[0]
    out = []
    for idx in (rising[-1:], falling[:1]):
        if len(idx) == 0:                # the eye stays open to the scan's end
            out.append((np.nan, np.nan))
            continue
        s = abs(slope[idx[0]])
        nij = sigma_v / s if s > 0 else np.inf
        out.append((nij, float(np.hypot(nij, sigma_t))))
    return out
