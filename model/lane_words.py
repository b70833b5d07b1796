"""Lane words as the logic sees them"""
import json

import numpy as np

SLICERS = ("E+", "E-", "O+", "O-", "error")
OFFSET_CODE_MAX = 31
WORD_BITS = 64
PRBS_TAPS = {7: (7, 6), 31: (31, 28)}
EVEN = np.arange(WORD_BITS) % 2 == 0
UI = np.arange(WORD_BITS)
NOISE_BLOCK = 256


# Parameters from the model's export
def load_params(path):
    with open(path) as handle:
        params = json.load(handle)
    for key in ("corner", "lsb_mv", "sigma_noise_mv", "channels"):
        if key not in params:
            raise KeyError(f"{path}: no '{key}'")
    return params


def cursors_mv(params, channel, code):
    """[h_-1, h0, h1, ..., h8] of a channel at one CTLE code."""
    table = params["channels"][channel]["cursors_mv"]
    h = np.asarray(table[str(int(code))], float)
    if h.shape != (10,):
        raise ValueError(f"{channel} code {code}: {h.size} cursors, not 10")
    return h


# idac encoding
def idac_code(sign, unary, binary):
    """Signed code of an idac: magnitude 8 x (unary bits set) + binary, s = 1 positive."""
    if unary & (unary + 1):
        raise ValueError(f"illegal thermometer {unary:b} (a hole)")
    magnitude = 8 * bin(unary).count("1") + binary
    return magnitude if sign else -magnitude


def idac_pins(code, unary_bits):
    """(s, u, b) that drive a signed code; the inverse of idac_code."""
    magnitude = abs(int(code))
    if magnitude > 8 * unary_bits + 7:
        raise ValueError(f"code {code} beyond {unary_bits} unary bits")
    return int(code >= 0), (1 << (magnitude >> 3)) - 1, magnitude & 7


def offset_codes(ofs_s, ofs_u, ofs_b):
    """The five offset trims from their packed pins (slicer i on bits 3i+2..3i)."""
    return [idac_code((ofs_s >> i) & 1, (ofs_u >> 3 * i) & 7, (ofs_b >> 3 * i) & 7)
            for i in range(len(SLICERS))]


# Transmitted bits
class Prbs:
    """PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1): b[n] = b[n-p] ^ b[n-q]."""

    BLOCK = 8192

    def __init__(self, order, seed=1):
        self.p, self.q = PRBS_TAPS[order]
        state = np.random.default_rng(seed).integers(0, 2, self.p, dtype=np.uint8)
        if not state.any():
            state[0] = 1
        self.bits = state
        self.sent = self.p
        self.period = None
        if order == 7:
            # one period once, then read round it
            self._grow(127)
            self.period = self.bits[self.p:self.p + 127].copy()
            self.position = 0

    def take(self, count):
        if self.period is not None:
            index = (self.position + np.arange(count)) % 127
            self.position = (self.position + count) % 127
            return self.period[index]
        if self.bits.size - self.sent < count:
            self._grow(max(count, self.BLOCK))
        out = self.bits[self.sent:self.sent + count]
        self.sent += count
        return out

    def _grow(self, count):
        # keep the last p bits, then fill q bits a step: each depends only on bits held
        held = self.bits[self.sent - self.p:]
        bits = np.zeros(held.size + count + self.q, np.uint8)
        bits[:held.size] = held
        for n in range(held.size, bits.size - self.q + 1, self.q):
            bits[n:n + self.q] = bits[n - self.p:n - self.p + self.q] ^ bits[n - self.q:n]
        self.bits = bits[:held.size + count]
        self.sent = self.p


class BitSource:
    """Any bit stream: a PRBS by order, or a given array sent over and over."""

    def __init__(self, pattern="prbs7", seed=1):
        if isinstance(pattern, str):
            order = int(pattern.lower().removeprefix("prbs"))
            self.generator = Prbs(order, seed)
            self.fixed = None
        else:
            self.generator = None
            self.fixed = np.asarray(pattern, np.uint8) & 1
            self.position = 0

    def take(self, count):
        if self.generator is not None:
            return self.generator.take(count)
        index = (self.position + np.arange(count)) % self.fixed.size
        self.position = (self.position + count) % self.fixed.size
        return self.fixed[index]


