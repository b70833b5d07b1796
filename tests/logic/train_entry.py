"""Training run for the lane bench"""
import json
import os

import cocotb

from lane_loop import DONE, TERM_TRIM, LaneLoop, params_path, progress
from model.lane_words import LaneWords, load_params

TRAIN_LIMIT_US = 1500
PRBS_WORDS = 2000


@cocotb.test(timeout_time=30, timeout_unit="ms")
async def train_for_lane(dut):
    """Train on the model at one corner and write the codes the RTL then drives."""
    channel = os.environ["TRAIN_CHANNEL"]
    trim = int(os.environ["TRAIN_TRIM"])
    offsets = json.loads(os.environ.get("TRAIN_OFFSETS_MV", "[0, 0, 0, 0, 0]"))
    seed = int(os.environ.get("TRAIN_SEED", "1"))
    lane = LaneWords(load_params(params_path()), channel, "prbs7", offsets_mv=offsets,
                     noise_seed=seed, pattern_seed=seed)
    loop = LaneLoop(dut, lane)
    await loop.start()

    # Trim first, as at test
    await loop.write(TERM_TRIM, trim)
    await loop.configure(mode_long=channel == "long")
    progress(f"training on the {channel} channel, trim {trim}")
    trace = os.environ.get("TRAIN_TRACE")
    if trace:
        loop.code_log = []
    words = loop.words
    status, elapsed = await loop.train(TRAIN_LIMIT_US)
    words = loop.words - words
    codes = await loop.read_codes()
    trim_read = (await loop.read(TERM_TRIM)) & 15
    progress(f"status 0x{status:04x} after {elapsed:.0f} us ({words} words), codes {codes}")

    # PRBS7 at the trained codes
    prbs_errors = -1
    if status & DONE:
        errors, model_errors, locked = await loop.check_prbs(PRBS_WORDS)
        prbs_errors = errors if locked else -1
        progress(f"PRBS7 over {PRBS_WORDS * 64} bits: checker {errors} errors, model "
                 f"{model_errors}, lock {locked}")

    result = {"trim": trim_read, "ctle": codes["ctle"], "h1": codes["h1"],
              "dlev": codes["dlev"], "eth": codes["eth"], "offsets": codes["offsets"],
              "training_words": words, "prbs_errors": prbs_errors,
              "done": bool(status & DONE), "status": status}
    with open(os.environ["TRAIN_OUT"], "w") as handle:
        json.dump(result, handle)

    # codes on the pins, one word in sixteen
    if trace:
        rows = [[n, c["ctle"], c["h1"], c["eth"]] for n, c in enumerate(loop.code_log) if n % 16 == 0]
        with open(trace, "w") as handle:
            json.dump({"columns": ["word", "ctle", "h1", "eth"], "rows": rows}, handle)
    assert status & DONE, f"training did not reach done (status 0x{status:04x})"
