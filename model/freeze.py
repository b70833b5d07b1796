"""Model file and bathtub from a model run"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import analysis   # noqa: E402

COMMAND = "signoff sim signoff/lane.toml model --corner typical --samples 0 --out build/model-params"
SOURCES = ["cells", "lane", "model", "channel", "benches"]


def say(text):
    print(f"# freeze: {text}", file=sys.stderr, flush=True)


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, check=True, capture_output=True,
                          text=True).stdout


def find_run(out):
    """The one model folder (model_params.json beside characterise/) under a run's --out."""
    found = sorted(Path(out).glob("**/model/model_params.json"))
    if len(found) != 1:
        raise RuntimeError(f"{out}: {len(found)} model runs found, not one")
    work = found[0].parent.parent
    for need in ("characterise/blocks.npz", "characterise/blocks.json"):
        if not (work / need).exists():
            raise RuntimeError(f"{work}: no {need}")
    return work


def load_blocks(work):
    blocks = json.loads((work / "characterise/blocks.json").read_text())
    with np.load(work / "characterise/blocks.npz") as arrays:
        blocks.update({k: arrays[k] for k in arrays.files})
    return blocks


def same(a, b, path="params"):
    """Differences between two exported parameter trees (numbers within 1e-6 relative)."""
    if isinstance(a, dict) and isinstance(b, dict):
        if set(a) != set(b):
            return [f"{path}: keys {sorted(set(a) ^ set(b))}"]
        return [d for k in a for d in same(a[k], b[k], f"{path}.{k}")]
    if isinstance(a, list) and isinstance(b, list) and len(a) == len(b):
        return [d for i, (x, y) in enumerate(zip(a, b)) for d in same(x, y, f"{path}[{i}]")]
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return [] if abs(a - b) <= 1e-6 * max(abs(a), abs(b), 1e-3) else [f"{path}: {a} != {b}"]
    return [] if a == b else [f"{path}: {a!r} != {b!r}"]


def main():
    ap = argparse.ArgumentParser(prog="python3 -m model.freeze")
    ap.add_argument("out", help="the model run's --out folder")
    ap.add_argument("params", help="the model file to write")
    ap.add_argument("--plot", default=None, help="the long channel's bathtub PNG to write")
    a = ap.parse_args()

    # find the run and its characterisation
    work = find_run(a.out)
    blocks = load_blocks(work)
    say(f"run {work}, corner {blocks['corner']}")

    # analyse the run's blocks again; the export must equal the run's own
    result = analysis.analyse(dict(blocks, corner=blocks["corner"]), work / "freeze")
    scratch = work / "freeze" / "model_params.json"
    analysis.export_params(result, scratch)
    differ = same(json.loads(scratch.read_text()),
                  json.loads((work / "model/model_params.json").read_text()))
    if differ:
        raise RuntimeError(f"the analysis of the run's blocks differs from its export: {differ[0]}")

    # record the generator, the command and the commit
    commit = git("rev-parse", "HEAD").strip()
    status = git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES)
    changed = [line for line in status.splitlines() if line.strip()]
    analysis.export_params(result, a.params, generated_by="make model-params (model/freeze.py)")
    params = json.loads(Path(a.params).read_text())
    params = {"generated_by": params.pop("generated_by"), "command": COMMAND, "commit": commit,
              "uncommitted_sources": [line[3:] for line in changed], **params}
    text = json.dumps(params, indent=1)
    Path(a.params).write_text(analysis.one_line_lists(text) + "\n")
    say(f"wrote {a.params} (commit {commit[:7]}, {len(changed)} source files uncommitted)")

    # redraw the bathtub
    if a.plot:
        analysis.plot_bathtub(result, "long", a.plot,
                              f"long channel, model at {blocks['corner']}: make model-params "
                              f"at {commit[:7]}")
        say(f"wrote {a.plot}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as e:
        print(f"freeze failed: {e}", file=sys.stderr)
        sys.exit(1)
