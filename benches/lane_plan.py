"""Lane run plan"""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
for path in (HERE, ROOT, ROOT / "lane"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))
import gen_lane  # noqa: E402
import sources  # noqa: E402
from model.measure import pulse_window  # noqa: E402

UI = 62.5e-12
# Start of the PRBS run and of the phase pair. Newton, gmin and source stepping find no
# operating point for the whole lane, and ngspice's transient operating point stops on a
# self-heating npn13G2's NaN in the phase pair's circuit. So each circuit powers up once:
# its supplies ramp over T_RAMP with the clock and the data held, for T_POWERUP, past the
# 7.1 ns in which the h1 DAC's current comes within 1 % of its final value at slow, and
# the runs start from the node voltages it ends at. The power-up's SOA warnings end
# before 1.6 ns at every corner.
T_RAMP = 300e-12
T_POWERUP = 7.0e-9
# the runs' clock and data start soon after their own start
T_CK = 0.2e-9
T_DATA = T_CK + 0.5e-9
SETTLE_UI = 24
PIPELINE_UI = 24
# 127 compared bits need 16 words after the first that the data can reach (about 27 UI)
PRBS_BITS = 168
# code phases in UI of a PRBS_BITS run, scaled to other lengths: the carry step, the end of
# the SE stretch at ETH code 0, an ETH carry step and the trained codes
STEP_UI, SE_STRETCH_END_UI, ETH_STEP_UI, TRAINED_UI = 50, 90, 95, 100
# The code phases are laid out for a pulse that peaks within ARRIVAL_UI of its launch. A
# later pulse (a board channel's delay, B12) moves them, and the run's end, by the rest.
ARRIVAL_UI = 8
WORD_BITS = 8
LEAST_WORDS = 16


# codes
def idac_bits(code, units, sign=None):
    """Signed code to idac bit levels: sign, thermometer u, three binary b. sign sets the
    sign bit of code 0 (1 by default, as the logic drives it)."""
    magnitude = abs(int(code))
    if magnitude > 8 * units + 7:
        raise ValueError(f"code {code} beyond the DAC's range")
    out = {"s": (1 if sign is None else sign) if code == 0 else int(code > 0)}
    for i in range(3):
        out[f"b{i}"] = (magnitude >> i) & 1
    for i in range(units):
        out[f"u{i}"] = 1 if (magnitude >> 3) > i else 0
    return out


def code_levels(codes, signs=None):
    """Every code port of the lane to 0 or 1; signs gives the sign bit of an h1 or eth
    code 0."""
    signs = signs or {}
    levels = {}
    for i in range(4):
        levels[f"t{i}"] = (codes["trim"] >> i) & 1
        levels[f"c{i}"] = (codes["ctle"] >> i) & 1
    levels["cal"] = 0
    for i, o in enumerate(codes["offsets"]):
        for b, v in idac_bits(o, 3).items():
            levels[f"o{i}{b}"] = v
    for b, v in idac_bits(codes["h1"], 7, signs.get("h1")).items():
        levels[f"h1{b}"] = v
    for b, v in idac_bits(codes["eth"], 15, signs.get("eth")).items():
        levels[f"et{b}"] = v
    for f in gen_lane.FORCE:
        levels[f] = 0
    return levels


def carry_pair(code, units):
    """(before, after) codes across the binary-to-unary carry nearest the code, in its
    sign: after is the one of the pair nearer the code."""
    sign = -1 if code < 0 else 1
    magnitude = abs(code)
    carry = min(8 * units, max(8, 8 * round(magnitude / 8)))
    pair = (carry - 1, carry)
    after = min(pair, key=lambda m: abs(m - magnitude))
    before = pair[0] if after == pair[1] else pair[1]
    return sign * before, sign * after


def step_plan(h1, eth):
    """The run's carry step (R8) as (DAC, before, after): h1 across its carry nearest the
    trained code when one of the pair lies within three codes of it, else the error
    threshold across its own. Neither crosses zero, so no sign changes."""
    before, after = carry_pair(h1, 7)
    if min(abs(before - h1), abs(after - h1)) <= 3:
        return "h1", before, after
    return ("eth",) + carry_pair(eth, 15)


def phase_ui(ui, bits):
    """A code phase's first UI in a run of `bits`."""
    return int(round(ui * bits / PRBS_BITS))


def code_phases(codes, bits, shift=0):
    """(first UI, h1 code, eth code) of each phase of the run. The first part holds the
    carry step and the SE stretch at ETH code 0, the rest runs at the trained codes.
    bits is the run's length before the delay's shift, which moves every later phase."""
    h1, eth = codes["h1"], codes["eth"]
    dac, before, after = step_plan(h1, eth)
    step, stretch, eth_step, trained = (phase_ui(u, bits) + shift for u in
                                        (STEP_UI, SE_STRETCH_END_UI, ETH_STEP_UI, TRAINED_UI))
    if dac == "h1":
        return [(0, before, 0), (step, after, 0), (stretch, after, eth), (trained, h1, eth)]
    return [(0, h1, 0), (stretch, h1, before), (eth_step, h1, after), (trained, h1, eth)]


