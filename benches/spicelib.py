"""Plain ngspice runs outside signoff: block benches, the project's tests and sweeps.

signoff gives its own runs a header ($SIGNOFF_HEADER) and a start-up file; this module
writes the same kit sections for a corner of the specification, so that a block bench
can be run by hand or by `make test` with the same models. The corner table is read
from the locked limits file, never restated here.
"""
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"


def corners():
    with open(ROOT / "signoff/lane.limits.toml", "rb") as f:
        lim = tomllib.load(f)
    return {c["name"]: c for c in lim["corner"]}


def header(corner="typical"):
    """The kit sections, temperature and supplies of one corner, as ngspice lines."""
    c = corners()[corner]
    mos = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}[c["process"]]
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[c["process"]]
    res = "res_" + c.get("res", "typ")
    cap = "cap_" + c.get("cap", "typ")
    hbt = "hbt_" + c.get("hbt", "typ")
    lines = [
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".lib {MODELS}/cornerHBT.lib {hbt}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    for k, v in c.get("params", {}).items():
        lines.append(f".param {k}={v}")
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Start-up file: one thread a run, the kit's compiled models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = "\n".join(f"osdi {OSDI}/{m}.osdi" for m in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + osdi + "\n")


def cell_includes(names=None):
    """.include lines for the leaf cells (all of cells/ by default)."""
    files = sorted((ROOT / "cells").glob("*.spice"))
    if names is not None:
        files = [ROOT / "cells" / f"{n}.spice" for n in names]
    return "".join(f".include {f}\n" for f in files)


def run(deck_text, folder, name="run", timeout=3600):
    """Write deck into folder, run ngspice in batch there, return its log text.

    Raises RuntimeError when ngspice fails or prints an error, so that no failed
    simulation ever reads as a figure.
    """
    folder = Path(folder)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                       capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    (folder / f"{name}.log").write_text(log)
    # ngspice's "singular matrix" during gmin stepping is a warning it recovers from; an
    # analysis that does not recover ends in an Error line or a non-zero exit
    bad = re.search(r"^(Error|.*fatal|.*Timestep too small)", log, re.M | re.I)
    if p.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} (exit {p.returncode}): "
                           f"{bad.group(0) if bad else log[-400:]}")
    return log


def measures(log):
    """name = value lines of .meas / print output, as floats."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out
