"""Offset bench"""
import argparse
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "lane"))
import gen_lane  # noqa: E402
import sources  # noqa: E402
import spicelib  # noqa: E402

# timing
T_RAMP = 300e-12
T_CK = 1.5e-9
PER = 125e-12
T0 = T_CK + 12.5e-12            # first rising crossing of the bench clock (25 ps edges)
BOUND = 75e-12                  # program boundaries, clear of both hold edges
Q_READ = 85e-12                 # decision read this long after the slicer's own hold edge
DELAYS = np.arange(0.0, 40.1e-12, 2.5e-12)     # master latch read after the hold edge
M_LINEAR = 0.1                  # master differential still linear (swing 0.2 V)
MAX_STEPS = ["3p", "2p"]        # a second try where the first stops on its time step
MAXWARNS = 2000000

# injection: 10 kohm into a net of about 124 ohm gives about 1.2 % of the leg voltage
R_INJ = 10e3
LEG_PER_MV = 2.6 / 64           # leg volts for 1 mV at the slicer input
X_RAMP = 64                     # mV, the untrimmed ramps: the DAC's range and some more
N_RAMP = 16                     # clocks a ramp, 8 mV a clock
X_HOLD = 24                     # mV, the residual ramps
N_HOLD = 6                      # clocks a residual ramp, 8 mV a clock
PRESET = 1.5                    # preset plateau beyond each ramp start, in ramp amplitudes
N_LEAD = 32                     # clocks at zero first: 4 ns of the self-heating's settling
N_PLAT = 2                      # clocks of each preset plateau
N_MOVE = 1                      # clocks from a preset to its ramp start
N_ZERO = 3                      # clocks at zero after the ramps, before the trim

# the calibration sequence
STEPS = [16, 8, 4, 2, 1]
N_STEP = 4                      # clocks a trim step: the DAC settles in 3, the 4th is read

# h1 and error DACs' output collectors (QP, QN at code 0), from an ac run of the idac
C_DAC_OUT = "2.5f"

SLICERS = ["ep", "em", "op", "om", "er"]       # offset DAC o0..o4 in lane/rx_dfe.spice
PHASE = {"ep": "e", "em": "e", "op": "o", "om": "o", "er": "e"}
CTLE_CODE = 8                                   # mid code, both stages


class BenchError(RuntimeError):
    pass


def ramp(v, t=T_RAMP):
    return f"PWL(0 0 {t:.4e} {v})"


def tk(k):
    """Program boundary k clocks after the first clock edge."""
    return T0 + k * PER + BOUND


def wrap(line, width=92):
    out, cur = [], ""
    for t in line.split():
        if cur and len(cur) + len(t) + 1 > width:
            out.append(cur)
            cur = "+"
        cur += (" " if cur else "") + t
    out.append(cur)
    return "\n".join(out) + "\n"


def ramp_program(k, x, n_ramp):
    """Injection (mV at the slicer) from boundary k: zero, preset below -x, ramp -x to +x,
    preset above +x, ramp +x to -x, zero. The presets set each latch to the ramp's starting
    decision whatever its hysteresis. Returns PWL points, ramp segments and the end."""
    p = PRESET * x
    pts, seg = [(tk(k), 0.0)], {}
    k += N_MOVE
    pts += [(tk(k), -p)]
    k += N_PLAT
    pts += [(tk(k), -p)]
    k += N_MOVE
    pts += [(tk(k), -x)]
    seg["up"] = (k, k + n_ramp)
    k += n_ramp
    pts += [(tk(k), x)]
    k += N_MOVE
    pts += [(tk(k), p)]
    k += N_PLAT
    pts += [(tk(k), p)]
    k += N_MOVE
    pts += [(tk(k), x)]
    seg["down"] = (k, k + n_ramp)
    k += n_ramp
    pts += [(tk(k), -x)]
    k += N_MOVE
    pts += [(tk(k), 0.0)]
    return pts, seg, k


