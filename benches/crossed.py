"""Crossed corners"""
import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import spicelib  # noqa: E402

# crossings of the specification's ranges that no locked corner covers
CROSSED = {
    "fast_hot_low": {"process": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs",
                     "temp": 100, "vdd": 1.14, "params": {"vcc": 2.375},
                     "near": "fast", "about": "fast devices, 100 C, both supplies 5 % low"},
    "slow_cold_fast_rc": {"process": "ss", "res": "bcs", "cap": "bcs", "hbt": "wcs",
                          "temp": 0, "vdd": 1.14, "params": {"vcc": 2.375},
                          "near": "slow_cold", "about": "slow transistors and HBTs, fast resistors and capacitors, 0 C, low supplies"},
    "fast_slow_rc": {"process": "ff", "res": "wcs", "cap": "wcs", "hbt": "bcs",
                     "temp": 0, "vdd": 1.26, "params": {"vcc": 2.625},
                     "near": "fast", "about": "fast transistors and HBTs, slow resistors and capacitors, 0 C, high supplies"},
}

# block decks: the shortest bench of each block
DECKS = ["term", "rl", "ctle", "ctle_cal", "sbuf", "fe_lin", "fe_level_shift", "slicer_tcq",
         "idac_step", "dfe_loop", "retime_ff", "clk_path", "div2", "demux", "deser_conv",
         "deser_cmos"]
# command benches, run as signoff runs them
COMMANDS = {"deser": "python3 benches/deser.py", "dfe": "python3 benches/dfe.py"}

# power-up: ramped decks whose bias line and dividers settle later than 2 ns (the deck says so)
SETTLE = {"div2": 6e-9, "demux": 6e-9}
# the warning cap every deck runs with
MAXWARNS = 1000000

# locked rows that a block deck's figure answers
ROWS = {"rin_cold_ohm": (45, 55), "rin_hot_ohm": (45, 55), "return_loss_db": (8, None),
        "boost_min_db": (None, 3), "boost_max_db": (13, None), "bit_errors": (None, 0),
        "soa_idac_vce_max": (None, 1.6)}


def header(name):
    c = CROSSED[name]
    saved = spicelib.corners
    spicelib.corners = lambda: {name: {"name": name, **c}}
    try:
        return spicelib.header(name)
    finally:
        spicelib.corners = saved


def cells_netlist():
    return "".join(f.read_text() + "\n" for f in spicelib.cell_files())


def soa_count(text, settle):
    """SOA warnings from settle on, and the devices that gave them; an operating point's
    warnings have no time and always count"""
    hits = spicelib.soa_warnings(text, MAXWARNS)
    # a device of a cell sits two instance levels down (q.xcell.xq1.qnpn13g2); one level
    # down is a bench part (the deck's own clock followers), whose warnings are not the cell's
    late = [name for name, t, _, _ in hits
            if (t is None or t >= settle) and name.count(".") >= 3]
    return len(late), sorted(set(late))


def settle_time(deck, text):
    """Where a deck's power-up ends: a deck that starts from an operating point masks nothing,
    and one that ramps its supplies (uic) settles within 2 ns unless SETTLE says longer."""
    if not re.search(r"^\s*\.?tran\b[^\n]*\buic\b", text, re.M | re.I):
        return 0.0
    return SETTLE.get(deck, 2e-9)


def run_deck(deck, corner, work, reuse=False, only_reuse=False):
    path = HERE / f"{deck}.sp"
    if not path.exists():
        return {"status": "no deck", "figures": {}, "soa": 0}
    folder = work / corner / deck
    log_file = folder / f"{deck}.log"
    if reuse and log_file.exists():
        log = log_file.read_text()
        bad = spicelib.failed_line(log)
        if bad:
            return {"status": f"failed: {bad[:160]}", "figures": {}, "soa": 0}
        return counted(log, deck, path.read_text())
    if only_reuse:
        return {"status": "not run", "figures": {}, "soa": 0}
    title, _, body = path.read_text().partition("\n")
    text = title + "\n" + header(corner) + spicelib.cell_includes() + body
    # no warning cap: the count after power-up must be complete
    text = re.sub(r"maxwarns\s*=\s*\d+", f"maxwarns={MAXWARNS}", text)
    text = text.replace(header(corner), header(corner) + f".options maxwarns={MAXWARNS}\n", 1)
    try:
        log = spicelib.run(text.replace("$ROOT", str(ROOT)), folder, deck, timeout=1800)
    except (RuntimeError, subprocess.TimeoutExpired) as e:
        bad = spicelib.failed_line(log_file.read_text(errors="replace")) if log_file.exists() else None
        return {"status": f"failed: {(bad or str(e))[:160]}", "figures": {}, "soa": 0}
    return counted(log, deck, body)


