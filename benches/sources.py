"""Bench sources"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Step response of two equal real poles: 1 - (1 + t/tau) exp(-t/tau). Its 20-80 % time is
# 2.16992 tau and its 50 % point lies 1.67835 tau after the step (numbers from the closed form).
T2080_PER_TAU = 2.16992
T50_PER_TAU = 1.67835

TX_EDGE = 20e-12       # 20-80 % at the pins into 100 ohm, architecture
TX_FILTER = 17.9e-12   # the filter's own 20-80 %: the pad's 200 fF with 25 ohm (a 5 ps pole)
                       # slows it to 20 ps at the pins (measured by --test)
TX_VOC = 1.6           # Vppd open circuit, 800 mVppd into a matched 100 ohm load
CK_EDGE = 15e-12
RS = 50.0              # ohm per leg
C_PAD = 200e-15        # TX pad and ESD per leg
C_AC_TX = 100e-9       # AC coupling per leg at the transmitter
C_AC_CK = 100e-12      # clock AC coupling per leg: 10 ns with 2 x 50 ohm, 1.6 MHz corner;
                       # 10 pF tilted each half period by 6 % (590 mVppd, see notes)


def prbs7(n, seed=0x7f):
    """n bits of PRBS7 (x^7 + x^6 + 1, Fibonacci form).

    seed is the 7-bit register state before the first bit (nonzero). Each step shifts the
    register left by one and feeds back b = s[6] xor s[5]; b is the output bit."""
    s = seed & 0x7f
    if s == 0:
        raise ValueError("PRBS7 seed must be nonzero")
    out = []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7f
        out.append(b)
    return out


def prbs7_period():
    """The 127-bit period of PRBS7 from seed 0x7f."""
    return prbs7(127)


def _pwl(points):
    """PWL text, wrapped for ngspice (continuation lines)."""
    items = [f"{t:.12g} {v:.6g}" for t, v in points]   # 1 fs steps need 12 digits
    lines, line = [], "+ "
    for it in items:
        if len(line) + len(it) > 100:
            lines.append(line)
            line = "+ "
        line += it + " "
    lines.append(line)
    return "\n".join(lines)


def written_out(points, repeat, t_end):
    """The points with the part from `repeat` (a time among them) repeated up to t_end."""
    times = [tp for tp, _ in points]
    if any(not np.isfinite(x) for pair in points for x in pair) or len(points) < 2:
        raise ValueError("PWL points must be two or more finite (t, v) pairs")
    if any(b <= a for a, b in zip(times, times[1:])) or times[0] != 0.0:
        raise ValueError("PWL times must start at 0 and rise")
    if repeat is None:
        return list(points)
    first = [i for i, tp in enumerate(times) if tp == repeat]
    if not first or times[-1] <= repeat:
        raise ValueError(f"PWL repeats from {repeat:g} s, a time it does not hold")
    cycle = points[first[0]:]
    period = cycle[-1][0] - cycle[0][0]
    out, n = list(points), 1
    while out[-1][0] < t_end:
        out += [(tp + n * period, v) for tp, v in cycle[1:]]
        n += 1
    return out


def two_pole_points(points, tau, t_end, repeat=None, tol=0.25e-3, grid=0.1e-12):
    """(t, v) of the PWL points through two equal poles tau, from rest at the first value,
    to within tol between the returned points, up to t_end and held after.

    Every PWL segment is a ramp of its change over its span; two poles turn a unit ramp
    into r(t) = t - 2 tau + (t + 2 tau) exp(-t / tau), so each segment adds its change
    times (r(t - t1) - r(t - t2)) / (t2 - t1), which is 1 within 1e-7 from 20 tau after t2."""
    points = written_out(points, repeat, t_end)
    t_pts = np.array([tp for tp, _ in points])
    v_pts = np.array([v for _, v in points])

    def ramp(x):
        x = np.maximum(x, 0.0)
        return x - 2 * tau + (x + 2 * tau) * np.exp(-x / tau)

    # dense grid over every change and its settling
    spans = [(a, b, dv) for a, b, dv in zip(t_pts[:-1], t_pts[1:], np.diff(v_pts)) if dv != 0]
    settle = 20 * tau
    pieces = [np.array([0.0, max(t_end, t_pts[-1])])]
    pieces += [np.arange(a, b + settle, grid) for a, b, _ in spans]
    pieces += [np.array([b, b + settle]) for a, b, _ in spans]
    t = np.unique(np.concatenate(pieces))
    t = t[t <= max(t_end, t_pts[-1]) + settle]
    v = np.full_like(t, v_pts[0])
    for a, b, dv in spans:
        inside = (t > a) & (t < b + settle)
        v[inside] += dv * (ramp(t[inside] - a) - ramp(t[inside] - b)) / (b - a)
        v[t >= b + settle] += dv

    # fewest points within tol of the dense grid, each change's start kept
    starts = np.searchsorted(t, [a for a, _, _ in spans])
    keep, anchor = [0], 0
    while anchor < len(t) - 1:
        later = starts[starts > anchor]
        last = int(later[0]) if len(later) else len(t) - 1
        step = 1
        while anchor + 2 * step <= last:
            end = anchor + 2 * step
            line = np.interp(t[anchor:end + 1], [t[anchor], t[end]], [v[anchor], v[end]])
            if np.max(np.abs(line - v[anchor:end + 1])) > tol:
                break
            step *= 2
        end = min(anchor + step, last)
        while end > anchor + 1:
            line = np.interp(t[anchor:end + 1], [t[anchor], t[end]], [v[anchor], v[end]])
            if np.max(np.abs(line - v[anchor:end + 1])) <= tol:
                break
            end -= 1
        keep.append(end)
        anchor = end
    t, v = t[keep], v[keep]
    # pwl() extrapolates its last segment, so a flat one is added past the end
    return np.append(t, t[-1] + 1e-9), np.append(v, v[-1])


def pwl_function(t, v):
    """A B source's pwl() of the points, wrapped for ngspice."""
    items = [f"{a:.12g},{b:.7g}" for a, b in zip(t, v)]
    return ("pwl(time,\n" + ",\n".join("+ " + ", ".join(items[i:i + 6])
                                         for i in range(0, len(items), 6)) + ")")


