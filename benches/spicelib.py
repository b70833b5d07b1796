"""Plain ngspice runner and corner header"""
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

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


# Drawn cells: their extracted netlists (make extract) stand in for their schematics.
DRAWN = {"fe_darlington": ROOT / "build" / "extracted" / "fe_darlington.spice"}


def cell_files(names=None):
    """The leaf cells' netlists (all of cells/ by default); a drawn cell's extracted netlist
    in place of its schematic, which must exist."""
    files = sorted((ROOT / "cells").glob("*.spice"))
    if names is not None:
        files = [ROOT / "cells" / f"{n}.spice" for n in names]
    out = []
    for f in files:
        drawn = DRAWN.get(Path(f).stem)
        if drawn is not None:
            if not drawn.is_file():
                raise FileNotFoundError(f"{drawn} is missing: run make extract")
            f = drawn
        out.append(Path(f))
    return out


def cell_includes(names=None):
    """.include lines for the leaf cells, as cell_files gives them."""
    return "".join(f".include {f}\n" for f in cell_files(names))


def run(deck_text, folder, name="run", timeout=3600, heartbeat=120):
    """Writes the deck into folder, runs ngspice in batch there and returns its log.

    A line on stderr every `heartbeat` seconds tells that a long run is alive. A failed
    run, an Error line or a time-out raises, so that no failed simulation reads as a
    figure."""
    folder = Path(folder)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    start = time.monotonic()
    with open(folder / f"{name}.log", "w") as out:
        p = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env,
                             stdout=out, stderr=subprocess.STDOUT, text=True)
        while True:
            try:
                p.wait(timeout=heartbeat)
                break
            except subprocess.TimeoutExpired:
                elapsed = time.monotonic() - start
                if elapsed > timeout:
                    p.kill()
                    p.wait()
                    raise RuntimeError(f"ngspice timed out after {timeout} s on {deck}")
                print(f"[ngspice] {name} running, {elapsed:.0f} s", file=sys.stderr, flush=True)
    log = (folder / f"{name}.log").read_text(errors="replace")
    bad = failed_line(log)
    if p.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} (exit {p.returncode}): "
                           f"{bad or log[-400:]}")
    return log


