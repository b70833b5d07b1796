"""Bit comparison known answers"""
import sys

import numpy as np

from known import case, finish, raises
import lane_plan  # noqa: F401
from model import measure
import sources


def words(stream):
    """Bit 8j+k to word j, column k (S0..S7)."""
    return [list(stream[8 * j:8 * j + 8]) for j in range(len(stream) // 8)]


def main():
    sent = sources.prbs7(200)

    # one period exactly, one latency possible
    period = np.array(sent[:127] + sent[127:128])
    errors, compared, latency = measure.compare(sent[:128], words(period))
    case("correct stream", (errors, compared, latency) == (0, 128, 0), f"{errors} errors")

    # received from bit 37 on: the latency is found, nothing else
    rx = np.array(sent[37:37 + 136])
    errors, compared, latency = measure.compare(sent, words(rx))
    case("correct stream, late start", errors == 0 and latency == -37 and compared == 136,
         f"{errors} errors at latency {latency}")

    # stuck-at: errors are the zeros (ones) of the aligned bits
    a = np.array(sent[:128])
    errors, _, _ = measure.compare(sent[:128], words(np.ones(128, int)))
    case("stuck at 1", errors == int(np.sum(a == 0)), f"{errors} errors, {int(np.sum(a == 0))} expected")
    errors, _, _ = measure.compare(sent[:128], words(np.zeros(128, int)))
    case("stuck at 0", errors == int(np.sum(a == 1)), f"{errors} errors, {int(np.sum(a == 1))} expected")

    # inverted: every bit wrong at the one latency
    errors, _, _ = measure.compare(sent[:128], words(1 - a))
    case("inverted stream", errors == 128, f"{errors} errors")
    # with the latency searched, a complemented m-sequence agrees on no shift
    errors, _, _ = measure.compare(sent, words(1 - np.array(sent[37:37 + 136])))
    case("inverted stream, latency searched", errors >= 60, f"{errors} errors")

    # S0 and S1 swapped: wrong wherever bits 8j and 8j+1 differ
    w = words(a)
    swapped = [[x[1], x[0]] + x[2:] for x in w]
    expect = 2 * sum(int(x[0] != x[1]) for x in w)
    errors, _, _ = measure.compare(sent[:128], swapped)
    case("S0 and S1 swapped", errors == expect, f"{errors} errors, {expect} expected")
    # S0..S7 reversed
    reverse = [x[::-1] for x in w]
    expect = sum(int(x[k] != x[7 - k]) for x in w for k in range(8))
    errors, _, _ = measure.compare(sent[:128], reverse)
    case("S0..S7 reversed", errors == expect, f"{errors} errors, {expect} expected")

    # shorter than a period
    case("120 bits refused", raises(lambda: measure.compare(sent, words(a[:120])),
                                    measure.MeasureError))
    return finish()


if __name__ == "__main__":
    sys.exit(main())