# run length from the channel's delay (B12)
def arrival_shift(t_peak):
    """UI by which a pulse peaking t_peak after its launch moves the run past the layout
    for ARRIVAL_UI."""
    return max(0, int(np.ceil(t_peak / UI)) - ARRIVAL_UI)


def first_word_time(t0, t_peak):
    """The first instant S0..S7 can carry data launched from t0: the pulse's peak at the
    slicers, then the demultiplexer's pipeline, and never inside the start's settling."""
    return t0 + max(SETTLE_UI * UI, t_peak + PIPELINE_UI * UI)


def run_bits(t_peak, bits=PRBS_BITS):
    """The run's length in bits for a pulse peaking t_peak after its launch: the base
    length moved by the delay's shift, and never fewer than LEAST_WORDS whole words
    between the first word and the run's end, whatever the reading instant."""
    least = (first_word_time(0.0, t_peak) + 1e-12) / UI + (LEAST_WORDS + 1) * WORD_BITS
    return max(bits + arrival_shift(t_peak), int(np.ceil(least)))


def clock_delay(t0, eye_centre_delay, decision_delay):
    """Bench clock delay that puts a CK8 pin's rising crossing at a bit's eye centre less
    the CK8-to-decision delay (R2)."""
    first = sources.clock_first_rise(T_CK)
    return (t0 + eye_centre_delay - decision_delay - first) % UI


def plan(channel, base_bits, work, blocks, codes, fig, progress=print):
    """The run's plan: the model's pulse and eye at the trained codes (F5), the bits and
    the code phases from the pulse's delay (R8, the SE stretch, B12) and the clock's place
    (R2)."""
    from model import analysis
    for k in ["trim", "ctle", "h1", "dlev", "eth"]:
        fig[f"code_{k}"] = codes[k]
    for i, o in enumerate(codes["offsets"]):
        fig[f"code_offset_{i}"] = o
    fig["training_words"] = codes.get("training_words", float("nan"))
    fig["input_cm_v"] = blocks["input_cm_v"]
    fig["clock_cm_v"] = blocks["cm_clock_in_v"]

    # model pulse and eye
    pulse = analysis.load_pulse(Path(work) / "model" / "model_pulses.npz", channel,
                                codes["ctle"])
    h1_v = codes["h1"] * blocks["lsb_h1_mv"] * 1e-3
    fig["h1_mv"] = h1_v * 1e3
    m_height, _, m_centre = analysis.pattern_eye(pulse, h1_mv=h1_v * 1e3)
    fig["model_pattern_eye_mv"] = m_height

    # length and code phases
    shift = arrival_shift(pulse.t_peak)
    bits = run_bits(pulse.t_peak, base_bits)
    phases = code_phases(codes, base_bits, shift)
    dac, before, after = step_plan(codes["h1"], codes["eth"])
    step_ui = phases[1][0] if dac == "h1" else phases[2][0]
    fig["run_bits"], fig["run_shift_ui"] = bits, shift
    fig["h1_before_code"], fig["eth_before_code"] = phases[0][1:]
    fig["h1_after_code"], fig["eth_after_code"] = phases[-1][1:]
    fig["step_on_eth"] = int(dac == "eth")
    fig["step_before_code"], fig["step_after_code"], fig["step_ui"] = before, after, step_ui
    progress(f"run of {bits} bits, code phases moved {shift} UI for a pulse peak at "
             f"{pulse.t_peak * 1e12:.0f} ps: "
             + "; ".join(f"UI {ui} h1 {h1} eth {eth}" for ui, h1, eth in phases)
             + f" ({dac} carry {before} to {after} at UI {step_ui})")

    # clock place
    t0 = T_DATA
    ck_delay = clock_delay(t0, m_centre, blocks["ck8_to_decision_ps"] * 1e-12)
    fig["ck_delay_ps"] = ck_delay * 1e12
    return dict(work=Path(work), blocks=blocks, codes=codes, bits=sources.prbs7(bits), t0=t0,
                phases=phases,
                se_end=t0 + (phase_ui(SE_STRETCH_END_UI, base_bits) + shift) * UI,
                trained=t0 + phases[-1][0] * UI, h1_v=h1_v,
                pulse=pulse, window=pulse_window(pulse.t, pulse.p), m_height=m_height,
                ck_delay=ck_delay)


def ramp(value, t=T_RAMP):
    return f"PWL(0 0 {t:.4e} {value})"
