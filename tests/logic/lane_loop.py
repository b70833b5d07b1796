"""rx_logic closed around the lane model"""
import collections
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.lane_words import idac_code, offset_codes  # noqa: E402

# the deserialiser's one word of latency: a word made with the pins read at one falling
# edge of ck250 is captured on the rising edge one and a half words later
PIPELINE_WORDS = 1

CTRL, TERM_TRIM, CTLE_CODE, H1, DLEV, ETH = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05
OFS = (0x06, 0x07, 0x08, 0x09, 0x0A)
FORCE, OVERRIDE, STATUS, ERR_LO, ERR_HI, TIMEOUT, LMS_CFG = (
    0x0B, 0x0C, 0x0D, 0x0E, 0x0F, 0x10, 0x11)

ENABLE, MODE_LONG, TRAIN, LMS_ENABLE, PRBS31, PRBS_CHECK, ERR_CLEAR = (
    1 << 0, 1 << 1, 1 << 2, 1 << 3, 1 << 4, 1 << 5, 1 << 6)
OVERRIDE_BITS = {"ctle": 0, "h1": 1, "dlev": 2, "eth": 3, "ofs": 4, "force": 5, "cal": 6}
DONE, CAL_FAIL, TIMED_OUT, SATURATED, LANE_CLOCK_OK = (
    1 << 4, 1 << 5, 1 << 6, 1 << 7, 1 << 8)
CTLE_SEARCH, LMS_STEP, PRBS_LOCK, TRAINED = 3, 5, 6, 7

PINS = (("ctle_code", 4), ("cal", 1), ("force_mux", 4), ("ofs_s", 5), ("ofs_u", 15),
        ("ofs_b", 15), ("h1_s", 1), ("h1_u", 7), ("h1_b", 3), ("eth_s", 1), ("eth_u", 15),
        ("eth_b", 3))
OUTPUTS = ("bus_rdata", "term_trim", "ctle_code", "cal", "force_mux", "ofs_s", "ofs_u", "ofs_b",
           "h1_s", "h1_u", "h1_b", "eth_s", "eth_u", "eth_b", "prbs_lock", "prbs_err",
           "word_valid", "word")


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def unpack_pins(value):
    """The harness's pins vector (ctle_code first, eth_b last) as integers in PINS order."""
    fields = []
    for _, width in reversed(PINS):
        fields.append(value & ((1 << width) - 1))
        value >>= width
    return fields[::-1]


def progress(message):
    print(f"[logic] {message}", file=sys.stderr, flush=True)


