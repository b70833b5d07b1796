"""F1 netlist check"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "lane"))
import gen_lane  # noqa: E402
import spicelib  # noqa: E402

MAX_PORTS = 100
NETLISTS = ["rx_afe", "rx_clk", "rx_demux", "rx_dfe", "rx_lane", "rx_deser"]


def joined_lines(text):
    """Netlist lines with their + continuations joined, comments dropped."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def subckt_ports(text):
    """{subcircuit name: port names} of every .subckt line."""
    out = {}
    for line in joined_lines(text):
        tok = line.split()
        if tok[0].lower() == ".subckt":
            out[tok[1]] = [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
    return out


def wide_ports(files):
    """(file, subcircuit, port count) of every subcircuit over the limit."""
    bad = []
    for f in files:
        for name, ports in subckt_ports(Path(f).read_text()).items():
            if len(ports) > MAX_PORTS:
                bad.append((Path(f).name, name, len(ports)))
    return bad


def expand(deck_text, folder):
    """Runs ngspice on the deck with 'listing e' and returns the expanded circuit's lines.
    No analysis runs, so the deck quits itself; a missing listing is a failure."""
    folder = Path(folder)
    spicelib.spiceinit(folder)
    (folder / "expand.sp").write_text(deck_text + ".control\nlisting e\nquit 0\n.endc\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    p = subprocess.run(["ngspice", "-b", "expand.sp"], cwd=folder, env=env,
                       capture_output=True, text=True, timeout=600)
    log = p.stdout + p.stderr
    (folder / "expand.log").write_text(log)
    if p.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise RuntimeError(f"ngspice could not expand the deck in {folder}: {log[-400:]}")
    lines = [m.group(1) for m in re.finditer(r"^\s*\d+ : (.*)$", log, re.M)]
    if not lines:
        raise RuntimeError(f"no expanded listing in {folder}")
    return lines


def braced_nodes(lines):
    """Device lines of the expanded circuit that carry a node named {..}."""
    out = []
    for line in lines:
        if line.startswith(".") or "{" not in line:
            continue
        tok = line.split()
        nodes = [t for t in tok[1:] if "=" not in t]
        if any(t.startswith("{") and t.endswith("}") for t in nodes):
            out.append(line)
    return out


def lane_deck(corner):
    deser_ports = subckt_ports((ROOT / "lane/rx_deser.spice").read_text())["rx_deser"]
    deser = gen_lane.wrap("Xdeser " + " ".join("0" if p == "vss" else p for p in deser_ports) +
                          " rx_deser")
    return (f"f1 lane expansion\n{spicelib.header(corner)}{spicelib.cell_includes()}"
            + "".join(f".include {ROOT / 'lane' / n}.spice\n" for n in NETLISTS)
            + "Vdd vdd12 0 {vdd}\nVddd vdd 0 {vdd}\nVcc vcc 0 {vcc}\n"
            + gen_lane.top_instances() + deser)


def wide_deck(folder, corner):
    """A 107-port subcircuit with a port vdd, placed on one instance line under the corner
    header: both checks must trip."""
    ports = [f"p{i}" for i in range(105)] + ["vdd", "vss"]
    f = Path(folder) / "wide.spice"
    f.write_text(".subckt wide " + " ".join(ports) + "\nRload vdd vss 1k\n.ends wide\n")
    deck = (f"f1 known answer\n{spicelib.header(corner)}.include {f}\nVdd vdd 0 {{vdd}}\n"
            + gen_lane.wrap("Xwide " + " ".join(ports[:-1]) + " 0 wide"))
    return f, deck


def main():
    corner = "typical"
    misses = []

    # known answer
    print("known answer: a 107-port test netlist", flush=True)
    with tempfile.TemporaryDirectory() as tmp:
        f, deck = wide_deck(tmp, corner)
        ka_wide = wide_ports([f])
        ka_braced = braced_nodes(expand(deck, tmp))
    print(f"figure known_answer_wide_subckts = {len(ka_wide)}")
    print(f"figure known_answer_braced_nodes = {len(ka_braced)}")
    if not ka_wide or not ka_braced:
        misses.append("the wide test netlist was not caught")

    # the project's netlists
    files = sorted((ROOT / "cells").glob("*.spice")) + [ROOT / "lane" / f"{n}.spice" for n in NETLISTS]
    print(f"port counts of {len(files)} netlists", flush=True)
    wide = wide_ports(files)
    most = max(len(p) for f in files for p in subckt_ports(f.read_text()).values())
    for fname, name, n in wide:
        print(f"  {fname}: {name} has {n} ports")
    print(f"figure most_ports = {most}")
    print(f"figure wide_subckts = {len(wide)}")
    if wide:
        misses.append(f"{len(wide)} subcircuits over {MAX_PORTS} ports")

    print(f"expanding rx_lane, rx_dfe and rx_deser under the {corner} header", flush=True)
    with tempfile.TemporaryDirectory() as tmp:
        lines = expand(lane_deck(corner), tmp)
    braced = braced_nodes(lines)
    for line in braced[:5]:
        print("  ", line)
    print(f"figure expanded_lines = {len(lines)}")
    print(f"figure braced_nodes = {len(braced)}")
    if len(lines) < 1000:
        misses.append("the expanded lane is too short to be the lane")
    if braced:
        misses.append(f"{len(braced)} device lines on a detached node")

    # informative: ports named like a corner parameter (harmless at 100 ports or fewer)
    params = {"vdd"} | {k for c in spicelib.corners().values() for k in c.get("params", {})}
    named = sorted({f"{f.name}:{name}" for f in files
                    for name, ports in subckt_ports(f.read_text()).items()
                    if params & {p.lower() for p in ports}})
    print(f"figure subckts_with_parameter_named_ports = {len(named)}")
    if named:
        print("   " + " ".join(named))

    print("result: pass" if not misses else "result: miss " + "; ".join(misses))
    return 0


if __name__ == "__main__":
    sys.exit(main())
