"""rx_logic cases closed around the lane model"""
import copy
import json
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from lane_loop import (CAL_FAIL, CTLE_CODE, CTLE_SEARCH, CTRL, DLEV, DONE, ENABLE, ERR_CLEAR,
                       ETH, FORCE, H1, LANE_CLOCK_OK, LMS_CFG, MODE_LONG, OFS, OUTPUTS, OVERRIDE,
                       OVERRIDE_BITS, PRBS31, PRBS_CHECK, SATURATED, TERM_TRIM, TIMED_OUT,
                       TIMEOUT, TRAIN, LaneLoop, offset_residuals_lsb, params_path, progress,
                       signed)
from model.analysis import MODE_CODES
from model.lane_words import OFFSET_CODE_MAX, LaneWords, load_params, offset_codes

TRAIN_LIMIT_US = 1500
CAL_LIMIT_US = 1500
PRBS_WORDS = 2000
CASE_LIMIT_MS = 20
TRACKING_WORDS = 16000


def params():
    return load_params(params_path())


def mode_of(channel):
    return "short" if channel == "short" else "long"


def h1_crossing(lane):
    """Where the model's h1 first reaches zero over the mode's codes, interpolated between
    codes; the mode's first code if h1 starts at or below zero, None if it never gets there."""
    codes = list(MODE_CODES[mode_of(lane.channel)])
    taps = [lane.cursor_table[code][2] for code in codes]
    if taps[0] <= 0:
        return float(codes[0])
    for index in range(1, len(codes)):
        if taps[index] <= 0:
            return codes[index - 1] + taps[index - 1] / (taps[index - 1] - taps[index])
    return None


async def trained(dut, channel, pattern="prbs7", offsets_mv=None, seed=1):
    """A lane on one channel, trained; returns the loop, its final status and codes."""
    lane = LaneWords(params(), channel, pattern, offsets_mv=offsets_mv, noise_seed=seed,
                     pattern_seed=seed)
    loop = LaneLoop(dut, lane)
    await loop.start()
    await loop.configure(mode_long=channel == "long", prbs31=pattern == "prbs31")
    progress(f"training on the {channel} channel ({pattern})")
    status, elapsed = await loop.train(TRAIN_LIMIT_US)
    codes = await loop.read_codes()
    progress(f"status 0x{status:04x} after {elapsed:.0f} us, codes {codes}")
    return loop, status, codes


def check_codes_on_pins(loop, codes):
    """Registers against the pins; h1 may have moved a code or two under background LMS."""
    pins = loop.codes
    assert pins["ctle"] == codes["ctle"], f"CTLE pins {pins['ctle']}, register {codes['ctle']}"
    assert abs(pins["h1"] - codes["h1"]) <= 2, f"h1 pins {pins['h1']}, register {codes['h1']}"
    assert pins["offsets"] == codes["offsets"], (
        f"offset pins {pins['offsets']}, registers {codes['offsets']}")


async def check_lms(loop, reads=8, spacing_words=64):
    """dLev and h1, averaged over the LMS dither, within two codes of the model's cursors."""
    codes = await loop.read_codes()
    levels, taps = [], []
    for _ in range(reads):
        levels.append(signed(await loop.read(DLEV), 8))
        taps.append(signed(await loop.read(H1), 7))
        await loop.lane_words(spacing_words)
    level, tap = sum(levels) / reads, sum(taps) / reads
    h = loop.lane.cursor_table[codes["ctle"]]
    lsb = loop.lane.lsb["eth"]
    model_level, model_tap = h[1] / lsb, h[2] / lsb
    progress(f"LMS: dLev {level:.1f} (model {model_level:.1f}), h1 {tap:.1f} "
             f"(model {model_tap:.1f}), mean of {reads} reads")
    assert abs(level - model_level) <= 2, f"dLev {level:.1f}, model {model_level:.1f}"
    assert abs(tap - model_tap) <= 2, f"h1 {tap:.1f}, model {model_tap:.1f}"