def schedule(n_lead=N_LEAD, n_ramp=N_RAMP):
    """Clock boundaries of the 25 C transient and of the held-code transients. Both
    begin their ramps at the same time after power-up, so that the trim and the
    residuals see the same self-heating, which is still settling then (time constants
    of about 5 ns). The residual ramps are shorter: a trip point beyond them prints
    their full amplitude, over the limit."""
    trim = {"zero": (n_lead - 2, n_lead)}
    trim["inj"], trim["seg"], k = ramp_program(n_lead, X_RAMP, n_ramp)
    k += N_ZERO
    trim["rest"] = (k - 2, k)
    trim["steps"] = [(k + N_STEP * i, k + N_STEP * (i + 1)) for i in range(len(STEPS))]
    trim["end"] = trim["steps"][-1][1]
    hold = {"zero": (n_lead - 2, n_lead)}
    hold["inj"], hold["seg"], k = ramp_program(n_lead, X_HOLD, N_HOLD)
    hold["end"] = k + 1
    return trim, hold


def clock_points(t_end):
    """One leg of the bench clock about its common mode (V): -0.3 V until T_CK, then 25 ps
    edges and 37.5 ps flats a period, held at its low level past t_end."""
    pts = [(0.0, -0.3), (T_CK, -0.3)]
    a = T_CK
    while a < t_end:
        pts += [(a + 25e-12, 0.3), (a + 62.5e-12, 0.3), (a + 87.5e-12, -0.3), (a + PER, -0.3)]
        a += PER
    return pts + [(a + 1e-9, -0.3)]


def pwl_source(name, plus, minus, pts, sign=1.0):
    """A B source with pwl(time, ...) of the points. It sets no breakpoints, where a PWL or
    PULSE source cuts the time step at every corner of every clock edge."""
    t = np.array([p[0] for p in pts], dtype=float)
    v = sign * np.array([p[1] for p in pts], dtype=float)
    if len(t) < 2 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise BenchError(f"source {name}: points are not a waveform")
    return f"B{name} {plus} {minus} V={sources.pwl_function(t, v)}"