def edge_filter(name, points, out, t2080, repeat=None, smooth_until=None):
    """A PWL source of the given (t, v) points shaped by two equal RC poles with a unity
    buffer between; the shaped voltage is at node `out` (against 0), unloaded (a buffer).
    The 50 % point of every step lies T50_PER_TAU * tau after the PWL step. With `repeat`
    (a time among the points) the PWL repeats from there to its last point, endlessly.

    With smooth_until (a time) the filter's output itself is a B source up to that time:
    a PWL source sets a breakpoint at each of its points and ngspice cuts its step after
    every one, while pwl() in a B source sets none. The filter is solved here in closed
    form, because a B source's step between two time points moves the filtered edge by up
    to half a time step (30 mV at the clock's crossing at a 3 ps step)."""
    tau = t2080 / T2080_PER_TAU
    if smooth_until is not None:
        t, v = two_pole_points(points, tau, smooth_until, repeat)
        return (f"* {name}: two-pole edge, tau {tau*1e12:.3f} ps, {t2080*1e12:.1f} ps 20-80 %, "
                f"{len(t)} points\nB{name}_o {out} 0 V={pwl_function(t, v)}\n")
    c = tau / 1e3
    rep = f" r={repeat:.12g}" if repeat is not None else ""
    return (f"* {name}: two-pole edge filter, tau {tau*1e12:.3f} ps, "
            f"{t2080*1e12:.1f} ps 20-80 %\n"
            f"V{name}_s {name}_s 0 PWL(\n{_pwl(points)}){rep}\n"
            f"R{name}_1 {name}_s {name}_f1 1k\n"
            f"C{name}_1 {name}_f1 0 {c:.6g}\n"
            f"E{name}_b {name}_b 0 {name}_f1 0 1\n"
            f"R{name}_2 {name}_b {name}_f2 1k\n"
            f"C{name}_2 {name}_f2 0 {c:.6g}\n"
            f"E{name}_o {out} 0 {name}_f2 0 1\n")


