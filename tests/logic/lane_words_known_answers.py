"""Lane model known answers"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.lane_words import (PRBS_TAPS, LaneWords, Prbs, idac_code, idac_pins,  # noqa: E402
                              load_params, offset_codes, pack)

ZERO_TRIMS = (0b11111, 0, 0)


def params(cursors, sigma=0.0):
    """One channel whose every code has the same cursors."""
    table = {str(code): list(cursors) for code in range(16)}
    return {"corner": "typical", "lsb_mv": {"ofs": 2.0, "h1": 3.0, "eth": 3.0},
            "sigma_noise_mv": sigma, "slicer_sens_mv": 0.0,
            "channels": {"long": {"best_code": 8, "cursors_mv": table}}}


def pins(h1=0, eth=0, trims=(0, 0, 0, 0, 0), force=0, cal=0, ctle=8):
    ofs_s = ofs_u = ofs_b = 0
    for i, code in enumerate(trims):
        s, u, b = idac_pins(code, 3)
        ofs_s |= s << i
        ofs_u |= u << 3 * i
        ofs_b |= b << 3 * i
    return (ctle, cal, force, ofs_s, ofs_u, ofs_b) + idac_pins(h1, 7) + idac_pins(eth, 15)


def bits_of(value, count):
    return [(value >> i) & 1 for i in range(count)]


# idac encoding
def test_idac():
    assert idac_code(1, 0, 0) == 0
    assert idac_code(1, 0b1, 7) == 15
    assert idac_code(0, 0b111, 7) == -31
    assert idac_code(1, 0b1111111, 7) == 63
    for code in range(-127, 128):
        assert idac_code(*idac_pins(code, 15)) == code
    for hole in (0b10, 0b101, 0b110):
        try:
            idac_code(1, hole, 0)
        except ValueError:
            continue
        raise AssertionError(f"thermometer {hole:b} accepted")
    assert offset_codes(0b00010, 0b000000000001000, 0b000000000011000) == [0, 11, 0, 0, 0]


# PRBS recurrences and period
def test_prbs():
    for order, (p, q) in PRBS_TAPS.items():
        source = Prbs(order, 5)
        bits = np.concatenate([source.take(n) for n in (3, 64, 300, 20000)])
        assert all(bits[n] == bits[n - p] ^ bits[n - q] for n in range(p, bits.size))
    period = Prbs(7, 2).take(254)
    assert (period[:127] == period[127:]).all() and period[:127].sum() == 64


# Decisions of a clean channel
def test_clean_decisions():
    lane = LaneWords(params([0, 100, 0, 0, 0, 0, 0, 0, 0, 0]), "long", "prbs31")
    for _ in range(20):
        d, e = lane.word(*pins(eth=20))
        assert bits_of(d, 64) == list(lane.sent)
        assert lane.errors() == 0
        # error slicer at +60 mV on the UI of d[8j+6]
        assert bits_of(e, 8) == list(lane.sent[6::8])


# Main cursor sign and order of arrival
def test_pattern_order():
    pattern = np.random.default_rng(4).integers(0, 2, 64)
    lane = LaneWords(params([0, 50, 0, 0, 0, 0, 0, 0, 0, 0]), "long", pattern)
    first, _ = lane.word(*pins())
    second, _ = lane.word(*pins())
    # nine bits are held back for the cursors' span, one of them the next word's first
    assert bits_of(first, 64) == list(np.roll(pattern, -8))
    assert bits_of(second, 64) == list(np.roll(pattern, -8))
    assert first == pack(np.roll(pattern, -8))


# DFE: h1 needs the loop-unrolled slicers
def test_dfe_h1():
    cursors = [0, 100, 80, 0, 0, 0, 0, 0, 0, 0]
    counts = {}
    for h1 in (27, -27):
        lane = LaneWords(params(cursors), "long", "prbs31")
        counts[h1] = 0
        for _ in range(50):
            lane.word(*pins(h1=h1))
            counts[h1] += lane.errors()
    errors_right, errors_wrong = counts[27], counts[-27]
    assert errors_right == 0, f"{errors_right} errors with h1 = +80 mV"
    assert errors_wrong > 100, f"only {errors_wrong} errors with h1 of the wrong sign"


# Calibration: cal zeroes the signal, offsets and trims remain
def test_cal_offsets():
    offsets = [10.0, -10.0, 4.0, -4.0, 30.0]
    lane = LaneWords(params([0, 100, 0, 0, 0, 0, 0, 0, 0, 0]), "long", "prbs31",
                     offsets_mv=offsets)
    # E+ forced on E, O- forced on O: E+ at +10 mV says 0, O- at -4 mV says 1
    d, e = lane.word(*pins(cal=1, force=0b1001))
    assert d == int("10" * 32, 2) and e == 0
    # trims that overshoot flip the decisions (trim LSB 2 mV)
    d, e = lane.word(*pins(cal=1, force=0b1001, trims=(-6, 0, 0, 3, -16)))
    assert d == int("01" * 32, 2) and e == 0xFF


# Offsets that follow the CTLE code
def test_ctle_offsets():
    ctle_offsets = np.zeros(16)
    ctle_offsets[3] = 6.0
    lane = LaneWords(params([0, 100, 0, 0, 0, 0, 0, 0, 0, 0]), "long", "prbs31",
                     offsets_mv=[10.0, 0, 0, 0, 0], ctle_offsets_mv=ctle_offsets)
    assert list(lane.offsets_at(3)) == [4.0, -6.0, -6.0, -6.0, -6.0]
    # E+ forced on E, O- on O: at code 3 a trim of -3 (-6 mV) takes E+ from +4 to -2 mV
    even_ones = int("01" * 32, 2)
    d, _ = lane.word(*pins(cal=1, force=0b1001, trims=(-3, 0, 0, 0, 0), ctle=3))
    assert d & even_ones == even_ones
    d, _ = lane.word(*pins(cal=1, force=0b1001, trims=(-3, 0, 0, 0, 0), ctle=0))
    assert d & even_ones == 0
    try:
        LaneWords(params([0, 100, 0, 0, 0, 0, 0, 0, 0, 0]), "long", ctle_offsets_mv=[1.0] * 8)
    except ValueError:
        pass
    else:
        raise AssertionError("eight CTLE offsets accepted")


# Garbled parameters
def test_garbled_params():
    short_row = params([0, 100, 0, 0, 0, 0, 0, 0, 0])
    try:
        LaneWords(short_row, "long")
    except ValueError:
        pass
    else:
        raise AssertionError("nine cursors accepted")
    path = Path("/dev/null")
    try:
        load_params(path)
    except (KeyError, ValueError):
        pass
    else:
        raise AssertionError("an empty parameter file accepted")


def main():
    cases = [value for name, value in globals().items() if name.startswith("test_")]
    failed = 0
    for case in cases:
        try:
            case()
            print(f"pass  {case.__name__}", file=sys.stderr)
        except Exception as error:
            failed += 1
            print(f"FAIL  {case.__name__}: {error!r}", file=sys.stderr)
    print(f"known answers: {len(cases)} cases, {failed} failed", file=sys.stderr)
    return failed


if __name__ == "__main__":
    sys.exit(1 if main() else 0)