def netlist(vcc, vdd, t_end):
    s = []
    s.append("* supplies and reference, ramped from 0 at power-up")
    s.append(f"Vcc vcc 0 {ramp(vcc)}")
    s.append(f"Vdd vdd 0 {ramp(vdd)}")
    s.append(f"Iref vcc iref {ramp('100u')}")
    s.append("Rref vcc iref 1Meg")
    s.append("Xbias iref vb vcc 0 bias")

    s.append("* logic drivers: 0 or VDD through 1 kohm (the gain is the bit)")
    code_nets = ["cal", "c0", "c1", "c2", "c3"]
    for i in range(5):
        code_nets += [f"o{i}{b}" for b in ["s", "u0", "u1", "u2", "b0", "b1", "b2"]]
    code_nets += ["fae", "fbe", "fao", "fbo"]
    init = {"cal": 1, "c3": (CTLE_CODE >> 3) & 1, "c2": (CTLE_CODE >> 2) & 1,
            "c1": (CTLE_CODE >> 1) & 1, "c0": CTLE_CODE & 1}
    for n in code_nets:
        s.append(f"Ec_{n} cd_{n} 0 vdd 0 {init.get(n, 0)}")
        s.append(f"Rc_{n} cd_{n} {n} 1k")

    s.append("* front-end stand-in at CTLE1's input: its output CM behind 150 ohm a leg")
    s.append(f"Vfe fecm 0 {ramp(1.95)}")
    s.append("Rfp fecm fep 150")
    s.append("Rfn fecm fen 150")
    s.append("Cw_fep fep 0 9f")
    s.append("Cw_fen fen 0 9f")

    s.append("* hv levels, one shifter a gate net as in rx_afe")
    for st in (1, 2):
        for b in range(4):
            s.append(f"Xls_c{b}_{st} c{b} c{b}h{st} vcc vdd 0 level_shift")
    s.append("Xls_cal cal calh vcc vdd 0 level_shift")

    s.append("* equaliser and slicer buffer")
    s.append("Xctle1 fep fen c1p c1n c0h1 c1h1 c2h1 c3h1 calh vb vcc 0 ctle_stage")
    s.append("Cw_c1p c1p 0 9f")
    s.append("Cw_c1n c1n 0 9f")
    s.append("Xctle2 c1p c1n c2p c2n c0h2 c1h2 c2h2 c3h2 0 vb vcc 0 ctle_stage")
    s.append("Cw_c2p c2p 0 9f")
    s.append("Cw_c2n c2n 0 9f")
    s.append("Xsbuf c2p c2n sbp sbn vb vcc 0 slicer_buffer")

    s.append("* bench injection at the slicer inputs: two sources through 10 kohm")
    s.append(f"Vinjcm injcm 0 {ramp(f'{vcc - 0.25:.4f}')}")
    s.append(f"Rinjp injp sbp {R_INJ:.0f}")
    s.append(f"Rinjn injn sbn {R_INJ:.0f}")

    s.append("* clock: bench source, 50 ohm a leg, DC at clk_rx's common mode")
    s.append(f"Vckcm ckcm 0 {ramp(f'{0.72 * vcc:.4f}')}")
    s.append(pwl_source("ckp", "cksrcp", "ckcm", clock_points(t_end)))
    s.append(pwl_source("ckn", "cksrcn", "ckcm", clock_points(t_end), -1.0))
    s.append("Rckp cksrcp ck8p 50")
    s.append("Rckn cksrcn ck8n 50")
    s.append("Xckrx ck8p ck8n ckhp ckhn vb vcc 0 clk_rx")
    s.append("Cw_ckhp ckhp 0 12f")
    s.append("Cw_ckhn ckhn 0 12f")
    s.append("Xbufa ckhp ckhn cksp cksn vb vcc 0 clk_buf")
    s.append("Xbufb ckhp ckhn ckmp ckmn vb vcc 0 clk_buf_m")
    s.append("Cw_cksp cksp 0 112.5f")
    s.append("Cw_cksn cksn 0 112.5f")
    s.append("Cw_ckmp ckmp 0 67.5f")
    s.append("Cw_ckmn ckmn 0 67.5f")
    s.append("Xdiv4 ckmp ckmn c4ip c4in c4qp c4qn vb vcc 0 div2")
    for n in ["c4ip", "c4in", "c4qp", "c4qn"]:
        s.append(f"Cw_{n} {n} 0 22.5f")

    s.append("* five slicers and their DACs, as rx_dfe")
    ck = {"e": "cksp cksn", "o": "cksn cksp"}
    for i, sl in enumerate(SLICERS):
        s.append(f"Xsl_{sl} sbp sbn {ck[PHASE[sl]]} q{sl}p q{sl}n ofp_{sl} ofn_{sl} vb vcc 0 slicer")
        s.append(f"Cw_ofp_{sl} ofp_{sl} 0 6f")
        s.append(f"Cw_ofn_{sl} ofn_{sl} 0 6f")
        s.append(f"Cw_q{sl}p q{sl}p 0 7.5f")
        s.append(f"Cw_q{sl}n q{sl}n 0 7.5f")
        cell, ilsb, _ = gen_lane.IDAC_USE["ofs"]
        s.append(wrap(f"Xdac_o{sl} ofp_{sl} ofn_{sl} o{i}s o{i}u0 o{i}u1 o{i}u2"
                      f" o{i}b0 o{i}b1 o{i}b2 vb vcc vdd 0 {cell} {ilsb}").rstrip("\n"))
    s.append("* h1 and error-threshold DACs at code 0 in calibration: their output collectors only")
    # At code 0 every unit goes to the dump node. Only the keep-alive sink reaches a
    # threshold node (ilsb/8, 0.55 uA in an op run, about 0.4 mV at the slicer input), a
    # constant that the trim takes out at 25 C. With the two DACs in, sample 1 at typical
    # gave the same trim codes and 0 C residuals within 0.55 mV (resolution 1.06 mV).
    for sl in SLICERS:
        s.append(f"Cw_dacp_{sl} ofp_{sl} 0 {C_DAC_OUT}")
        s.append(f"Cw_dacn_{sl} ofn_{sl} 0 {C_DAC_OUT}")

    s.append("* the slicers' loads: mux-latches (crossed selects) and the error retime")
    s.append("Xml_e qepp qepn qemp qemn dop don fae fbe ckmp ckmn dep den vb vcc vdd 0 mux_latch")
    s.append("Xml_o qopp qopn qomp qomn dep den fao fbo ckmn ckmp dop don vb vcc vdd 0 mux_latch")
    for n in ["dep", "den", "dop", "don"]:
        s.append(f"Cw_{n} {n} 0 30f")
    s.append("Cw_qerx qerp 0 1.5f")
    s.append("Xrt4 qerp qern c4ip c4in e4p e4n vb vcc 0 retime_ff")
    s.append("Cw_e4p e4p 0 9f")
    s.append("Cw_e4n e4n 0 9f")
    return "\n".join(s) + "\n"