STEP = 1e-12          # length of each source step before the edge filter


def _steps(levels, t_edges, t_start=0.0, rise=STEP):
    """PWL points of a waveform with fast steps: levels[0] from t_start, levels[k+1] from
    t_edges[k]. Each step is a 1 ps ramp centred on its time, so its 50 % point is where a
    sharp step's would be; the 1 ps changes the filtered edge by well under 0.1 ps, and it
    keeps ngspice's breakpoints 1 ps apart (1 fs steps cut its time step to nothing when the
    whole lane hangs on them)."""
    pts = [(t_start, levels[0])]
    for t, a, b in zip(t_edges, levels[:-1], levels[1:]):
        if a != b:
            pts.append((t - rise / 2, a))
            pts.append((t + rise / 2, b))
    return pts


def _diff_driver(name, v, outp, outn, amp_leg, cap_pad, c_ac):
    """Legs +-amp_leg * v(name_v) open circuit, 50 ohm each, pad capacitance, AC coupling."""
    txt = (f"E{name}_p {name}_vp 0 {v} 0 {amp_leg:.6g}\n"
           f"E{name}_n {name}_vn 0 {v} 0 {-amp_leg:.6g}\n"
           f"R{name}_p {name}_vp {name}_padp {RS:g}\n"
           f"R{name}_n {name}_vn {name}_padn {RS:g}\n")
    if cap_pad:
        txt += (f"C{name}_padp {name}_padp 0 {cap_pad:.6g}\n"
                f"C{name}_padn {name}_padn 0 {cap_pad:.6g}\n")
    txt += (f"C{name}_acp {name}_padp {outp} {c_ac:.6g}\n"
            f"C{name}_acn {name}_padn {outn} {c_ac:.6g}\n")
    return txt


def tx_netlist(bits, outp, outn, ui=62.5e-12, t0=100e-12, name="tx", start_mid=True,
               smooth_until=None):
    """The bench transmitter: bits as NRZ with sharp steps, a two-pole filter (20 ps 20-80 %),
    1.6 Vppd open circuit behind 50 ohm per leg (800 mVppd into 100 ohm), 200 fF per leg at
    the TX pad, 100 nF AC coupling per leg to outp / outn. outp carries +.

    Bit k occupies [t0 + k*ui, t0 + (k+1)*ui) at the source, before the filter's delay
    (the 50 % point of an edge comes about 18 ps after the source step, filter and pad). Before t0 the source
    rests at the mid level (0 V differential), so the AC coupling starts with no charge
    and the pattern carries no offset. With start_mid=False it rests at the first bit's
    level instead (the coupling then holds that level as its zero: for a pulse response on
    a settled run of zeros, not for data), and holds the last bit's level after the end."""
    lv = [0.5 if b else -0.5 for b in bits]
    lv = [0.0] + lv + [0.0] if start_mid else [lv[0]] + lv + [lv[-1]]
    edges = [t0 + k * ui for k in range(len(bits) + 1)]
    pts = _steps(lv, edges)
    head = (f"* {name}: bench transmitter, {len(bits)} bits, UI {ui*1e12:g} ps, first bit at "
            f"{t0*1e12:g} ps; {TX_VOC:g} Vppd open circuit, {RS:g} ohm per leg, "
            f"{C_PAD*1e15:g} fF pad, {C_AC_TX*1e9:g} nF AC coupling\n")
    return (head + edge_filter(name, pts, f"{name}_v", TX_FILTER, smooth_until=smooth_until)
            + _diff_driver(name, f"{name}_v", outp, outn, TX_VOC / 2, C_PAD, C_AC_TX))


