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
# dLev override or None, h1 override or None
SEGMENTS = [
    (40, ZERO, 4, 3, 40, 12, 3.0, None, None),
    (3000, ADAPT, 4, 3, 40, 12, 3.0, None, None),
    (2000, ADAPT, 3, 3, 40, -20, 6.0, None, None),
    (6000, ADAPT, 3, 3, 220, 15, 2.0, None, None),
    (8000, ADAPT, 3, 3, -220, -10, 2.0, None, None),
    (6000, ADAPT, 4, 3, 60, 110, 2.0, None, None),
    (8000, ADAPT, 4, 3, 60, -110, 2.0, None, None),
    (600, ADAPT, 4, 3, 60, 20, 4.0, 0x32, None),
    (1200, ADAPT, 4, 3, 60, 20, 4.0, None, None),
    (300, HOLD, 4, 3, 60, 20, 4.0, None, None),
    (1500, MEASURE, 3, 3, 60, 20, 12.0, None, None),
    (200, ADAPT, 3, 3, 60, 20, 4.0, 0x80, 0x40),
    (200, ADAPT, 0, 0, 60, 20, 4.0, None, None),
    (20, ZERO, 3, 3, 60, 20, 4.0, None, None),
    (3000, ADAPT, 5, 4, 30, 8, 8.0, None, None),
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


# Fields by the stage that writes them: dLev, h1 and the flags of stage 3 are ready one
# word after the word's count, the threshold of stage 5 two words after.
FAST = ("dlev", "h1", "settled", "update", "code_saturated", "floor_a", "floor_b")
SLOW = ("threshold", "threshold_saturated")


def read_state(dut, names):
    values = {
        "dlev": lambda: dut.dlev.value.to_signed(),
        "h1": lambda: dut.h1.value.to_signed(),
        "threshold": lambda: dut.threshold.value.to_signed(),
        "settled": lambda: int(dut.settled.value),
        "update": lambda: int(dut.update.value),
        "code_saturated": lambda: int(dut.code_saturated.value),
        "threshold_saturated": lambda: int(dut.threshold_saturated.value),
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

    # Words every second cycle as the fold gives them; each field is compared on the edge
    # where its stage has finished the word, while later words are already in the pipeline.
    updates = 0
    words = 0
    snapshots = []
    rails = {"dlev": set(), "h1": set()}
    limits = {"dlev": 127, "h1": 63}

    def compare(expected, names):
        nonlocal updates
        rtl = read_state(dut, names)
        wanted = {name: expected[name] for name in names}
        assert rtl == wanted, f"word {words} (segment {number}): RTL {rtl}, model {wanted}"
        if "update" in names:
            updates += rtl["update"]
        for name, limit in limits.items():
            if name in rtl and abs(rtl[name]) == limit:
                rails[name].add(rtl[name])

    def compare_finished():
        if len(snapshots) >= 1:
            compare(snapshots[-1], FAST)
        if len(snapshots) >= 2:
            compare(snapshots[-2], SLOW)

    async def flush():
        await RisingEdge(dut.clock)
        await FallingEdge(dut.clock)
        compare_finished()
        await RisingEdge(dut.clock)
        await RisingEdge(dut.clock)
        await FallingEdge(dut.clock)
        if snapshots:
            compare(snapshots[-1], SLOW)
        snapshots.clear()

    for number, segment in enumerate(SEGMENTS):
        count, mode, decimation, stretch, h0, h1, noise, dlev_force, h1_force = segment
        dut._log.info(f"segment {number}: {count} words, mode {mode}, D {decimation}, "
                      f"S {stretch}, h0 {h0}, h1 {h1}")
        inputs = {
            "mode": mode,
            "decimation_log2": decimation,
            "stretch_log2": stretch,
            "dlev_override": dlev_force is not None,
            "dlev_value": dlev_force or 0,
            "h1_override": h1_force is not None,
            "h1_value": h1_force or 0,
        }

        for _ in range(count):
            word = rng.getrandbits(128)
            error = error_bits(rng, word, model.threshold, h0, h1, noise)
            for name, value in inputs.items():
                getattr(dut, name).value = int(value)
            dut.word.value = word
            dut.error.value = error
            dut.word_valid.value = 1
            model.step(word, error, **inputs)
            await RisingEdge(dut.clock)
            await FallingEdge(dut.clock)
            compare_finished()
            dut.word_valid.value = 0
            await RisingEdge(dut.clock)
            await FallingEdge(dut.clock)
            words += 1
            snapshots.append(model_state(model))
            del snapshots[:-2]
        await flush()
        dut._log.info(f"  equal after {words} words, {updates} updates: "
                      f"{read_state(dut, FAST + SLOW)}")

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