def inj_points(pts):
    """An injection program in leg volts, from zero at t = 0 and held after its end."""
    return [(0.0, 0.0)] + [(t, v * LEG_PER_MV) for t, v in pts] + [(pts[-1][0] + 1e-9, 0.0)]


def saved():
    """Vectors written for each transient: clock, input, decisions, preamps, masters."""
    v = ["cksp", "cksn", "sbp", "sbn"]
    for sl in SLICERS:
        v += [f"q{sl}p", f"q{sl}n", f"ofp_{sl}", f"ofn_{sl}", f"xsl_{sl}.mp", f"xsl_{sl}.mn"]
    return v


def deck(hdr, vcc, vdd, trim, hold):
    t_end = max(tk(trim["end"]), tk(hold["end"]))
    text = ["offset bench: slicer trim at 25 C, residual at 0 and 100 C", hdr,
            netlist(vcc, vdd, t_end),
            "* injection programs, untrimmed and residual ramps: the gains pick one",
            pwl_source("prog_t", "prog_t", "0", inj_points(trim["inj"])),
            pwl_source("prog_h", "prog_h", "0", inj_points(hold["inj"])),
            "Rprog_t prog_t 0 1k",
            "Rprog_h prog_h 0 1k",
            "Einjp_t injp injp_h prog_t 0 1",
            "Einjp_h injp_h injcm prog_h 0 0",
            "Einjn_t injn injn_h prog_t 0 -1",
            "Einjn_h injn_h injcm prog_h 0 0",
            wrap(".save " + " ".join(saved())).rstrip("\n"),
            f".options warn=1 maxwarns={MAXWARNS}", ".end"]
    return "\n".join(text) + "\n"


def program(which):
    """alter lines that drive the injection from one program, "trim" or "hold"."""
    trim, hold = (1, 0) if which == "trim" else (0, 1)
    return [f"alter einjp_t gain = {trim}", f"alter einjp_h gain = {hold}",
            f"alter einjn_t gain = {-trim}", f"alter einjn_h gain = {-hold}"]


