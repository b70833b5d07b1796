"""SS-LMS: rtl/rx_lms.sv against model/lms.py"""
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.lms import ADAPT, HOLD, MEASURE, ZERO, Lms  # noqa: E402

SEED = int(os.environ.get("LMS_SEED", "20261220"))

# Segments of the stimulus
# words, mode, decimation_log2, stretch_log2, cursor h0, post-cursor h1, noise (LSB),
# dLev override or None, h1 override or None, tracking
SEGMENTS = [
    (40, ZERO, 4, 3, 40, 12, 3.0, None, None, False),
    (3000, ADAPT, 4, 3, 40, 12, 3.0, None, None, False),
    (2000, ADAPT, 3, 3, 40, -20, 6.0, None, None, False),
    (6000, ADAPT, 3, 3, 220, 15, 2.0, None, None, False),
    (8000, ADAPT, 3, 3, -220, -10, 2.0, None, None, False),
    (6000, ADAPT, 4, 3, 60, 110, 2.0, None, None, False),
    (8000, ADAPT, 4, 3, 60, -110, 2.0, None, None, False),
    (600, ADAPT, 4, 3, 60, 20, 4.0, 0x32, None, False),
    (1200, ADAPT, 4, 3, 60, 20, 4.0, None, None, False),
    (300, HOLD, 4, 3, 60, 20, 4.0, None, None, False),
    (1500, MEASURE, 3, 3, 60, 20, 12.0, None, None, False),
    (200, ADAPT, 3, 3, 60, 20, 4.0, 0x80, 0x40, False),
    (200, ADAPT, 0, 0, 60, 20, 4.0, None, None, False),
    (20, ZERO, 3, 3, 60, 20, 4.0, None, None, False),
    (3000, ADAPT, 5, 4, 30, 8, 8.0, None, None, False),
    # h1 near zero: training crosses zero, tracking holds the sign of its start
    (20, ZERO, 3, 3, 40, -1.2, 2.0, None, None, False),
    (3000, ADAPT, 3, 3, 40, -1.2, 2.0, None, None, False),
    (3000, ADAPT, 3, 3, 40, -1.2, 2.0, None, None, True),
    (3000, ADAPT, 3, 3, 40, 1.5, 2.0, None, None, True),
    (20, ZERO, 3, 3, 40, -6, 2.0, None, None, False),
    (2000, ADAPT, 3, 3, 40, -6, 2.0, None, None, False),
    (3000, ADAPT, 3, 3, 40, 3, 2.0, None, None, True),
    (300, HOLD, 3, 3, 40, 3, 2.0, None, None, True),
    (20, ZERO, 3, 3, 40, 6, 2.0, None, None, False),
    (2000, ADAPT, 3, 3, 40, 6, 2.0, None, None, False),
    (3000, ADAPT, 3, 3, 40, -3, 2.0, None, None, True),
    (300, ADAPT, 3, 3, 40, -3, 2.0, None, 0x7D, True),
    (1000, ADAPT, 3, 3, 40, 2, 2.0, None, None, True),
]


def error_bits(rng, word, threshold, h0, h1, noise):
    """The error slicer on the 16 samples d[8j+6] of a word, against the threshold in use."""
    bits = 0
    for j in range(16):
        level = h0 * (2 * ((word >> (8 * j + 6)) & 1) - 1)
        level += h1 * (2 * ((word >> (8 * j + 5)) & 1) - 1)
        if level + rng.gauss(0.0, noise) > threshold:
            bits |= 1 << j
    return bits


# Fields of stage 3, ready when the word two after it is counted
FIELDS = ("dlev", "h1", "h1_negative", "threshold", "settled", "update", "code_saturated",
          "threshold_saturated", "stopped", "floor_a", "floor_b")


def read_state(dut, names):
    values = {
        "dlev": lambda: dut.dlev.value.to_signed(),
        "h1": lambda: dut.h1.value.to_signed(),
        "threshold": lambda: dut.threshold.value.to_signed(),
        "settled": lambda: int(dut.settled.value),
        "update": lambda: int(dut.update.value),
        "code_saturated": lambda: int(dut.code_saturated.value),
        "threshold_saturated": lambda: int(dut.threshold_saturated.value),
        "h1_negative": lambda: int(dut.h1_negative.value),
        "stopped": lambda: int(dut.stopped.value),
        "floor_a": lambda: dut.floor_a.value.to_signed(),
        "floor_b": lambda: dut.floor_b.value.to_signed(),
    }
    return {name: values[name]() for name in names}


def model_state(model):
    return {
        "dlev": model.dlev,
        "h1": model.h1,
        "threshold": model.threshold,
        "settled": int(model.settled),
        "update": int(model.update),
        "code_saturated": int(model.code_saturated),
        "threshold_saturated": int(model.threshold_saturated),
        "h1_negative": int(model.h1_negative),
        "stopped": int(model.stopped),
        "floor_a": model.floor_a,
        "floor_b": model.floor_b,
    }