def check_lms_step(loop):
    """dLev and h1 as the sequencer's LMS step leaves them, within two codes of the model's
    cursors at the code in use."""
    step = loop.lms_step
    assert step is not None, "the sequencer's LMS step never ended"
    h = loop.lane.cursor_table[step["ctle"]]
    model_level, model_tap = h[1] / loop.lane.lsb["eth"], h[2] / loop.lane.lsb["h1"]
    progress(f"LMS step ended (state {step['state']}) at CTLE {step['ctle']}: dLev "
             f"{step['dlev']} (model {model_level:.1f}), h1 {step['h1']} (model {model_tap:.1f})")
    assert abs(step["h1"] - model_tap) <= 2, f"LMS step: h1 {step['h1']}, model {model_tap:.1f}"
    assert abs(step["dlev"] - model_level) <= 2, (
        f"LMS step: dLev {step['dlev']}, model {model_level:.1f}")


def check_fold(sent, folded):
    """Every folded word is two consecutive words sent, older in word[63:0], none skipped."""
    mask = (1 << 64) - 1
    pairs = [(word & mask, word >> 64) for i, word in enumerate(folded)
             if i == 0 or word != folded[i - 1]]
    first = {}
    for i in range(len(sent) - 1):
        first.setdefault((sent[i], sent[i + 1]), i)
    start = next((k for k, pair in enumerate(pairs) if pair in first), None)
    assert start is not None, "no folded word is a pair of words sent"
    index = first[pairs[start]]
    checked = 0
    for pair in pairs[start:]:
        if index + 1 >= len(sent):
            break
        assert pair == (sent[index], sent[index + 1]), (
            f"folded word {checked} after the first match is not words {index}, {index + 1}")
        index += 2
        checked += 1
    assert checked > 100, f"only {checked} folded words checked"


async def locked_prbs(loop, words=PRBS_WORDS, fold=False):
    if fold:
        loop.sent_words, loop.folded = [], []
    errors, model_errors, locked = await loop.check_prbs(words)
    progress(f"PRBS over {words * 64} bits: checker {errors} errors, model {model_errors}, "
             f"lock {locked}")
    assert locked == 1, "PRBS checker not locked"
    assert model_errors == 0, f"{model_errors} decision errors in the lane model"
    assert errors == 0, f"checker counted {errors} errors"
    if fold:
        check_fold(loop.sent_words, loop.folded)
        loop.sent_words = loop.folded = None


def check_training(loop, status, codes, channel):
    """Done, no flag, trims within an LSB, and the CTLE code within one code of the model's
    h1 zero crossing (of its best code when h1 never crosses zero in the mode's range)."""
    assert status & DONE, f"training not done (status 0x{status:04x})"
    assert not status & (TIMED_OUT | CAL_FAIL), f"status 0x{status:04x}"
    assert status & LANE_CLOCK_OK, "lane_clock_ok low with the lane clock running"
    crossing = h1_crossing(loop.lane)
    if crossing is None:
        target = loop.lane.params["channels"][channel]["best_code"]
        progress(f"CTLE code {codes['ctle']}, no h1 crossing in the mode, model's best {target}")
    else:
        target = crossing
        progress(f"CTLE code {codes['ctle']}, model's h1 crossing at code {crossing:.2f}")
    assert abs(codes["ctle"] - target) <= 1, f"CTLE code {codes['ctle']}, target {target:.2f}"
    residuals = offset_residuals_lsb(loop.lane, codes["offsets"], codes["ctle"])
    assert all(abs(r) <= 1.0 for r in residuals), f"offset residuals {residuals} LSB"
    check_codes_on_pins(loop, codes)