class Spice:
    """ngspice in pipe mode: the bench reads each transient's waveforms and sets the trim
    codes between its steps, in one process, so that the sample's mismatch is kept."""

    def __init__(self, folder, deck_text, log_name="offset"):
        self.folder = Path(folder)
        spicelib.spiceinit(self.folder)
        (self.folder / f"{log_name}.sp").write_text(deck_text)
        self.log_path = self.folder / f"{log_name}.log"
        self.lines = []
        self.marks = {}
        self.cond = threading.Condition()
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        self.p = subprocess.Popen(["ngspice", "-p", f"{log_name}.sp"], cwd=self.folder, env=env,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        self.n = 0
        self.checked = 0

    def _read(self):
        with open(self.log_path, "w") as log:
            for line in self.p.stdout:
                log.write(line)
                with self.cond:
                    self.lines.append(line)
                    if line.startswith("@@mark "):
                        self.marks[line.split()[1]] = line.split()[2:]
                        self.cond.notify_all()
            with self.cond:
                self.marks["eof"] = []
                self.cond.notify_all()

    def do(self, commands, timeout=3600):
        """Sends commands and waits until ngspice has done them all."""
        self.n += 1
        tag = f"m{self.n}"
        self.p.stdin.write("\n".join(commands + [f"echo @@mark {tag}"]) + "\n")
        self.p.stdin.flush()
        start = time.monotonic()
        with self.cond:
            while tag not in self.marks:
                if "eof" in self.marks:
                    raise BenchError("ngspice stopped: " + "".join(self.lines[-5:]).strip())
                if time.monotonic() - start > timeout:
                    self.p.kill()
                    raise BenchError(f"ngspice timed out after {timeout} s")
                self.cond.wait(timeout=10)
        self.check()

    def check(self):
        with self.cond:
            text = "".join(self.lines[self.checked:])
            self.checked = len(self.lines)
        bad = re.search(r"^(Error|.*fatal|.*Timestep too small|.*simulation\(s\) aborted)",
                        text, re.M | re.I)
        if bad:
            raise BenchError(f"ngspice failed: {bad.group(0)}")

    def read(self, name, vectors):
        path = self.folder / f"{name}.dat"
        if path.exists():
            path.unlink()
        self.do([f"wrdata {name}.dat " + " ".join(vectors)])
        if not path.exists():
            raise BenchError(f"ngspice wrote no {path.name}")
        w = np.loadtxt(path, skiprows=1)
        cols = open(path).readline().split()
        return {c.lower(): w[:, i] for i, c in enumerate(cols)}

    def cpu(self):
        """ngspice's CPU seconds so far."""
        fields = Path(f"/proc/{self.p.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def report(self, label, w):
        cpu = self.cpu()
        t = w["time"]
        print(f"{label}: {1e9 * t[-1]:.2f} ns in {len(t)} points, "
              f"ngspice CPU {cpu - getattr(self, 'cpu_last', 0.0):.1f} s", flush=True)
        self.cpu_last = cpu

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            pass
        self.p.wait(timeout=60)
        self.reader.join(timeout=10)
        return "".join(self.lines)


def waves(d):
    """Slicer-level waveforms from the written vectors (differentials in volts)."""
    w = {"time": d["time"], "ck": d["cksp"] - d["cksn"], "vd": d["sbp"] - d["sbn"]}
    for sl in SLICERS:
        w[f"q_{sl}"] = d[f"q{sl}p"] - d[f"q{sl}n"]
        w[f"pre_{sl}"] = d[f"ofp_{sl}"] - d[f"ofn_{sl}"]
        w[f"m_{sl}"] = d[f"xsl_{sl}.mp"] - d[f"xsl_{sl}.mn"]
    return w


def hold_edges(w, phase):
    """The slicers' hold instants: the clock at their pins crossing zero, rising for the
    E phase (ckp = cksp), falling for the O phase."""
    t, ck = w["time"], w["ck"]
    if phase == "o":
        ck = -ck
    i = np.nonzero((ck[:-1] < 0) & (ck[1:] >= 0))[0]
    return t[i] - ck[i] * (t[i + 1] - t[i]) / (ck[i + 1] - ck[i])


def mean_over(w, name, a, b):
    t = w["time"]
    m = (t >= a) & (t <= b)
    if m.sum() < 3:
        raise BenchError(f"no samples between {a:.4e} and {b:.4e}")
    return np.trapezoid(w[name][m], t[m]) / (t[m][-1] - t[m][0])


def trip(w, seg, sl, vd0, label, outside):
    """Input-referred trip points (V, from zero injection) on the up and down ramps.
    The decisions bracket each trip between two hold instants. Within the bracket the
    trip is where the master latch's differential, a short time after the hold edge,
    crosses zero: the latest such time at which both bracketing samples still lie in the
    latch's linear range and already carry their final signs. Returns (up, down, widest
    bracket, side): side is +1 or -1 when a trip point lies beyond the ramp, on that side."""
    t = w["time"]
    edges = hold_edges(w, PHASE[sl])
    out, width, side = [], 0.0, 0
    for name in ("up", "down"):
        a, b = tk(seg[name][0]), tk(seg[name][1])
        th = edges[(edges > a) & (edges < b)]
        vin = np.interp(th, t, w["vd"]) - vd0
        dec = np.interp(th + Q_READ, t, w[f"q_{sl}"]) > 0
        want = name == "up"
        change = np.nonzero(dec == want)[0]
        if dec[0] == want or len(change) == 0:
            where = "start" if dec[0] == want else "end"
            print(f"{label} {sl}: no change of decision on the {name} ramp; "
                  f"the trip point lies beyond its {where}, which stands as a bound")
            out.append(vin[0] if dec[0] == want else vin[-1])
            side = 1 if out[-1] > 0 else -1
            outside[0] += 1
            continue
        j = change[0]
        v0, v1 = vin[j - 1], vin[j]
        width = max(width, abs(v1 - v0))
        sign = 1 if want else -1
        est = (v0 + v1) / 2
        for delay in DELAYS:
            m0 = sign * np.interp(th[j - 1] + delay, t, w[f"m_{sl}"])
            m1 = sign * np.interp(th[j] + delay, t, w[f"m_{sl}"])
            if m0 < 0 < m1 and max(-m0, m1) < M_LINEAR:
                est = v0 + (v1 - v0) * m0 / (m0 - m1)
        out.append(est)
    return out[0], out[1], width, side


def walk(path, code, up, down):
    """The logic's walk across the latch's band after the search: one code a step while the
    majority holds, back from the far edge to the near one, and the middle of the two.
    Not simulated: the shift at a code comes from a line through the search's simulated
    codes (code 0 included) and their preamp readings, and the decision from the trip points
    as in the search. Returns the code and the codes visited."""
    slope, zero = np.polyfit([0] + [c for c, _, _ in path], [0.0] + [s for _, s, _ in path], 1)
    last = path[-1][2]

    def decide(c, last):
        shift = zero + slope * c
        return 1 if shift >= up else 0 if shift <= down else last

    visited = [code]
    last = decide(code, last)
    heading = last
    edge = None
    while True:
        limit = code == (31 if heading else -31)
        if last == heading and not limit:
            code += 1 if heading else -1
        elif edge is None and last == heading:
            return code, " ".join(f"{c:+d}" for c in visited)
        elif edge is None:
            edge, heading = code, 1 - heading
        else:
            middle = (edge + code) // 2
            return middle, " ".join(f"{c:+d}" for c in visited)
        visited.append(code)
        last = decide(code, last)


def set_code(i, code):
    """alter lines that put a sign-magnitude code on offset DAC i."""
    mag = min(abs(int(code)), 31)
    u, b = mag // 8, mag % 8
    bits = {"s": int(code > 0), "u0": int(u > 0), "u1": int(u > 1), "u2": int(u > 2),
            "b0": b & 1, "b1": (b >> 1) & 1, "b2": (b >> 2) & 1}
    return [f"alter ec_o{i}{k} gain = {v}" for k, v in bits.items()]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    ap.add_argument("--max-step", action="append", help="transient maximum step (repeat for retries)")
    ap.add_argument("--lead", type=int, default=N_LEAD, help="clocks at zero input first")
    ap.add_argument("--ramp-clocks", type=int, default=N_RAMP, help="clocks a ramp")
    a = ap.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        hdr = Path(os.environ["SIGNOFF_HEADER"]).read_text() + "\n" + \
            Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        hdr = spicelib.header(a.corner) + spicelib.cell_includes()
        work = ROOT / "build/offset" / a.corner
    c = spicelib.corners()[a.corner]
    vcc = float(os.environ.get("SIGNOFF_VCC", c["params"]["vcc"]))
    vdd = float(os.environ.get("SIGNOFF_VDD", c["vdd"]))
    if not re.search(r"\.param\s+vcc\s*=", hdr):
        hdr += f"\n.param vcc={vcc}\n"
    work.mkdir(parents=True, exist_ok=True)

    print(f"offset bench at {a.corner}: trim at 25 C, residual at 0 and 100 C", flush=True)
    trim, hold = schedule(a.lead, a.ramp_clocks)
    text = deck(hdr, vcc, vdd, trim, hold)
    # ngspice 45 detaches a node named like a parameter on an instance of over 100 nodes
    for line in text.replace("\n+", " ").splitlines():
        if line[:1] in "Xx" and len(line.split()) > 102:
            raise BenchError(f"an instance has more than 100 nodes: {line[:40]}")

    sp = Spice(work, text)
    try:
        fig = run(sp, trim, hold, a.max_step or MAX_STEPS)
    finally:
        log = sp.close()
    cpu = os.times()
    fig["cpu_s"] = cpu.user + cpu.system + cpu.children_user + cpu.children_system
    fig["soa_warnings"], fig["soa_powerup_warnings"] = soa_count(log, T_CK)
    for k, v in fig.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    devices = sorted(set(re.findall(r"Instance:\s*(\S+)\s+Model:\s*\S+\s+Time:\s*[-+0-9.eE]+\s*"
                                    r"\|V\w+\|=\S+\s+has exceeded", log)))
    if devices:
        print("SOA warnings from: " + " ".join(devices[:20]))


def soa_count(log, t_signal):
    """npn13G2 SOA warnings in an ngspice log written with warn=1 and the cap lifted:
    (from t_signal on, before it)."""
    times = [float(m.group(1)) for m in
             re.finditer(r"Time:\s*([-+0-9.eE]+)\s*\|V\w+\|=\S+\s+has exceeded", log)]
    n_warn = len(re.findall(r"has exceeded", log))
    if n_warn != len(times):
        raise BenchError("an SOA warning line could not be read")
    if n_warn >= MAXWARNS:
        raise BenchError("ngspice's warning cap was reached")
    after = sum(1 for x in times if x >= t_signal)
    return after, n_warn - after


def retried(sp, steps, label, phase):
    """Runs one transient phase at the first maximum step, and again at the next one
    wherever the solver stops on its time step. Returns the phase's result and the step."""
    for n, step in enumerate(steps):
        try:
            return phase(step), step
        except BenchError as e:
            if "timestep too small" not in str(e).lower() or n == len(steps) - 1:
                raise
            print(f"{label}: time step too small at a {step} maximum step; again at {steps[n + 1]}",
                  flush=True)
            sp.do(["delete all", "destroy all"])


def set_codes(codes):
    cmds = []
    for i, sl in enumerate(SLICERS):
        cmds += set_code(i, codes[sl])
    return cmds


def trim_phase(sp, trim, max_step):
    """25 C: the untrimmed ramps at code 0, then the logic's search, one preamp reading
    a step. Returns the trip points, gains, search paths and codes."""
    vec = saved()
    tran = f"tran 0.5p {tk(trim['end']):.5e} 0 {max_step} uic"
    codes = {sl: 0 for sl in SLICERS}
    stops = [trim["rest"][1]] + [b for _, b in trim["steps"]]
    sp.do(set_codes(codes) + program("trim") + ["option temp=25"]
          + [f"stop when time = {tk(k):.5e}" for k in stops[:-1]] + [tran])
    w = waves(sp.read("trim_ramps", vec))
    sp.report("untrimmed ramps", w)
    vd0 = mean_over(w, "vd", tk(trim["zero"][0]), tk(trim["zero"][1]))
    r = {"outside": [0], "widths": [], "up": {}, "down": {}, "gain": {}}
    pre0, start = {}, {}
    for sl in SLICERS:
        r["up"][sl], r["down"][sl], wd, _ = trip(w, trim["seg"], sl, vd0, "untrimmed", r["outside"])
        r["widths"].append(wd)
        # preamp gain from the up ramp's middle half, where the preamp is linear
        a, b = trim["seg"]["up"]
        m = (w["time"] > tk(a + (b - a) / 4)) & (w["time"] < tk(b - (b - a) / 4))
        r["gain"][sl] = np.polyfit(w["vd"][m], w[f"pre_{sl}"][m], 1)[0]
        ra, rb = tk(trim["rest"][0]), tk(trim["rest"][1])
        pre0[sl] = mean_over(w, f"pre_{sl}", ra, rb)
        start[sl] = int(mean_over(w, f"q_{sl}", ra, rb) > 0)

    # The logic's 32 decisions a step are not simulated. With zero input their majority
    # is one when the DAC's input-referred shift at the step's code reaches the untrimmed
    # up trip point, zero when it falls to the down trip point, and in between the latch
    # repeats its last decision (its memory). The shift is the preamp output's change
    # from code 0, over the preamp's gain, read once the DAC has settled.
    paths = {sl: [] for sl in SLICERS}
    latch = {sl: [] for sl in SLICERS}
    settle = []
    for n, step in enumerate(STEPS):
        sp.do(set_codes(codes) + ["resume"])
        a, b = trim["steps"][n]
        w = waves(sp.read("trim_step", vec))
        for sl in SLICERS:
            pre = mean_over(w, f"pre_{sl}", tk(b - 1), tk(b))
            shift = (pre - pre0[sl]) / r["gain"][sl]
            if n:
                # the reading a clock earlier, against the DAC's settling
                before = (mean_over(w, f"pre_{sl}", tk(b - 2), tk(b - 1)) - pre0[sl]) / r["gain"][sl]
                settle.append(abs(shift - before))
            last = start[sl] if not paths[sl] else paths[sl][-1][2]
            if shift >= r["up"][sl]:
                last = 1
            elif shift <= r["down"][sl]:
                last = 0
            paths[sl].append((codes[sl], shift, last))
            latch[sl].append(int(mean_over(w, f"q_{sl}", tk(b - 1), tk(b)) > 0))
            codes[sl] = max(-31, min(31, codes[sl] + step if last else codes[sl] - step))
    sp.report("trim sequence", w)
    sp.do(["delete all", "destroy all"])
    r["settle"] = max(settle)
    r["codes"] = {}
    for sl in SLICERS:
        steps = " ".join(f"{c:+d}:{1e3 * s:+.1f}mV->{d}" for c, s, d in paths[sl])
        searched = codes[sl]
        r["codes"][sl], walked = walk(paths[sl], searched, r["up"][sl], r["down"][sl])
        print(f"trim {sl}: up {1e3 * r['up'][sl]:+.2f} mV, down {1e3 * r['down'][sl]:+.2f} mV, "
              f"preamp gain {r['gain'][sl]:.3f}; code:shift->decision {steps}; "
              f"latch read {''.join(map(str, latch[sl]))}; search ends at {searched:+d}; "
              f"walk {walked}; code {r['codes'][sl]:+d}")
    return r


def hold_phase(sp, hold, name, temp, codes, max_step):
    """The trimmed codes held at temp: each slicer's up and down trip points."""
    print(f"phase {name}: residual ramps at {temp} C, codes held", flush=True)
    sp.do(set_codes(codes) + program("hold") + [f"option temp={temp}",
                              f"tran 0.5p {tk(hold['end']):.5e} 0 {max_step} uic"])
    w = waves(sp.read(name, saved()))
    sp.report(f"{temp} C transient", w)
    vz = mean_over(w, "vd", tk(hold["zero"][0]), tk(hold["zero"][1]))
    r = {"outside": [0], "trips": {}, "widths": []}
    for sl in SLICERS:
        u, d, wd, side = trip(w, hold["seg"], sl, vz, name, r["outside"])
        r["trips"][sl] = (u, d, side)
        r["widths"].append(wd)
    sp.do(["destroy all"])
    return r


def run(sp, trim, hold, steps):
    # check the expanded netlist: a '{' in a node name is a detached node
    sp.do(["set wr_singlescale", "set wr_vecnames", "listing e > listing.txt"])
    expanded = (sp.folder / "listing.txt").read_text(errors="replace")
    (sp.folder / "listing.txt").unlink()
    if "{" in re.sub(r"^\s*\.(param|model|subckt|func).*$", "", expanded, flags=re.M):
        bad = [ln for ln in expanded.splitlines() if "{" in ln and not ln.lstrip().startswith(".")]
        if bad:
            raise BenchError(f"a node name holds a brace: {bad[0].strip()[:60]}")

    # 25 C: untrimmed ramps and the trim sequence
    print("phase trim: untrimmed ramps at 25 C", flush=True)
    t, used = retried(sp, steps, "trim", lambda step: trim_phase(sp, trim, step))
    codes = t["codes"]
    finest = [used]

    # 0 C and 100 C, codes held
    resid, hyst, widths, outside = {}, [], list(t["widths"]), t["outside"][0]
    for name, temp in (("cold", 0), ("hot", 100)):
        h, used = retried(sp, steps, name,
                          lambda step: hold_phase(sp, hold, name, temp, codes, step))
        finest.append(used)
        outside += h["outside"][0]
        widths += h["widths"]
        resid[name] = {}
        for sl in SLICERS:
            u, d, side = h["trips"][sl]
            resid[name][sl] = (u + d) / 2
            hyst.append(abs(u - d))
            # a trip point beyond the ramp gives no midpoint: the ramp's full span stands
            # in, so that the residual can never read smaller than it is
            if side:
                resid[name][sl] = side * 1e-3 * X_HOLD
                print(f"{name} {sl}: residual beyond the ramp, printed as {side * X_HOLD:+d} mV")

    up, down = t["up"], t["down"]
    fig = {}
    fig["residual_cold_mv"] = 1e3 * max(abs(v) for v in resid["cold"].values())
    fig["residual_hot_mv"] = 1e3 * max(abs(v) for v in resid["hot"].values())
    fig["untrimmed_offset_mv"] = 1e3 * max(abs(up[sl] + down[sl]) / 2 for sl in SLICERS)
    for sl in SLICERS:
        fig[f"trim_code_{sl}"] = codes[sl]
        fig[f"untrimmed_{sl}_mv"] = 1e3 * (up[sl] + down[sl]) / 2
        fig[f"residual_cold_{sl}_mv"] = 1e3 * resid["cold"][sl]
        fig[f"residual_hot_{sl}_mv"] = 1e3 * resid["hot"][sl]
    fig["untrimmed_hysteresis_mv"] = 1e3 * max(abs(up[sl] - down[sl]) for sl in SLICERS)
    fig["hysteresis_mv"] = 1e3 * max(hyst)
    fig["resolution_mv"] = 1e3 * max(widths)
    fig["dac_settle_mv"] = 1e3 * t["settle"]
    fig["searches_out_of_range"] = outside
    fig["max_step_ps"] = min(float(x.rstrip("p")) for x in finest)
    return fig


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"offset bench failed: {e}", file=sys.stderr)
        sys.exit(1)