@cocotb.test()
async def lms_bit_equal(dut):
    """One seeded stream through the RTL and the model, compared after every word."""
    rng = random.Random(SEED)
    model = Lms()
    cocotb.start_soon(Clock(dut.clock, 4, unit="ns").start())

    # Reset
    dut.reset_n.value = 0
    dut.word_valid.value = 0
    dut.word.value = 0
    dut.error.value = 0
    dut.mode.value = HOLD
    dut.track.value = 0
    dut.decimation_log2.value = 0
    dut.stretch_log2.value = 0
    dut.dlev_override.value = 0
    dut.dlev_value.value = 0
    dut.h1_override.value = 0
    dut.h1_value.value = 0
    for _ in range(3):
        await FallingEdge(dut.clock)
    dut.reset_n.value = 1
    await FallingEdge(dut.clock)

    # Words every second cycle as the fold gives them
    # Every stage advances with word_valid, so after word k is counted stage 3 holds word
    # k - 2; it is compared then, while the later words are in the pipeline.
    updates = 0
    words = 0
    snapshots = []
    rails = {"dlev": set(), "h1": set()}
    limits = {"dlev": 127, "h1": 63}
    held = {"stopped": 0, "negative_zero": 0, "sign_changes": 0}
    tracked_sign = None

    def compare(expected):
        nonlocal updates, tracked_sign
        rtl = read_state(dut, FIELDS)
        assert rtl == expected, f"word {words} (segment {number}): RTL {rtl}, model {expected}"
        updates += rtl["update"]
        for name, limit in limits.items():
            if abs(rtl[name]) == limit:
                rails[name].add(rtl[name])
        held["stopped"] += rtl["stopped"]
        held["negative_zero"] += int(rtl["h1"] == 0 and rtl["h1_negative"])

    for number, segment in enumerate(SEGMENTS):
        count, mode, decimation, stretch, h0, h1, noise, dlev_force, h1_force, track = segment
        dut._log.info(f"segment {number}: {count} words, mode {mode}, D {decimation}, "
                      f"S {stretch}, h0 {h0}, h1 {h1}, tracking {track}")
        inputs = {
            "mode": mode,
            "decimation_log2": decimation,
            "stretch_log2": stretch,
            "dlev_override": dlev_force is not None,
            "dlev_value": dlev_force or 0,
            "h1_override": h1_force is not None,
            "h1_value": h1_force or 0,
            "track": track,
        }

        for _ in range(count):
            word = rng.getrandbits(128)
            error = error_bits(rng, word, model.threshold, h0, h1, noise)
            for name, value in inputs.items():
                getattr(dut, name).value = int(value)
            dut.word.value = word
            dut.error.value = error
            dut.word_valid.value = 1
            sign_before = model.h1_negative
            model.step(word, error, **inputs)
            if track and not h1_force and model.h1_negative != sign_before:
                held["sign_changes"] += 1
            await RisingEdge(dut.clock)
            await FallingEdge(dut.clock)
            if len(snapshots) >= 2:
                compare(snapshots[-2])
            dut.word_valid.value = 0
            await RisingEdge(dut.clock)
            await FallingEdge(dut.clock)
            words += 1
            snapshots.append(model_state(model))
            del snapshots[:-2]
        dut._log.info(f"  equal after {words} words, {updates} updates: "
                      f"{read_state(dut, FIELDS)}")

    # h1 held in tracking: stopped at zero, with either sign
    dut._log.info(f"tracking: {held}")
    assert held["sign_changes"] == 0, f"h1's sign changed in tracking: {held}"
    assert held["stopped"] > 0 and held["negative_zero"] > 0, f"tracking not exercised: {held}"

    # Both rails reached
    dut._log.info(f"rails reached: {rails}")
    assert {127, -127} <= rails["dlev"], f"dLev rails reached: {rails['dlev']}"
    assert {63, -63} <= rails["h1"], f"h1 rails reached: {rails['h1']}"
    dut._log.info(f"PASS: {words} words, {updates} updates, bit-equal")


def test_lms_equal():
    """Runs the comparison on Icarus."""
    from cocotb_tools.runner import get_results, get_runner

    runner = get_runner("icarus")
    build = ROOT / "build" / "logic" / "lms_equal"
    runner.build(sources=[ROOT / "rtl" / "rx_lms.sv", ROOT / "rtl" / "rx_count_ones.sv"],
                 hdl_toplevel="rx_lms",
                 build_dir=build, build_args=["-g2012"], always=True)
    results = runner.test(hdl_toplevel="rx_lms", test_module="test_lms_equal",
                          test_dir=Path(__file__).parent, build_dir=build)
    total, failed = get_results(results)
    assert total == 1 and failed == 0, f"{failed} of {total} LMS comparisons failed"


if __name__ == "__main__":
    test_lms_equal()