async def calibration_end(loop, limit_us):
    """Wait for the first offset calibration (cal high, then low)."""
    seen = False
    for _ in range(int(limit_us)):
        await Timer(1, unit="us")
        seen = seen or loop.codes.get("cal") == 1
        if seen and loop.codes.get("cal") == 0:
            return True
    return False


async def override_codes(loop, channel, h1=None):
    """Drive the model's best code, its cursors as h1 and dLev, zero trims, from registers."""
    model = loop.lane.params
    best = model["channels"][channel]["best_code"]
    h = loop.lane.cursor_table[best]
    await loop.write(CTLE_CODE, best)
    h1_code = round(h[2] / model["lsb_mv"]["h1"]) if h1 is None else h1
    await loop.write(H1, h1_code & 0x7F)
    await loop.write(DLEV, round(h[1] / model["lsb_mv"]["eth"]) & 0xFF)
    await loop.write(ETH, 0)
    for address in OFS:
        await loop.write(address, 0)
    await loop.write(FORCE, 0)
    await loop.write(OVERRIDE, 0x3F)
    progress(f"codes by override: CTLE {best}, h1 {h1_code}")


# Reset
# First case of the file, so the design starts from power-up with every flop unknown
@cocotb.test(timeout_time=1, timeout_unit="ms")
async def reset_outputs_known(dut):
    """After reset, with every input known, no output bit is x or z."""
    loop = LaneLoop(dut)
    unknown = {}
    checkpoints = 0

    # power-up: every input known, reset held from time zero, both clocks running
    for name, value in (("rst_n", 0), ("bus_wr", 0), ("bus_rd", 0), ("bus_addr", 0),
                        ("bus_wdata", 0), ("d", 0), ("e", 0), ("lane_clock_on", 1)):
        getattr(dut, name).value = value
    for phase in ("in reset", "after release"):
        dut.rst_n.value = int(phase == "after release")
        await loop.host_cycles(16)
        checkpoints += 1
        for name in OUTPUTS:
            text = str(getattr(loop.rtl, name).value).lower()
            bits = {i for i, c in enumerate(reversed(text)) if c not in "01"}
            unknown.setdefault(name, set()).update(bits)
    count = sum(len(bits) for bits in unknown.values())
    Path("unknown_outputs.json").write_text(json.dumps(
        {"unknown_outputs": count, "checkpoints": checkpoints,
         "outputs": {name: sorted(bits) for name, bits in unknown.items() if bits}}))
    progress(f"unknown output bits after reset: {count}")
    assert count == 0, f"{count} output bits x or z: " + ", ".join(
        name for name, bits in unknown.items() if bits)


# Lane clock absent (R10)
@cocotb.test(timeout_time=1, timeout_unit="ms")
async def lane_clock_absent(dut):
    """With no ck250 the step's time-out fires, STATUS reports it and the registers work."""
    loop = LaneLoop(dut)
    await loop.start(lane_clock=False)
    await loop.write(TERM_TRIM, 0xA)
    assert await loop.read(TERM_TRIM) & 15 == 0xA, "TERM_TRIM does not read back"
    await loop.host_cycles(4)
    assert int(loop.rtl.term_trim.value) == 0xA, "term_trim pin does not follow TERM_TRIM"
    await loop.write(TIMEOUT, 4)
    await loop.configure(mode_long=True)
    await loop.write(CTRL, loop.ctrl | TRAIN)
    status = await loop.wait_status(TIMED_OUT, limit_us=200)
    progress(f"status 0x{status:04x} with the lane clock absent")
    assert status & TIMED_OUT, f"no time-out (status 0x{status:04x})"
    assert not status & LANE_CLOCK_OK, "lane_clock_ok set with no lane clock"
    await loop.write(LMS_CFG, 0x35)
    assert await loop.read(LMS_CFG) & 0xFF == 0x35, "LMS_CFG not writable after the time-out"
    await loop.write(TERM_TRIM, 0x5)
    assert await loop.read(TERM_TRIM) & 15 == 0x5, "TERM_TRIM not writable after the time-out"
    await loop.host_cycles(4)
    assert int(loop.rtl.term_trim.value) == 0x5, "term_trim pin does not follow TERM_TRIM"


