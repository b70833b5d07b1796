"""PRBS checker: lock, error count across its halves, saturation and clear"""
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

ROOT = Path(__file__).resolve().parents[2]
SEED = int(os.environ.get("PRBS_SEED", "20261221"))


def prbs7_words(count, state=0x5A):
    """PRBS7 (x^7 + x^6 + 1) as 128-bit words, bit 0 first."""
    bits = [(state >> n) & 1 for n in range(7)]
    words = []
    for _ in range(count):
        word = 0
        for n in range(128):
            bit = bits[-7] ^ bits[-6]
            bits.append(bit)
            word |= bit << n
        del bits[:-7]
        words.append(word)
    return words


class Checker:
    """Drives one word every second cycle, as the fold does."""

    def __init__(self, dut):
        self.dut = dut
        self.words = iter(prbs7_words(4000))

    async def word(self, errors=0, rng=None, clear=False):
        dut = self.dut
        word = next(self.words)
        if errors:
            for n in rng.sample(range(128), errors):
                word ^= 1 << n
        dut.word.value = word
        dut.word_valid.value = 1
        dut.count_clear.value = int(clear)
        await RisingEdge(dut.clock)
        await FallingEdge(dut.clock)
        dut.word_valid.value = 0
        dut.count_clear.value = 0
        await RisingEdge(dut.clock)
        await FallingEdge(dut.clock)

    def count(self):
        return int(self.dut.error_count.value)


@cocotb.test()
async def prbs_count(dut):
    """Known error counts, a carry into the high half, saturation and clear."""
    rng = random.Random(SEED)
    cocotb.start_soon(Clock(dut.clock, 4, unit="ns").start())
    dut.reset_n.value = 0
    dut.word_valid.value = 0
    dut.word.value = 0
    dut.check.value = 1
    dut.select_31.value = 0
    dut.count_clear.value = 0
    for _ in range(3):
        await FallingEdge(dut.clock)
    dut.reset_n.value = 1
    checker = Checker(dut)

    # Lock on clean words
    for number in range(12):
        await checker.word()
    assert int(dut.lock.value) == 1, "no lock after 12 clean PRBS7 words"
    dut._log.info("locked")

    # Known errors, all counted once the pipeline has drained
    injected = 0
    for _ in range(50):
        errors = rng.randint(0, 32)
        injected += errors
        await checker.word(errors, rng)
    for _ in range(6):
        await checker.word()
    assert checker.count() == injected, f"count {checker.count()}, injected {injected}"
    dut._log.info(f"counted {injected} errors")

    # Carry into the high half: the count never reads low while the carry is on its way
    dut.count_low.value = 0xFFF0
    shown = checker.count()
    for _ in range(3):
        await checker.word(30, rng)
        assert checker.count() >= shown, f"count fell from {shown:#x} to {checker.count():#x}"
        shown = checker.count()
    for _ in range(6):
        await checker.word()
        assert checker.count() >= shown, f"count fell from {shown:#x} to {checker.count():#x}"
        shown = checker.count()
    assert checker.count() == 0xFFF0 + 90, f"count {checker.count():#x} after the carry"
    dut._log.info(f"carry: {checker.count():#x}")

    # Saturation at 2^32 - 1
    dut.count_high.value = 0xFFFF
    dut.count_low.value = 0xFFC0
    for _ in range(4):
        await checker.word(30, rng)
    for _ in range(6):
        await checker.word()
    assert checker.count() == 0xFFFF_FFFF, f"count {checker.count():#x}, not saturated"
    await checker.word(30, rng)
    for _ in range(6):
        await checker.word()
    assert checker.count() == 0xFFFF_FFFF, f"count {checker.count():#x} left saturation"
    dut._log.info("saturated")

    # Clear
    await checker.word(clear=True)
    for _ in range(3):
        await checker.word()
    assert checker.count() == 0, f"count {checker.count():#x} after the clear"
    await checker.word(7, rng)
    for _ in range(6):
        await checker.word()
    assert checker.count() == 7, f"count {checker.count()} after the clear and 7 errors"
    dut._log.info("cleared")

    # A word with more than 32 errors has lost the sequence
    await checker.word(40, rng)
    for _ in range(4):
        await checker.word()
    assert int(dut.lock.value) == 0, "still locked after a word with 40 errors"
    dut._log.info("PASS: counts, carry, saturation, clear and loss of lock")


def test_prbs_count():
    """Runs the checker's cases on Icarus."""
    from cocotb_tools.runner import get_results, get_runner

    runner = get_runner("icarus")
    build = ROOT / "build" / "logic" / "prbs_count"
    runner.build(sources=[ROOT / "rtl" / "rx_prbs_checker.sv", ROOT / "rtl" / "rx_count_ones.sv"],
                 hdl_toplevel="rx_prbs_checker",
                 build_dir=build, build_args=["-g2012"], always=True)
    results = runner.test(hdl_toplevel="rx_prbs_checker", test_module="test_prbs_count",
                          test_dir=Path(__file__).parent, build_dir=build)
    total, failed = get_results(results)
    assert total == 1 and failed == 0, f"{failed} of {total} checker cases failed"


if __name__ == "__main__":
    sys.exit(test_prbs_count())