def clock_edge_times(freq=8e9, delay=0.0):
    """Source-step times of the clock: (first rising, period). See clock_netlist."""
    return delay + 0.25 / freq, 1.0 / freq


def clock_netlist(outp, outn, freq=8e9, delay=0.0, vppd=0.6, edge=CK_EDGE, name="ck",
                  smooth_until=None):
    """Bench clock: a square wave, vppd into a matched 100 ohm load (2 * vppd open circuit
    behind 50 ohm per leg), edges of `edge` 20-80 % from the same two-pole filter as the
    transmitter, AC coupled by 100 pF per leg.

    The source rests at 0 V differential up to `delay`, is low for a quarter period, then
    rises at delay + T/4 + k*T and falls at delay + 3T/4 + k*T (T = 1/freq), without end
    (a PWL repeated from its first rise). Into 100 ohm, outp - outn crosses zero going up at
        clock_first_rise(delay) + k*T = delay + T/4 + 1.67835 * edge / 2.16992 + k*T
                                       (= delay + 31.25 ps + 11.60 ps + k * 125 ps at 8 GHz)
    within 0.05 ps once settled (the very first crossing comes 0.2 ps early while the
    coupling settles). The quarter-period low start makes the wave's running mean zero, so
    the coupling capacitors take no offset charge. A load with its own capacitance (the
    clock receiver's pads) delays the crossings by its own RC."""
    t_rise, per = clock_edge_times(freq, delay)
    lv = [0.0, -0.5, 0.5, -0.5]
    edges = [max(delay, 1e-12), t_rise, t_rise + per / 2]
    # the repeated section runs from the first rising ramp's start for one period
    pts = _steps(lv, edges, t_start=0.0) + [(t_rise + per - STEP / 2, -0.5)]
    head = (f"* {name}: bench clock {freq/1e9:g} GHz, {vppd*1e3:g} mVppd into 100 ohm, "
            f"{edge*1e12:g} ps edges, delay {delay*1e12:g} ps, {C_AC_CK*1e12:g} pF AC coupling\n")
    return (head + edge_filter(name, pts, f"{name}_v", edge, repeat=t_rise - STEP / 2,
                               smooth_until=smooth_until)
            + _diff_driver(name, f"{name}_v", outp, outn, vppd, 0.0, C_AC_CK))


def clock_first_rise(delay=0.0, freq=8e9, edge=CK_EDGE):
    """Time at which outp - outn first crosses zero going up, into a matched 100 ohm load;
    the later rising crossings follow every 1/freq."""
    return clock_edge_times(freq, delay)[0] + T50_PER_TAU * edge / T2080_PER_TAU


clock_first_crossing = clock_first_rise


def iref_netlist(node, vcc="vcc", name="iref"):
    """The specification's reference: 100 uA into `node` from an ideal current source in
    parallel with 1 Mohm, both from vcc."""
    return (f"* {name}: 100 uA Norton source, 1 Mohm, from {vcc}\n"
            f"I{name} {vcc} {node} 100u\n"
            f"R{name} {vcc} {node} 1Meg\n")


def channel_include(kind):
    """(absolute path of the channel file, subcircuit name) for 'short', 'long', '20db'."""
    if kind not in ("short", "long", "20db"):
        raise ValueError(f"no channel {kind!r}")
    return str(ROOT / "channel" / f"ch_{kind}.spice"), f"ch_{kind}"


# ---------------------------------------------------------------- the sources' own checks