# Training
@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def train_short_channel(dut):
    """Short channel: LMS on the cursors, within one code of h1's zero crossing, PRBS7 clean."""
    loop, status, codes = await trained(dut, "short")
    check_lms_step(loop)
    check_training(loop, status, codes, "short")
    await locked_prbs(loop, fold=True)
    await check_lms(loop)


@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def train_long_channel(dut):
    """Long channel: LMS on the cursors, within one code of h1's zero crossing, PRBS7 clean."""
    loop, status, codes = await trained(dut, "long")
    check_lms_step(loop)
    check_training(loop, status, codes, "long")
    await locked_prbs(loop)
    await check_lms(loop)


# Recalibration at the chosen code (T5)
@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def recalibration_clears_cal_fail(dut):
    """Offsets that follow the CTLE code, E- beyond its range at code 0 only: the first
    calibration flags it, the one at the chosen code clears the flag and trims every slicer."""
    model = params()
    lsb = model["lsb_mv"]["ofs"]

    # The CTLE's output offset falls from 9 mV at code 0 to none from code 8 up. E- sits
    # half an LSB off a trim code there, so its residual does not hang on the walk's rounding.
    ctle_offsets = [-9.0 * max(0.0, 1.0 - code / 8) for code in range(16)]
    offsets = LaneWords.random_offsets(model, seed=13, fraction=0.5)
    offsets[1] = 28.5 * lsb
    lane = LaneWords(model, "long", offsets_mv=offsets, noise_seed=13, pattern_seed=13,
                     ctle_offsets_mv=ctle_offsets)
    reach = [round(float(value) / lsb, 1) for value in lane.offsets_at(0)]
    progress(f"offsets at code 0 {reach} LSB, E- beyond the trims' {OFFSET_CODE_MAX}")
    assert abs(reach[1]) > OFFSET_CODE_MAX + 1, "E- within its range at code 0"

    loop = LaneLoop(dut, lane)
    await loop.start()
    await loop.configure(mode_long=True)
    status, elapsed = await loop.train(TRAIN_LIMIT_US)
    codes = await loop.read_codes()
    residuals = offset_residuals_lsb(lane, codes["offsets"], codes["ctle"])
    progress(f"status 0x{status:04x} after {elapsed:.0f} us, CTLE {codes['ctle']}, offsets "
             f"{codes['offsets']}, residuals {[round(float(r), 2) for r in residuals]} LSB")
    assert loop.status_seen & CAL_FAIL, "the calibration at code 0 raised no cal_fail"
    assert status & DONE, f"training not done (status 0x{status:04x})"
    assert not status & (TIMED_OUT | CAL_FAIL), f"status 0x{status:04x}"
    assert (status >> 9) & 31 == 0, f"cal_fail per slicer {(status >> 9) & 31:05b}"
    assert all(abs(r) <= 1.0 for r in residuals), f"residuals {residuals} LSB"
    check_codes_on_pins(loop, codes)