def run_timed(deck_text, folder, name="run", timeout=2 * 3600, heartbeat=120):
    """run() with the run's own CPU seconds: (log, CPU s). ngspice's analysis time is wall
    time, and a bench's other runs share the process's child times."""
    folder = Path(folder)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    start = time.monotonic()
    with open(folder / f"{name}.log", "w") as out:
        p = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                             stdout=out, stderr=subprocess.STDOUT)
        beat = start
        while True:
            pid, status, usage = os.wait4(p.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - start > timeout:
                p.kill()
                os.wait4(p.pid, 0)
                raise RuntimeError(f"ngspice timed out after {timeout} s on {folder / name}.sp")
            if time.monotonic() - beat > heartbeat:
                beat = time.monotonic()
                print(f"[ngspice] {name} running, {beat - start:.0f} s", file=sys.stderr,
                      flush=True)
            time.sleep(0.5)
    code = os.waitstatus_to_exitcode(status)
    log = (folder / f"{name}.log").read_text(errors="replace")
    bad = failed_line(log)
    if code != 0 or bad:
        raise RuntimeError(f"ngspice failed on {folder / name}.sp (exit {code}): "
                           f"{bad or log[-400:]}")
    return log, usage.ru_utime + usage.ru_stime


# KLU in the lane's transient runs, where it takes 25 to 29 % less CPU than the default
# solver for the same waveforms. It fails npn13G2 operating points and .noise, so those runs
# start from uic or from an operating point with every node held by .ic.
TRANSIENT_SOLVER = ".option klu\n"


def end_state(deck_text, folder, name, t_end, max_step, timeout=3600):
    """The node voltages at the end of a uic transient to t_end under KLU, with the run's
    log and CPU seconds: ({node: V}, log, CPU s). deck_text holds no analysis and no .end;
    nodes inside devices and branch currents are left out."""
    raw = Path(folder) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    control = (TRANSIENT_SOLVER
               + f".tran 0.5p {t_end:.4e} {t_end - 2 * max_step:.4e} {max_step:.3g} uic\n"
               + ".control\nrun\nset filetype=ascii\n"
               f"write {raw} all\n.endc\n.end\n")
    log, cpu = run_timed(deck_text + control, folder, name, timeout=timeout)
    if not raw.is_file():
        raise RuntimeError(f"{raw} was not written")
    return raw_voltages(raw.read_text(errors="replace")), log, cpu


def raw_voltages(text):
    """{node: V} at the last point of an ASCII raw file: every voltage vector but those
    inside devices (named with #)."""
    lines = text.splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise RuntimeError("the raw file has no variables or values section")
    if points < 1:
        raise RuntimeError("the raw file holds no point")
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise RuntimeError(f"unread raw variable line: {line!r}")
        names.append((words[1], words[2]))
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != points * (count + 1):
        raise RuntimeError(f"the raw file holds {len(numbers)} numbers for {points} points of "
                           f"{count} vectors")
    last = numbers[(points - 1) * (count + 1) + 1:]
    out = {}
    for (vector, kind), value in zip(names, last):
        if kind == "voltage" and "#" not in vector:
            node = vector[2:-1] if vector.lower().startswith("v(") else vector
            out[node] = float(value)
    if not out:
        raise RuntimeError("the raw file holds no node voltage")
    return out


def initial_conditions(voltages, per_line=8):
    """.ic lines that start a transient (without uic) at the given node voltages: ngspice
    holds every node at its value through the transient's operating point, which then
    solves only the devices' inner nodes. A uic start leaves those at 0 and stops on its
    first time step. KLU makes no matrix element for an .ic on a node that only the kit's
    compiled resistors reach, so each node also gets 1e-21 F to ground, which stamps one."""
    items = sorted((n, v) for n, v in voltages.items() if n != "0")
    lines = [".ic " + " ".join(f"v({n})={v:.9g}" for n, v in items[i:i + per_line]) + "\n"
             for i in range(0, len(items), per_line)]
    return "".join(lines) + "".join(f"Cic{i} {n} 0 1e-21\n" for i, (n, _) in enumerate(items))


def read_dat(path):
    """The vectors of a wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise RuntimeError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return {n: data[:, i] for i, n in enumerate(names)}


def braced_nodes(listing):
    """Lines of an expanded listing with a `{` (a node renamed after a parameter, F1)."""
    return [l.strip() for l in listing.splitlines()
            if re.match(r"\s*\d+ : ", l) and "{" in l]


def failed_line(log):
    """The first line of an ngspice log that says an analysis failed, or None."""
    # "singular matrix" during gmin stepping is a warning ngspice recovers from; an
    # analysis that does not recover ends in an Error line or a non-zero exit. A deck's own
    # vector named errors is not an Error line.
    bad = re.search(r"^(Error\b|.*fatal|.*Timestep too small).*$", log, re.M | re.I)
    return bad.group(0) if bad else None


def measures(log):
    """name = value lines of .meas / print output, as floats."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out


# ngspice's npn13G2 safe-operating-area warning (.option warn=1); an operating point's has
# no time
SOA_LINE = re.compile(r"^Instance:\s*(\S+)\s+Model:\s*\S+\s+(?:Time:\s*(\S+)\s+)?"
                      r"\|(V\w+)\|=(\S+)\s+has exceeded\s+(V\w+_max)=(\S+)\s*$", re.M)


def soa_warnings(log, maxwarns):
    """Every SOA warning of an ngspice log as (instance, time or None, quantity, value).

    A warning line that does not parse raises, and so does a count that reached the deck's
    warning cap (maxwarns), because ngspice drops the warnings past it without a word."""
    found = [(m.group(1), None if m.group(2) is None else float(m.group(2)), m.group(3),
              float(m.group(4))) for m in SOA_LINE.finditer(log)]
    if len(found) != len(re.findall(r"has exceeded", log)):
        raise RuntimeError("an SOA warning line could not be read")
    if len(found) >= maxwarns:
        raise RuntimeError(f"{len(found)} SOA warnings reached ngspice's cap of {maxwarns}")
    return found


def deck_maxwarns(deck_text):
    """The warning cap a deck sets; a deck that counts warnings must lift the default of 5."""
    caps = re.findall(r"^\s*\.options?\b.*\bmaxwarns\s*=\s*(\d+)", deck_text, re.M | re.I)
    if not caps:
        raise RuntimeError("the deck leaves ngspice's warning cap in place (no maxwarns)")
    return int(caps[-1])