def counted(log, deck, text):
    """A deck run's result; a warning count that cannot be read fails the run."""
    try:
        soa, devices = soa_count(log, settle_time(deck, text))
    except RuntimeError as e:
        return {"status": f"failed: {e}", "figures": {}, "soa": 0}
    return {"status": "ran", "figures": spicelib.measures(log), "soa": soa, "devices": devices}


def run_command(name, corner, work):
    c = CROSSED[corner]
    folder = (work / corner / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(cells_netlist())
    env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
               SIGNOFF_CORNER=c["near"], SIGNOFF_TEMP=str(c["temp"]),
               SIGNOFF_VDD=str(c["vdd"]), SIGNOFF_VCC=str(c["params"]["vcc"]),
               SIGNOFF_PROCESS=c["process"], SIGNOFF_SEED="1")
    script = COMMANDS[name].split()[-1]
    if not (ROOT / script).exists():
        return {"status": "no bench", "figures": {}, "soa": 0}
    try:
        p = subprocess.run(COMMANDS[name].split(), cwd=ROOT, env=env, capture_output=True,
                           text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        return {"status": "failed: time-out", "figures": {}, "soa": 0}
    (folder / "run.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        return {"status": f"failed: exit {p.returncode}: {p.stderr.strip()[-160:]}",
                "figures": {}, "soa": 0}
    figures = {m.group(1): float(m.group(2)) for m in
               re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", p.stdout, re.M)}
    return {"status": "ran", "figures": figures, "soa": int(figures.get("soa_violations", 0))}


def judge(result):
    if result["status"] != "ran":
        return result["status"]
    misses = []
    for name, (lo, hi) in ROWS.items():
        v = result["figures"].get(name)
        if v is None:
            continue
        if (lo is not None and v < lo) or (hi is not None and v > hi):
            misses.append(f"{name} = {v:.4g}")
    if result["soa"]:
        where = ", ".join(d.replace(".qnpn13g2", "") for d in result.get("devices", [])[:4])
        misses.append(f"{result['soa']} SOA warnings ({where})")
    return "miss: " + ", ".join(misses) if misses else "pass"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--only", nargs="*", default=None, help="benches to run")
    ap.add_argument("--out", default=str(ROOT / "doc/crossed-corners.md"))
    ap.add_argument("--reuse", action="store_true", help="read a deck's earlier log where one exists")
    ap.add_argument("--report-only", action="store_true", help="write the report from earlier logs, run nothing")
    a = ap.parse_args()
    work = ROOT / "build/crossed"
    jobs = [(b, c) for c in CROSSED for b in DECKS + list(COMMANDS)
            if a.only is None or b in a.only]
    t0 = time.time()
    results = {}

    def one(job):
        bench, corner = job
        t = time.time()
        if bench in COMMANDS:
            r = ({"status": "not run", "figures": {}, "soa": 0} if a.report_only
                 else run_command(bench, corner, work))
        else:
            r = run_deck(bench, corner, work, a.reuse or a.report_only, a.report_only)
        r["seconds"] = time.time() - t
        print(f"[{time.time() - t0:6.0f} s] {bench} at {corner}: {judge(r)}", file=sys.stderr)
        return job, r

    with ThreadPoolExecutor(a.jobs) as ex:
        for job, r in ex.map(one, jobs):
            results[job] = r

    lines = ["# Crossed corners", "",
             "Generated by benches/crossed.py (`make crossed`), which runs each block's shortest",
             "bench once at each crossing below, on the schematic, outside CI. A pass means the",
             "bench ran, every locked row its figures answer held and no SOA warning was printed.",
             "", "| crossing | what it is |", "|---|---|"]
    lines += [f"| {c} | {v['about']} |" for c, v in CROSSED.items()]
    lines += ["", "| bench | " + " | ".join(CROSSED) + " |", "|---|" + "---|" * len(CROSSED)]
    benches = [b for b in DECKS + list(COMMANDS) if a.only is None or b in a.only]
    for b in benches:
        lines.append(f"| {b} | " + " | ".join(judge(results[(b, c)]) for c in CROSSED) + " |")
    lines += ["", "Figures of each run:", ""]
    for (b, c), r in sorted(results.items()):
        figs = ", ".join(f"{k} = {v:.4g}" for k, v in list(r["figures"].items())[:14])
        lines.append(f"- {b} at {c} ({r['seconds']:.0f} s): {figs or r['status']}")
    Path(a.out).write_text("\n".join(lines) + "\n")
    print(f"crossed corners written to {a.out} in {time.time() - t0:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