# Mode change during training
@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def mode_change_restarts_search(dut):
    """Long to short mode in the middle of the CTLE search: the search restarts at the short
    mode's first code and stays within its range."""
    long_codes, short_codes = MODE_CODES["long"], MODE_CODES["short"]
    lane = LaneWords(params(), "long")
    loop = LaneLoop(dut, lane)
    await loop.start()
    await loop.configure(mode_long=True)
    await loop.write(CTRL, loop.ctrl | TRAIN)

    # change the mode at the search's second long code; stop waiting if the search ends first
    switch_code = long_codes[1]
    searching = False
    for _ in range(TRAIN_LIMIT_US):
        await Timer(1, unit="us")
        state = (await loop.status()) & 15
        if state == CTLE_SEARCH and loop.codes.get("ctle") == switch_code:
            break
        if searching and state != CTLE_SEARCH:
            raise AssertionError(f"the search ended before code {switch_code} (state {state})")
        searching = searching or state == CTLE_SEARCH
    else:
        raise AssertionError(f"the search never reached code {switch_code}")
    loop.code_log = []
    await loop.configure(mode_long=False)
    progress(f"short mode at CTLE {switch_code}")
    status, elapsed = await loop.wait_trained(TRAIN_LIMIT_US)
    codes = await loop.read_codes()

    # codes on the pins after the trial in flight
    after = [entry["ctle"] for entry in loop.code_log]
    first_new = next((index for index, code in enumerate(after) if code != switch_code), None)
    later = [] if first_new is None else after[first_new:]
    progress(f"status 0x{status:04x} after {elapsed:.0f} us, CTLE codes after the change "
             f"{sorted(set(later))}, trained at {codes['ctle']}")
    assert later, "the CTLE code never left the trial in flight"
    assert later[0] == short_codes[0], f"search went on at code {later[0]}"
    assert set(later) <= set(short_codes), f"codes {sorted(set(later))} outside the short mode"
    assert status & DONE, f"training not done (status 0x{status:04x})"
    assert codes["ctle"] in short_codes, f"trained at CTLE {codes['ctle']}"


# Background LMS with h1 near zero (T3)
@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def tracking_holds_h1_sign(dut):
    """A post-cursor of -1.2 LSB at every code: once trained, the h1 sign pin never changes
    over a long stretch of background LMS."""
    model = copy.deepcopy(params())
    tap_mv = -1.2 * model["lsb_mv"]["h1"]
    for table in model["channels"]["long"]["cursors_mv"].values():
        table[2] = tap_mv
    lane = LaneWords(model, "long")
    loop = LaneLoop(dut, lane)
    await loop.start()
    await loop.configure(mode_long=True)
    progress(f"training with h1 {tap_mv:.2f} mV at every code")
    status, elapsed = await loop.train(TRAIN_LIMIT_US)
    assert status & DONE, f"training not done (status 0x{status:04x})"

    loop.code_log = []
    await loop.lane_words(TRACKING_WORDS)
    signs = [entry["h1_sign"] for entry in loop.code_log]
    changes = sum(1 for a, b in zip(signs, signs[1:]) if a != b)
    taps = sorted({entry["h1"] for entry in loop.code_log})
    progress(f"{len(signs)} words of tracking: h1 codes {taps}, {changes} sign-pin changes")
    assert changes == 0, f"h1's sign pin changed {changes} times in tracking"


# OFS override at the register's most negative code
@cocotb.test(timeout_time=1, timeout_unit="ms")
async def ofs_override_clips(dut):
    """OFS written -32 and +31 under override: the pins drive -31 and +31."""
    loop = LaneLoop(dut)
    await loop.start()
    await loop.write(CTRL, ENABLE)
    await loop.write(OVERRIDE, 1 << OVERRIDE_BITS["ofs"])
    for code in (-32, 31, -31):
        for address in OFS:
            await loop.write(address, code & 0x3F)
        await loop.host_cycles(4)
        pins = loop.pins()
        driven = offset_codes(pins["ofs_s"], pins["ofs_u"], pins["ofs_b"])
        progress(f"OFS written {code}: pins drive {driven}")
        assert driven == [max(code, -OFFSET_CODE_MAX)] * 5, f"OFS {code} drives {driven}"


@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def prbs31_locked(dut):
    """PRBS31 on the short channel at the model's codes, error-free."""
    model = params()
    lane = LaneWords(model, "short", "prbs31", noise_seed=3, pattern_seed=3)
    loop = LaneLoop(dut, lane)
    await loop.start()
    await override_codes(loop, "short")
    loop.ctrl = ENABLE | PRBS31 | PRBS_CHECK
    await loop.write(CTRL, loop.ctrl)
    await loop.lane_words(200)
    await locked_prbs(loop)


