"""Run length known answers"""
import sys
import tempfile

import numpy as np

from known import case, finish, raises
import lane_plan
import phase
import sources
from model import channel_s21, measure, pulse

UI = lane_plan.UI
T0 = lane_plan.T_DATA
# the ideal lane's S0..S7 carry a bit this long after its pulse's peak at the slicers
PIPELINE = 16 * UI
CODES = {"h1": -6, "eth": 51}


def long_channel(extra_delay):
    """The project's long channel into 100 ohm and 200 fF, delayed by extra_delay."""
    f = channel_s21.grid()
    with tempfile.TemporaryDirectory() as work:
        _, abcd = channel_s21.channel("long", work)
    zin = 1.0 / (1.0 / 100.0 + 2j * np.pi * f * 100e-15)
    h = channel_s21.pad_response(abcd, f, zin)
    return pulse.pulse(f, h, "long", 0, extra_delay=extra_delay)


def compared(t_peak, bits, phases=16):
    """Fewest bits compared over the reading instants of a 2 GHz period, by the words the
    lane bench reads, for an ideal lane whose words hold each bit PIPELINE after its peak;
    with the sent index of the first bit compared at that instant."""
    sent = sources.prbs7(bits)
    least, first = None, None
    for instant in np.arange(phases) * 8 * UI / phases:
        times = measure.word_times(instant, lane_plan.first_word_time(T0, t_peak),
                                   T0 + bits * UI)
        words = []
        for tj in times:
            last = int(np.floor((tj - T0 - t_peak - PIPELINE) / UI))
            words.append([sent[n] for n in range(last - 7, last + 1)])
        errors, count, latency = measure.compare(sent, words)
        if errors:
            raise RuntimeError(f"the ideal lane compares {errors} bits wrong")
        if least is None or count < least:
            least, first = count, -latency
    return least, first


def phase_decisions(t_peak, bits):
    """Most bits the phase pair compares at one latency for an ideal slicer that decides
    every bit at its peak, read as phase.reads does from its first read instant."""
    sent = sources.prbs7(bits)
    t_read = T0 + t_peak + phase.SETTLE_UI * UI
    t_stop = T0 + (bits + phase.TAIL_UI) * UI
    times = np.arange(t_read + 0.5 * UI, t_stop - 5e-12, UI)
    index = [int(np.floor((tj - T0 - t_peak) / UI)) for tj in times]
    received = [sent[i] if 0 <= i < len(sent) else 0 for i in index]
    return max(n for _, n in phase.latencies(sent, received).values())


def main():
    base = long_channel(0.0)
    case("the long channel's pulse peaks within the layout's arrival",
         base.t_peak < lane_plan.ARRIVAL_UI * UI, f"{base.t_peak * 1e12:.0f} ps")
    shift0 = lane_plan.arrival_shift(base.t_peak)
    case("the long channel keeps the base length",
         lane_plan.run_bits(base.t_peak) == lane_plan.PRBS_BITS and shift0 == 0,
         f"{lane_plan.run_bits(base.t_peak)} bits, shift {shift0} UI")
    least, _ = compared(base.t_peak, lane_plan.run_bits(base.t_peak))
    case("the long channel: at least 127 bits compared", least >= 127, f"{least} bits")
    steps = []

    for extra in (1e-9, 2e-9):
        pl = long_channel(extra)
        moved = pl.t_peak - base.t_peak
        bits = lane_plan.run_bits(pl.t_peak)
        shift = lane_plan.arrival_shift(pl.t_peak)
        least, first = compared(pl.t_peak, bits)
        print(f"delay +{extra * 1e9:.0f} ns: peak {pl.t_peak * 1e12:.0f} ps, {bits} bits, "
              f"shift {shift} UI, {least} bits compared", flush=True)
        case(f"+{extra * 1e9:.0f} ns moves the peak by as much",
             abs(moved - extra) < 2e-12, f"{moved * 1e12:.1f} ps")
        case(f"+{extra * 1e9:.0f} ns: at least 127 bits compared", least >= 127,
             f"{least} bits in a run of {bits}")
        case(f"+{extra * 1e9:.0f} ns: the run grows by the delay past the layout's arrival",
             shift == int(np.ceil(pl.t_peak / UI)) - lane_plan.ARRIVAL_UI
             and bits == lane_plan.PRBS_BITS + shift, f"{bits} bits, shift {shift} UI")

        # the code phases move with the data: the bits at the slicers at the carry step and
        # at the SE stretch's end are compared, a word or more after the first
        phases = lane_plan.code_phases(CODES, lane_plan.PRBS_BITS, shift)
        se_end = lane_plan.phase_ui(lane_plan.SE_STRETCH_END_UI, lane_plan.PRBS_BITS) + shift
        at_step = phases[1][0] - pl.t_peak / UI
        at_end = se_end - pl.t_peak / UI
        steps.append(at_step)
        case(f"+{extra * 1e9:.0f} ns: the carry step and the SE stretch meet compared bits",
             first + 8 <= at_step < at_end < first + least, f"first bit {first}, step at bit "
             f"{at_step:.1f}, stretch's end at bit {at_end:.1f}, {least} bits")

        # the fixed length the bench had before leaves too few bits
        short = raises(lambda: compared(pl.t_peak, lane_plan.PRBS_BITS), measure.MeasureError)
        case(f"+{extra * 1e9:.0f} ns: the fixed {lane_plan.PRBS_BITS} bits fall short", short)

        # the phase pair
        n = phase.run_bits(pl.t_peak)
        got = phase_decisions(pl.t_peak, n)
        case(f"+{extra * 1e9:.0f} ns: the phase pair compares at least 127 bits", got >= 127,
             f"{got} bits in a run of {n}")
        case(f"+{extra * 1e9:.0f} ns: the fixed phase run falls short",
             raises(lambda: phase_decisions(pl.t_peak, phase.BITS), RuntimeError))
    case("the carry step meets the same bit at +1 and +2 ns", abs(steps[0] - steps[1]) <= 1,
         f"bits {steps[0]:.1f} and {steps[1]:.1f}")
    got = phase_decisions(base.t_peak, phase.run_bits(base.t_peak))
    case("the phase pair on the long channel", got >= 127 and
         phase.run_bits(base.t_peak) == phase.BITS, f"{got} bits")
    return finish()


if __name__ == "__main__":
    sys.exit(main())