# The lane
class LaneWords:
    """The receiver from pad to d[63:0] and e[7:0], driven by the logic's code pins.

    Slicer input, UI k:  y_k = sum_n h_n a_(k-n) + noise_k   (n = -1..8, a = +-1)
    cal = 1:             y_k = noise_k                        (CTLE1's input zeroed)
    speculative slicers: E+ decides y_k > +h1 + offset + trim, E- decides y_k > -h1 + offset + trim
    offset:              the slicer's own offset less the CTLE's output offset at the code in use
    mux-latch E:         E+ when the previous (odd) decision is 1, else E-, unless forced
    error slicer:        y_k > eth + offset + trim on even UIs, kept on the UI of d[8j+6]
    slicer memory:       each threshold moves by hysteresis/2 towards the slicer's own last decision
    """

    def __init__(self, params, channel, pattern="prbs7", offsets_mv=None, noise_seed=1,
                 pattern_seed=1, sigma_noise_mv=None, hysteresis_mv=0.0, ctle_offsets_mv=None):
        self.params = params
        self.channel = channel
        self.lsb = params["lsb_mv"]
        self.sigma = params["sigma_noise_mv"] if sigma_noise_mv is None else sigma_noise_mv
        self.offsets_mv = np.zeros(5) if offsets_mv is None else np.asarray(offsets_mv, float)
        if self.offsets_mv.shape != (5,):
            raise ValueError("five slicer offsets: E+, E-, O+, O-, error")
        self.ctle_offsets_mv = (np.zeros(16) if ctle_offsets_mv is None
                                else np.asarray(ctle_offsets_mv, float))
        if self.ctle_offsets_mv.shape != (16,):
            raise ValueError("one CTLE output offset a code, codes 0 to 15")
        self.hysteresis = float(hysteresis_mv)
        self.slicer_state = [False] * 5
        self.source = BitSource(pattern, pattern_seed)
        self.rng = np.random.default_rng(noise_seed)
        self.cursor_table = {int(code): cursors_mv(params, channel, code)
                             for code in params["channels"][channel]["cursors_mv"]}
        self.noise = np.zeros(0)

        # bits held: 8 post-cursor UIs before the word and one precursor UI after it
        self.window = self.source.take(9)
        self.last_decision = 0
        self.pins = None
        self.sent = np.zeros(0, np.uint8)
        self.decided = np.zeros(0, np.uint8)

    @staticmethod
    def random_offsets(params, seed, fraction=0.9):
        """Seeded slicer offsets, uniform within a fraction of the trim range."""
        reach = fraction * OFFSET_CODE_MAX * params["lsb_mv"]["ofs"]
        return np.random.default_rng(seed).uniform(-reach, reach, 5)

    def offsets_at(self, ctle_code):
        """Each slicer's offset referred to its input at one CTLE code (threshold shift, mV).

        The CTLE's output offset adds to the signal of every slicer alike, so it moves each
        threshold, referred to the signal, by its negative."""
        return self.offsets_mv - self.ctle_offsets_mv[int(ctle_code)]

    def thresholds_mv(self, h1_code, eth_code, trims, ctle_code=0):
        """Decision thresholds of E+, E-, O+, O-, error."""
        h1 = h1_code * self.lsb["h1"]
        trim = np.asarray(trims, float) * self.lsb["ofs"] + self.offsets_at(ctle_code)
        return np.array([h1, -h1, h1, -h1, eth_code * self.lsb["eth"]]) + trim

    def word(self, ctle_code, cal, force, ofs_s, ofs_u, ofs_b, h1_s, h1_u, h1_b,
             eth_s, eth_u, eth_b):
        """Next (d, e) as integers, for the pins as they stand."""
        pins = (ctle_code, cal, force, ofs_s, ofs_u, ofs_b, h1_s, h1_u, h1_b, eth_s, eth_u, eth_b)
        if pins != self.pins:
            self.pins = pins
            self.settings = self._settings(*pins)
        h, threshold, force_e, force_o = self.settings

        # slicer input
        fresh = self.source.take(WORD_BITS)
        bits = np.concatenate([self.window, fresh])
        symbols = 2.0 * bits - 1.0
        if self.noise.size < WORD_BITS:
            self.noise = self.rng.normal(0.0, self.sigma, NOISE_BLOCK * WORD_BITS)
        noise, self.noise = self.noise[:WORD_BITS], self.noise[WORD_BITS:]
        y = noise if cal else np.convolve(symbols, h)[9:9 + WORD_BITS] + noise
        sent = bits[8:8 + WORD_BITS]
        self.window = bits[-9:]

        # slicers
        if self.hysteresis:
            plus, minus = np.zeros(WORD_BITS, bool), np.zeros(WORD_BITS, bool)
            plus[EVEN] = self._slicer(0, y[EVEN], threshold[0])
            plus[~EVEN] = self._slicer(2, y[~EVEN], threshold[2])
            minus[EVEN] = self._slicer(1, y[EVEN], threshold[1])
            minus[~EVEN] = self._slicer(3, y[~EVEN], threshold[3])
            error = self._slicer(4, y[EVEN], threshold[4])[3::4]
        else:
            plus = y > np.where(EVEN, threshold[0], threshold[2])
            minus = y > np.where(EVEN, threshold[1], threshold[3])
            error = y[6::8] > threshold[4]

        # mux-latches
        decided = self._mux_latches(plus, minus, force_e, force_o)

        self.sent, self.decided = sent, decided
        return pack(decided), pack(error)

    def _settings(self, ctle_code, cal, force, ofs_s, ofs_u, ofs_b, h1_s, h1_u, h1_b,
                  eth_s, eth_u, eth_b):
        """Cursors, thresholds and forced muxes for one set of pins."""
        h1_code = idac_code(h1_s, h1_u, h1_b)
        eth_code = idac_code(eth_s, eth_u, eth_b)
        trims = offset_codes(ofs_s, ofs_u, ofs_b)
        threshold = self.thresholds_mv(h1_code, eth_code, trims, ctle_code)
        force_e = self._force(force & 3, "E")
        force_o = self._force((force >> 2) & 3, "O")
        if ctle_code not in self.cursor_table:
            raise KeyError(f"no cursors for CTLE code {ctle_code} on the {self.channel} channel")
        return self.cursor_table[ctle_code], threshold, force_e, force_o

    def _slicer(self, index, y, threshold):
        """Decisions of one slicer with memory, in order."""
        state = self.slicer_state[index]
        out = np.zeros(len(y), bool)
        for k, value in enumerate(y):
            state = value > threshold + (-0.5 if state else 0.5) * self.hysteresis
            out[k] = state
        self.slicer_state[index] = state
        return out

    def _mux_latches(self, plus, minus, force_e, force_o):
        """d_k = plus_k if d_(k-1) else minus_k, with a forced mux taking its slicer alone.

        Vectorised: a UI whose two slicers agree (or whose mux is forced) fixes d_k; from
        there on, each UI with plus = 0, minus = 1 inverts the previous decision."""
        fixed = plus == minus
        for forced, phase in ((force_e, EVEN), (force_o, ~EVEN)):
            if forced is not None:
                fixed = fixed | phase
                chosen = plus if forced else minus
                plus = np.where(phase, chosen, plus)
                minus = np.where(phase, chosen, minus)
        inverts = np.cumsum(~fixed & minus)
        last_fixed = np.maximum.accumulate(np.where(fixed, UI, -1))
        start = np.where(last_fixed >= 0, plus[np.maximum(last_fixed, 0)], self.last_decision)
        start_inverts = np.where(last_fixed >= 0, inverts[np.maximum(last_fixed, 0)], 0)
        decided = (start ^ ((inverts - start_inverts) & 1)).astype(np.uint8)
        self.last_decision = int(decided[-1])
        return decided

    def errors(self):
        """Decisions of the last word that differ from the bits sent."""
        return int(np.count_nonzero(self.sent != self.decided))

    @staticmethod
    def _force(pair, name):
        # pair: bit 0 forces a (the + slicer), bit 1 forces b (the - slicer)
        if pair == 3:
            raise ValueError(f"mux {name} forced to a and b at once")
        return {0: None, 1: True, 2: False}[pair]


def pack(bits):
    """Bit array, index 0 first, as an integer with bit 0 = index 0."""
    return int.from_bytes(np.packbits(np.asarray(bits, np.uint8), bitorder="little").tobytes(),
                          "little")