# Offset calibration (R4)
@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def calibration_out_of_range(dut):
    """E- beyond its trim range: cal_fail for E- alone, the others trimmed."""
    model = params()
    offsets = LaneWords.random_offsets(model, seed=11)
    offsets[1] = 1.4 * OFFSET_CODE_MAX * model["lsb_mv"]["ofs"]
    lane = LaneWords(model, "long", offsets_mv=offsets, noise_seed=11)
    loop = LaneLoop(dut, lane)
    await loop.start()
    await loop.configure(mode_long=True)
    await loop.write(CTRL, loop.ctrl | TRAIN)
    progress(f"offsets {[round(float(o), 1) for o in offsets]} mV, E- beyond range")
    ended = await calibration_end(loop, CAL_LIMIT_US)
    status = await loop.status()
    codes = await loop.read_codes()
    residuals = offset_residuals_lsb(lane, codes["offsets"])
    progress(f"status 0x{status:04x}, offsets {codes['offsets']}, residuals "
             f"{[round(float(r), 2) for r in residuals]} LSB")
    assert ended, "offset calibration did not end"
    assert status & CAL_FAIL, f"no cal_fail (status 0x{status:04x})"
    assert (status >> 9) & 31 == 0b00010, f"cal_fail per slicer {(status >> 9) & 31:05b}"
    assert codes["offsets"][1] == -OFFSET_CODE_MAX, f"E- code {codes['offsets'][1]}, not at the rail"
    for index in (0, 2, 3, 4):
        assert abs(residuals[index]) <= 1.0, f"slicer {index} residual {residuals[index]:.2f} LSB"


@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def calibration_random_offsets(dut):
    """Seeded random offsets on all five slicers, trimmed through d and e alone."""
    model = params()
    offsets = LaneWords.random_offsets(model, seed=7)
    lane = LaneWords(model, "long", offsets_mv=offsets, noise_seed=7)
    loop = LaneLoop(dut, lane)
    await loop.start()
    await loop.configure(mode_long=True)
    await loop.write(CTRL, loop.ctrl | TRAIN)
    progress(f"offsets {[round(float(o), 1) for o in offsets]} mV")
    ended = await calibration_end(loop, CAL_LIMIT_US)
    status = await loop.status()
    codes = await loop.read_codes()
    residuals = offset_residuals_lsb(lane, codes["offsets"])
    progress(f"status 0x{status:04x}, offsets {codes['offsets']}, residuals "
             f"{[round(float(r), 2) for r in residuals]} LSB")
    assert ended, "offset calibration did not end"
    assert not status & CAL_FAIL, f"cal_fail set (status 0x{status:04x})"
    assert loop.codes["offsets"] == codes["offsets"], "offset pins differ from the registers"
    assert all(abs(r) <= 1.0 for r in residuals), f"residuals {residuals} LSB"


@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def calibration_hysteresis(dut):
    """Slicers with 16 mV of memory: every trim lands within an LSB of its band's middle."""
    model = params()
    offsets = LaneWords.random_offsets(model, seed=5, fraction=0.6)
    lane = LaneWords(model, "long", offsets_mv=offsets, noise_seed=5, hysteresis_mv=16.0)
    loop = LaneLoop(dut, lane)
    await loop.start()
    await loop.configure(mode_long=True)
    await loop.write(CTRL, loop.ctrl | TRAIN)
    progress(f"offsets {[round(float(o), 1) for o in offsets]} mV, 16 mV hysteresis")
    ended = await calibration_end(loop, CAL_LIMIT_US)
    status = await loop.status()
    codes = await loop.read_codes()
    residuals = offset_residuals_lsb(lane, codes["offsets"])
    progress(f"status 0x{status:04x}, offsets {codes['offsets']}, residuals "
             f"{[round(float(r), 2) for r in residuals]} LSB")
    assert ended, "offset calibration did not end"
    assert not status & CAL_FAIL, f"cal_fail set (status 0x{status:04x})"
    assert all(abs(r) <= 1.0 for r in residuals), f"residuals {residuals} LSB"


