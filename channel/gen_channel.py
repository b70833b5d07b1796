"""Board channels"""
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls

HERE = Path(__file__).resolve().parent

Z_ODD = 50.0          # ohm per leg, odd mode: 100 ohm differential
TD_SECTION = 4.0e-12  # odd-mode delay per section: cut-off 80 GHz
K_L = 0.10            # inductive coupling Lm / L of the pair
F_NYQ = 8e9
CM_SHARE = 0.15       # of the odd mode's plain capacitance, leg to leg (2 Cm)
# With the leg-to-leg dielectric branches loading the odd mode alone, these give an even mode
# of about 75 ohm and 3.15 ps a section: the modes differ, as on a real pair.

# Loss split at 8 GHz per section (before scaling): conductor (DC + skin) and dielectric.
SKIN_SHARE = 0.5      # of the loss at 8 GHz, the rest is dielectric
F_SKIN = 50e6         # skin-effect onset: R(f) = Rdc * sqrt(1 + f / F_SKIN)

# Corners of the fitted branches (Hz). Two skin corners give R(f) within -10..+20 % of the
# target from 0.3 to 24 GHz (three would halve that at two more nodes a section); two
# dielectric corners give G(f) within -10..+32 % from 1 to 24 GHz (below 1 GHz the dielectric
# loss is small anyway). Each costs one node per leg (skin) or one node (dielectric).
SKIN_CORNERS = (0.5e9, 8e9)
DIEL_CORNERS = (2e9, 20e9)

CHANNELS = {             # name: (sections, target loss at 8 GHz in dB)
    "short": (10, 5.25),
    "long": (32, 16.25),
    "20db": (40, 20.25),
}

FREQ = skrf.Frequency(10e6, 40e9, 4000, unit="Hz")
FIT = np.geomspace(50e6, 40e9, 400)


def fit_branches(target, corners, f=FIT):
    """Weights w_k >= 0 so that sum_k w_k x^2 / (1 + x^2), x = f / corner_k, meets target.

    That is the real part of a parallel R-L branch (w = R) and the conductance of a series R-C
    branch (w = 1/R). The fit is on relative error."""
    x = f[:, None] / np.asarray(corners)[None, :]
    basis = x**2 / (1 + x**2)
    w, _ = nnls(basis / target[:, None], np.ones_like(f))
    return w


def skin_z(f, r0, rk, lk):
    jw = 2j * np.pi * np.asarray(f)[:, None]
    return r0 + np.sum(jw * lk * rk / (rk + jw * lk), axis=1)


def diel_y(f, rk, ck):
    jw = 2j * np.pi * np.asarray(f)[:, None]
    return np.sum(jw * ck / (1 + jw * rk * ck), axis=1)


def section_params(scale):
    """Element values of one section for a loss scale (1.0 = about 0.5 dB at 8 GHz)."""
    # Per-section loss at 8 GHz (nepers), split conductor / dielectric.
    a_nyq = scale * 0.5 / 8.686
    r_nyq = 2 * Z_ODD * a_nyq * SKIN_SHARE             # alpha_c = R / (2 Z0)
    g_nyq = 2 / Z_ODD * a_nyq * (1 - SKIN_SHARE)       # alpha_d = G Z0 / 2 (odd mode, per leg)
    rdc = r_nyq / np.sqrt(1 + F_NYQ / F_SKIN)
    # Skin branches: R(f) - Rdc = Rdc (sqrt(1 + f/F_SKIN) - 1)
    r_ac = rdc * (np.sqrt(1 + FIT / F_SKIN) - 1)
    rk = fit_branches(r_ac, SKIN_CORNERS)
    lk = rk / (2 * np.pi * np.asarray(SKIN_CORNERS))
    # Dielectric branches across the line: per leg the odd mode sees twice their admittance.
    g_leg = g_nyq * FIT / F_NYQ
    gk = fit_branches(g_leg / 2, DIEL_CORNERS)
    keep = gk > 0
    corners_d = np.asarray(DIEL_CORNERS)[keep]
    rdk = 1 / gk[keep]
    cdk = 1 / (2 * np.pi * corners_d * rdk)
    keep_s = rk > 0
    rk, lk = rk[keep_s], lk[keep_s]
    # Plain L and C: the branches add internal inductance and capacitance; take them out at
    # 8 GHz so that the odd mode is 50 ohm with TD_SECTION there.
    w = 2 * np.pi * F_NYQ
    l_int = np.imag(skin_z([F_NYQ], 0, rk, lk))[0] / w
    c_diel = 2 * np.imag(diel_y([F_NYQ], rdk, cdk))[0] / w
    l_odd = Z_ODD * TD_SECTION - l_int
    c_odd = TD_SECTION / Z_ODD - c_diel
    ls = l_odd / (1 - K_L)
    lm = K_L * ls
    l_even = ls + lm
    # The dielectric branches sit leg to leg, so they load the odd mode alone; the plain
    # capacitance left is split with a fixed share leg to leg (CM_SHARE of the odd mode's).
    cm = CM_SHARE * c_odd / 2
    cg = c_odd - 2 * cm
    assert l_odd > 0 and c_odd > 0 and lm > 0, "branches exceed the plain L or C"
    z_even = np.sqrt((l_even + l_int) / cg)
    td_even = np.sqrt((l_even + l_int) * cg)
    return dict(rdc=rdc, rk=rk, lk=lk, rdk=rdk, cdk=cdk, ls=ls, lm=lm, k=lm / ls, cg=cg, cm=cm,
                z_even=z_even, td_even=td_even)