def _self_test():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import spicelib

    folder = ROOT / "build/channel/sources"
    ui = 62.5e-12
    bad = []

    def tran(deck, name, vecs, tstop, step=0.25e-12):
        txt = (f"* {name}\n{deck}\n.control\ntran {step:g} {tstop:g} 0 {step:g}\n"
               f"wrdata {name}.dat {' '.join(vecs)}\n.endc\n.end\n")
        log = spicelib.run(txt, folder, name)
        warn = [ln for ln in log.splitlines() if "warning" in ln.lower()]
        if warn:
            raise RuntimeError(f"ngspice warned in {name}: {warn[0]}")
        d = np.loadtxt(folder / f"{name}.dat")
        return d[:, 0], d[:, 1::2]

    def edges2080(t, v, lo, hi):
        """20-80 % times of all rising and falling crossings between levels lo and hi."""
        a, b = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)

        def cross(level):
            s = np.sign(v - level)
            i = np.nonzero(np.diff(s) != 0)[0]
            return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]), np.sign(
                v[i + 1] - v[i])
        ta, sa = cross(a)
        tb, sb = cross(b)
        out = []
        for x, sx in zip(ta, sa):
            if sx > 0:
                y = tb[(tb > x) & (sb > 0)]
                if len(y) and y[0] - x < 60e-12:
                    out.append(y[0] - x)
            else:
                y = tb[(tb < x) & (sb < 0)]
                if len(y) and x - y[-1] < 60e-12:
                    out.append(x - y[-1])
        return np.array(out)

    # 1. TX into 100 ohm differential: swing and edges
    bits = prbs7(127)
    deck = tx_netlist(bits, "op", "on") + "Rlp op 0 50\nRln on 0 50\n"
    t, v = tran(deck, "tx_100ohm", ["v(op)", "v(on)"], 100e-12 + 130 * ui)
    vd = v[:, 0] - v[:, 1]
    sel = t > 100e-12 + 8 * ui
    hi, lo = np.percentile(vd[sel], 99.5), np.percentile(vd[sel], 0.5)
    # levels: the settled values in the middle of long runs
    e = edges2080(t[sel], vd[sel], lo, hi)
    print(f"tx_swing_mvppd = {(hi - lo)*1e3:.1f}")
    print(f"tx_edge_2080_ps = {np.median(e)*1e12:.2f}  (median of {len(e)} full-swing edges)")
    if not (780 < (hi - lo) * 1e3 < 820 and 19 < np.median(e) * 1e12 < 21):
        bad.append("tx")

    # 2. clock into 100 ohm
    deck = clock_netlist("cp", "cn") + "Rlp cp 0 50\nRln cn 0 50\n"
    t, v = tran(deck, "ck_100ohm", ["v(cp)", "v(cn)"], 3e-9)
    vd = v[:, 0] - v[:, 1]
    sel = t > 1.5e-9
    hi, lo = vd[sel].max(), vd[sel].min()
    e = edges2080(t[sel], vd[sel], lo, hi)
    s = np.sign(vd)
    i = np.nonzero((s[:-1] <= 0) & (s[1:] > 0) & (t[:-1] > 1e-12))[0][0]
    tz = t[i] - vd[i] * (t[i + 1] - t[i]) / (vd[i + 1] - vd[i])
    print(f"ck_swing_mvppd = {(hi - lo)*1e3:.1f}")
    print(f"ck_edge_2080_ps = {np.median(e)*1e12:.2f}")
    print(f"ck_first_rise_zero_ps = {tz*1e12:.2f}  (documented {clock_first_crossing()*1e12:.2f})")
    ups = np.nonzero((s[:-1] <= 0) & (s[1:] > 0) & (t[:-1] > 2e-9))[0]
    j = ups[0]
    tzs = t[j] - vd[j] * (t[j + 1] - t[j]) / (vd[j + 1] - vd[j])
    per = 1 / 8e9
    k = round((tzs - clock_first_crossing()) / per)
    print(f"ck_rise_zero_error_ps = {(tzs - clock_first_crossing() - k * per)*1e12:.2f}  "
          f"(rising crossing {k} periods later, against the documented time)")
    if not (580 < (hi - lo) * 1e3 < 620 and 14 < np.median(e) * 1e12 < 16
            and abs(tzs - clock_first_rise() - k * per) < 0.2e-12):
        bad.append("clock")
    # a delayed clock: its crossings move by the delay
    dly = 37e-12
    t, v = tran(clock_netlist("cp", "cn", delay=dly) + "Rlp cp 0 50\nRln cn 0 50\n",
                "ck_delay", ["v(cp)", "v(cn)"], 3e-9)
    vd = v[:, 0] - v[:, 1]
    s = np.sign(vd)
    j = np.nonzero((s[:-1] <= 0) & (s[1:] > 0) & (t[:-1] > 2e-9))[0][0]
    tzd = t[j] - vd[j] * (t[j + 1] - t[j]) / (vd[j + 1] - vd[j])
    k = round((tzd - clock_first_rise(dly)) / per)
    err = tzd - clock_first_rise(dly) - k * per
    print(f"ck_delay37_rise_zero_error_ps = {err*1e12:.2f}")
    if abs(err) > 0.2e-12:
        bad.append("clock delay")

    # 3. each channel: single-bit pulse response and PRBS7 eye into 50 ohm || 200 fF per leg
    for kind in ("long", "short", "20db"):
        path, sub = channel_include(kind)
        load = (f".include {path}\nXch cip cin rp rn 0 {sub}\n"
                "Rlp rp 0 50\nRln rn 0 50\nClp rp 0 200f\nCln rn 0 200f\n")
        # pulse: one '1' in zeros minus all zeros (the circuit is linear), halved: the
        # response to one symbol d = +1 of a +-1 stream, so a sample is sum_k d_k h_k.
        npre = 8
        pat1 = [0] * npre + [1] + [0] * 40
        tend = 100e-12 + len(pat1) * ui
        t, v = tran(tx_netlist(pat1, "cip", "cin") + load, f"pulse_{kind}",
                    ["v(rp)", "v(rn)"], tend, step=0.5e-12)
        y1 = v[:, 0] - v[:, 1]
        tz, vz = tran(tx_netlist([0] * len(pat1), "cip", "cin") + load, f"zero_{kind}",
                      ["v(rp)", "v(rn)"], tend, step=0.5e-12)
        p = (y1 - np.interp(t, tz, vz[:, 0] - vz[:, 1])) / 2
        ipk = int(np.argmax(p))
        tpk = t[ipk]
        lag = tpk - (100e-12 + npre * ui)
        for k in range(-1, 4):
            nm = f"h{k}" if k >= 0 else "h_1"
            print(f"{kind}_{nm}_mv = {float(np.interp(tpk + k * ui, t, p))*1e3:.2f}")
        print(f"{kind}_pulse_peak_ps = {lag*1e12:.1f}  (after the bit's source start)")
        # PRBS7 eye at the pulse-peak phase: 8 bits of lead-in, then the 127-bit period
        bits = prbs7(127)
        pat = bits[-8:] + bits
        t, v = tran(tx_netlist(pat, "cip", "cin") + load, f"prbs_{kind}",
                    ["v(rp)", "v(rn)"], 100e-12 + (len(pat) + 2) * ui, step=0.5e-12)
        vd = v[:, 0] - v[:, 1]
        samp = np.array([np.interp(100e-12 + k * ui + lag, t, vd) for k in range(8, len(pat))])
        b = np.array(pat[8:])
        ones, zeros = samp[b == 1], samp[b == 0]
        print(f"{kind}_prbs7_eye_height_mv = {(ones.min() - zeros.max())*1e3:.2f}  "
              f"(pulse-peak phase, {len(samp)} bits, no equaliser)")
        print(f"{kind}_prbs7_mean_levels_mv = {ones.mean()*1e3:.1f} / {zeros.mean()*1e3:.1f}")
    if bad:
        print("FAILED: " + ", ".join(bad))
        return 1
    return 0


if __name__ == "__main__":
    if "--test" in sys.argv:
        sys.exit(_self_test())
    print(__doc__)