# Threshold saturation (R7)
@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def threshold_saturates(dut):
    """dLev + h1 beyond the error DAC: held at the rail with STATUS.saturated, no wrap."""
    model = copy.deepcopy(params())
    tables = model["channels"]["long"]["cursors_mv"].values()

    # scale every cursor so that each code's h0 alone is 1.5 times the error DAC's range
    eth_full_mv = 127 * model["lsb_mv"]["eth"]
    scale = max(2.0, 1.5 * eth_full_mv / min(table[1] for table in tables))
    for table in tables:
        table[:] = [scale * value for value in table]
    lane = LaneWords(model, "long")
    loop = LaneLoop(dut, lane)
    loop.code_log = []
    await loop.start()
    await loop.configure(mode_long=True)
    progress(f"training with every cursor scaled by {scale:.2f}")
    await loop.write(CTRL, loop.ctrl | TRAIN)
    status = await loop.wait_status(SATURATED | DONE, limit_us=TRAIN_LIMIT_US, poll_us=5)
    await loop.lane_words(2000)
    status |= await loop.status()
    eth = [codes["eth"] for codes in loop.code_log]
    progress(f"status 0x{status:04x}, error threshold codes {min(eth)}..{max(eth)}")
    assert status & SATURATED, f"STATUS.saturated not set (status 0x{status:04x})"
    assert max(eth) == 127, f"error threshold peaked at {max(eth)}, not the rail"

    # a wrap shows as a negative threshold after the rail, at the same CTLE code
    at_rail = False
    previous_ctle = None
    for word, codes in enumerate(loop.code_log):
        if codes["ctle"] != previous_ctle:
            at_rail, previous_ctle = False, codes["ctle"]
        at_rail = at_rail or codes["eth"] == 127
        assert not (at_rail and codes["eth"] < 0), (
            f"error threshold {codes['eth']} after the rail at word {word}, CTLE {codes['ctle']}")


# H1 across its worst carry (R8)
@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def h1_carry_step(dut):
    """H1 stepped 7 to 8 and back while PRBS7 flows: no error, no other code on the pins."""
    model = copy.deepcopy(params())
    best = model["channels"]["long"]["best_code"]
    table = model["channels"]["long"]["cursors_mv"][str(best)]
    table[2] = 7.5 * model["lsb_mv"]["h1"]
    lane = LaneWords(model, "long")
    loop = LaneLoop(dut, lane)
    await loop.start()
    await override_codes(loop, "long", h1=7)
    loop.ctrl = ENABLE | MODE_LONG | PRBS_CHECK
    await loop.write(CTRL, loop.ctrl)
    await loop.lane_words(400)
    errors, model_errors, locked = await loop.check_prbs(200)
    assert locked == 1, "PRBS checker not locked before the steps"

    loop.code_log = []
    await loop.write(CTRL, loop.ctrl | ERR_CLEAR)
    loop.model_errors = 0
    loop.count_errors = True
    for step in range(40):
        await loop.write(H1, 8 if step % 2 == 0 else 7)
        await loop.lane_words(37)
    loop.count_errors = False
    errors = await loop.error_count()
    seen = sorted({codes["h1"] for codes in loop.code_log})
    progress(f"h1 codes on the pins {seen}, checker {errors} errors, model {loop.model_errors}")
    assert seen == [7, 8], f"h1 pins took codes {seen}"
    assert loop.model_errors == 0, f"{loop.model_errors} decision errors across the steps"
    assert errors == 0, f"checker counted {errors} errors across the steps"
    assert int(loop.rtl.prbs_lock.value) == 1, "lock lost across the steps"