def mode_networks(p, n):
    """Odd- and even-mode skrf Networks of n pi sections (ABCD cascade)."""
    f = FREQ.f
    jw = 2j * np.pi * f
    zs = skin_z(f, p["rdc"], p["rk"], p["lk"])
    yd = diel_y(f, p["rdk"], p["cdk"])
    modes = {
        "odd": (zs + jw * (p["ls"] - p["lm"]), jw * (p["cg"] + 2 * p["cm"]) + 2 * yd, Z_ODD),
        "even": (zs + jw * (p["ls"] + p["lm"]), jw * p["cg"], Z_ODD),  # per leg: the 25 ohm CM port
    }
    out = {}
    one = np.ones_like(f)
    for name, (z, y, z0) in modes.items():
        half = np.array([[one, 0 * one], [y / 2, one]]).transpose(2, 0, 1)
        ser = np.array([[one, z], [0 * one, one]]).transpose(2, 0, 1)
        sec = half @ ser @ half
        net = skrf.Network(frequency=FREQ, s=skrf.network.a2s(sec, z0), z0=z0)
        total = net
        for _ in range(n - 1):
            total = total ** net
        out[name] = total
    return out


def loss_db(p, n, f0=F_NYQ):
    odd = mode_networks(p, n)["odd"]
    return -float(np.interp(f0, odd.f, odd.s_db[:, 1, 0]))


def design(n, target):
    """Bisect the loss scale (bounded: 40 steps) to meet target dB at 8 GHz."""
    lo, hi = 0.2, 3.0
    for _ in range(40):
        mid = (lo + hi) / 2
        if loss_db(section_params(mid), n) < target:
            lo = mid
        else:
            hi = mid
    p = section_params((lo + hi) / 2)
    return p, loss_db(p, n)


def netlist(name, n, p, loss):
    """The subcircuit text: n pi sections, shunt halves at both ends merged inside."""
    nb = len(p["rk"])
    L = [f"* ch_{name}: board channel, coupled differential RLGC ladder, {n} sections.",
         "* Generated by channel/gen_channel.py (numpy, scikit-rf); do not edit by hand.",
         f"* Design SDD21 at 8 GHz between 100 ohm ports: {loss:.3f} dB (ladder alone).",
         f"* Odd mode 50 ohm, {TD_SECTION*1e12:.1f} ps a section ({n*TD_SECTION*1e12:.0f} ps in all); "
         f"even mode {p['z_even']:.0f} ohm, {p['td_even']*1e12:.2f} ps a section (8 GHz).",
         "* Ideal R, L, C, K: a board model, not IP. The 200 fF per leg at each end are not here",
         "* (TX end: the bench transmitter; RX end: esd_pad).",
         "* Per section and leg: R0 (DC), L (coupled by K), skin branches Rk||Lk in series;",
         "* shunt: Cg to ref, Cm leg to leg, dielectric branches Rd-Cd leg to leg.",
         f"* R0 {p['rdc']:.4g} ohm; L {p['ls']*1e12:.2f} pH, K {p['k']:.4f}; "
         f"Cg {p['cg']*1e15:.2f} fF, Cm {p['cm']*1e15:.2f} fF",
         "* plain L and C exclude the branches' own inductance and capacitance at 8 GHz.",
         "* skin: " + ", ".join(f"{r:.4g} ohm || {l*1e12:.4g} pH" for r, l in zip(p["rk"], p["lk"])),
         "* dielectric: " + ", ".join(f"{r:.4g} ohm + {c*1e15:.4g} fF" for r, c in zip(p["rdk"], p["cdk"])),
         f".subckt ch_{name} inp inn outp outn ref"]

    def node(leg, j):
        if j == 0:
            return "in" + leg
        if j == n:
            return "out" + leg
        return f"{leg}{j}"

    for j in range(n + 1):
        # shunt at node j: halves at the two ends
        h = 0.5 if j in (0, n) else 1.0
        a, b = node("p", j), node("n", j)
        L.append(f"Cgp{j} {a} ref {p['cg']*h:.6g}")
        L.append(f"Cgn{j} {b} ref {p['cg']*h:.6g}")
        L.append(f"Cm{j} {a} {b} {p['cm']*h:.6g}")
        for k, (r, c) in enumerate(zip(p["rdk"], p["cdk"])):
            L.append(f"Rd{k}_{j} {a} d{k}_{j} {r/h:.6g}")
            L.append(f"Cd{k}_{j} d{k}_{j} {b} {c*h:.6g}")
        if j == n:
            break
        for leg in "pn":
            x, y = node(leg, j), node(leg, j + 1)
            L.append(f"R{leg}{j} {x} {leg}a{j} {p['rdc']:.6g}")
            L.append(f"L{leg}{j} {leg}a{j} {leg}s0_{j} {p['ls']:.6g}")
            for k in range(nb):
                t = y if k == nb - 1 else f"{leg}s{k+1}_{j}"
                L.append(f"Rs{leg}{k}_{j} {leg}s{k}_{j} {t} {p['rk'][k]:.6g}")
                L.append(f"Ls{leg}{k}_{j} {leg}s{k}_{j} {t} {p['lk'][k]:.6g}")
        L.append(f"K{j} Lp{j} Ln{j} {p['k']:.6g}")
    L.append(f".ends ch_{name}")
    return "\n".join(L) + "\n"


def main():
    for name, (n, target) in CHANNELS.items():
        p, loss = design(n, target)
        (HERE / f"ch_{name}.spice").write_text(netlist(name, n, p, loss))
        print(f"ch_{name}: {n} sections, design loss {loss:.3f} dB at 8 GHz, "
              f"K {p['k']:.4f}, skin R {p['rk']}, diel R {p['rdk']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