class LaneLoop:
    """Drives rx_logic's bus and clocks and feeds it the model's words."""

    def __init__(self, dut, lane=None, pipeline_words=PIPELINE_WORDS):
        self.dut = dut
        self.rtl = dut.logic_under_test
        self.lane = lane
        self.pipeline_words = pipeline_words
        self.bus = cocotb.triggers.Lock()
        self.words = 0
        self.model_errors = 0
        self.count_errors = False
        self.codes = {}
        self.code_log = None
        self.sent_words = None
        self.folded = None
        self.ctrl = ENABLE
        self.lms_step = None
        self.status_seen = 0

    # Clocks and reset
    async def start(self, lane_clock=True):
        dut = self.dut
        for name, value in (("rst_n", 0), ("bus_wr", 0), ("bus_rd", 0), ("bus_addr", 0),
                            ("bus_wdata", 0), ("d", 0), ("e", 0)):
            getattr(dut, name).value = value
        dut.lane_clock_on.value = int(lane_clock)
        await self.host_cycles(8)
        dut.rst_n.value = 1
        await self.host_cycles(8)
        if lane_clock and self.lane is not None:
            cocotb.start_soon(self._feed())

    async def host_cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_host)

    async def lane_words(self, count):
        target = self.words + count
        while self.words < target:
            await RisingEdge(self.dut.ck250)

    # Bus
    async def write(self, address, value):
        async with self.bus:
            await FallingEdge(self.dut.clk_host)
            self.dut.bus_addr.value = address
            self.dut.bus_wdata.value = value & 0xFFFF
            self.dut.bus_wr.value = 1
            await FallingEdge(self.dut.clk_host)
            self.dut.bus_wr.value = 0

    async def read(self, address):
        async with self.bus:
            await FallingEdge(self.dut.clk_host)
            self.dut.bus_addr.value = address
            self.dut.bus_rd.value = 1
            await FallingEdge(self.dut.clk_host)
            self.dut.bus_rd.value = 0
            value = self.rtl.bus_rdata.value
            if not value.is_resolvable:
                raise AssertionError(f"bus_rdata unknown ({value}) reading 0x{address:02x}")
            return int(value)

    async def status(self):
        return await self.read(STATUS)

    # The lane
    def pins(self):
        return dict(zip((name for name, _ in PINS), unpack_pins(int(self.dut.pins.value))))

    def decode(self, pins):
        return {
            "ctle": pins["ctle_code"],
            "cal": pins["cal"],
            "force": pins["force_mux"],
            "h1": idac_code(pins["h1_s"], pins["h1_u"], pins["h1_b"]),
            "h1_sign": pins["h1_s"],
            "eth": idac_code(pins["eth_s"], pins["eth_u"], pins["eth_b"]),
            "offsets": offset_codes(pins["ofs_s"], pins["ofs_u"], pins["ofs_b"]),
        }

    async def _feed(self):
        # Each falling edge of ck250: read the code pins, make a word, drive it through
        # the deserialiser's pipeline so that it is captured on a later rising edge.
        dut = self.dut
        names = [name for name, _ in PINS]
        pipeline = collections.deque([(0, 0)] * self.pipeline_words)
        while True:
            await FallingEdge(dut.ck250)
            values = unpack_pins(int(dut.pins.value))
            self.codes = self.decode(dict(zip(names, values)))
            if self.code_log is not None:
                self.code_log.append(self.codes)
            pipeline.append(self.lane.word(*values))
            if self.count_errors:
                self.model_errors += self.lane.errors()
            d, e = pipeline.popleft()
            dut.d.value = d
            dut.e.value = e
            if self.sent_words is not None:
                self.sent_words.append(d)
            if self.folded is not None and int(self.rtl.word_valid.value):
                self.folded.append(int(self.rtl.word.value))
            self.words += 1

    # Training and codes
    async def configure(self, mode_long, prbs31=False, lms=True, timeout=None, lms_cfg=None):
        if timeout is not None:
            await self.write(TIMEOUT, timeout)
        if lms_cfg is not None:
            await self.write(LMS_CFG, lms_cfg)
        self.ctrl = (ENABLE | (MODE_LONG if mode_long else 0) | (LMS_ENABLE if lms else 0)
                     | (PRBS31 if prbs31 else 0) | PRBS_CHECK)
        await self.write(CTRL, self.ctrl)

    async def train(self, limit_us, poll_us=2.0):
        """Start the sequencer and wait for done, a step's time-out or the limit."""
        await self.write(CTRL, self.ctrl | TRAIN)
        return await self.wait_trained(limit_us, poll_us)

    async def wait_trained(self, limit_us, poll_us=2.0):
        """Poll STATUS until done, a step's time-out or the limit.

        Every status read is ORed into status_seen, and H1 and DLEV are read at the first
        poll after the LMS step ends (settled or timed out) into lms_step."""
        started = cocotb.utils.get_sim_time("us")
        last_state = None
        in_lms = False
        self.lms_step = None
        self.status_seen = 0
        while True:
            await Timer(poll_us, unit="us")
            status = await self.status()
            self.status_seen |= status
            state = status & 15
            if state != last_state:
                progress(f"sequencer state {state} at {cocotb.utils.get_sim_time('us'):.1f} us "
                         f"(ctle {self.codes.get('ctle')}, h1 {self.codes.get('h1')}, "
                         f"eth {self.codes.get('eth')}, words {self.words})")
                last_state = state

            # codes as the LMS step leaves them
            if state == LMS_STEP:
                in_lms = True
            elif in_lms and self.lms_step is None:
                self.lms_step = {"state": state, "ctle": (await self.read(CTLE_CODE)) & 15,
                                 "h1": signed(await self.read(H1), 7),
                                 "dlev": signed(await self.read(DLEV), 8)}

            elapsed = cocotb.utils.get_sim_time("us") - started
            if status & (DONE | TIMED_OUT) or elapsed > limit_us:
                return status, elapsed

    async def wait_status(self, mask, limit_us, poll_us=1.0):
        started = cocotb.utils.get_sim_time("us")
        while True:
            status = await self.status()
            if status & mask or cocotb.utils.get_sim_time("us") - started > limit_us:
                return status
            await Timer(poll_us, unit="us")

    async def read_codes(self):
        codes = {
            "ctle": (await self.read(CTLE_CODE)) & 15,
            "h1": signed(await self.read(H1), 7),
            "dlev": signed(await self.read(DLEV), 8),
            "eth": signed(await self.read(ETH), 8),
            "offsets": [signed(await self.read(address), 6) for address in OFS],
        }
        return codes

    async def error_count(self):
        low = await self.read(ERR_LO)
        high = await self.read(ERR_HI)
        return (high << 16) | low

    async def check_prbs(self, words):
        """Clear the counters, run words, return (RTL errors, model errors, locked)."""
        await self.write(CTRL, self.ctrl | ERR_CLEAR)
        self.model_errors = 0
        self.count_errors = True
        await self.lane_words(words)
        self.count_errors = False
        locked = int(self.rtl.prbs_lock.value)
        return await self.error_count(), self.model_errors, locked


def offset_residuals_lsb(lane, offsets, ctle_code=0):
    """Offset plus trim of each slicer at a CTLE code, in trim LSB (the threshold left with
    no signal)."""
    lsb = lane.lsb["ofs"]
    return [(offset + code * lsb) / lsb
            for offset, code in zip(lane.offsets_at(ctle_code), offsets)]


def params_path():
    return Path(os.environ.get("LOGIC_PARAMS", ROOT / "tests/cases/model_params_typical.json"))
