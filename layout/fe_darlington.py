# fe_darlington layout
import os
import sys

import klayout.db as db

PY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PY, os.path.join(PY, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers library SG13_dev)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/fe_darlington.gds"

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# via size, spacing, metal enclosure
VIA_RULE = {"Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
            "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42), "Cont": (0.16, 0.20, 0.07)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("fe_darlington")
lib = db.Library.library_by_name("SG13_dev")


def lay(name):
    return ly.layer(*LAYER[name])


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(lay(layer)).insert(db.DBox(x1, y1, x2, y2))


def cuts(layer, x1, y1, x2, y2):
    """An array of cuts centred in the box, the box's edge kept by the enclosure."""
    size, space, enc = VIA_RULE[layer]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * enc - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * enc - size) / pitch + 1e-6) + 1)
    x0 = round(((x1 + x2) - (nx - 1) * pitch - size) / 2 / 0.005) * 0.005
    y0 = round(((y1 + y2) - (ny - 1) * pitch - size) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(x1, y1, x2, y2, lo, hi):
    """Metal on every level from lo to hi over the box, and the cuts between them."""
    a, b = METALS.index(lo), METALS.index(hi)
    for k in range(a, b + 1):
        box(METALS[k], x1, y1, x2, y2)
    for k in range(a, b):
        cuts(VIAS[k], x1, y1, x2, y2)


def label(layer, text, x1, y1, x2, y2):
    """A port: its metal, pin shape and text."""
    box(layer, x1, y1, x2, y2)
    pin = (LAYER[layer][0], 2)
    top.shapes(ly.layer(*pin)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    txt = (LAYER[layer][0], 25)
    top.shapes(ly.layer(*txt)).insert(db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def place(pcell, params, x, y, rot=0, mirror=False):
    """A kit PCell turned by rot x 90 degrees, then flipped about the y axis if mirror."""
    cell = ly.create_cell(pcell, "SG13_dev", params)
    t = db.DTrans(rot, False, db.DVector(0, 0))
    if mirror:
        t = db.DTrans(db.DTrans.M90) * t
    t = db.DTrans(db.DVector(x, y)) * t
    top.insert(db.DCellInstArray(cell.cell_index(), t))


def ptap(x1, y1, x2, y2):
    """Substrate contact: active, p+ implant, contacts and Metal1."""
    box("Activ", x1, y1, x2, y2)
    box("pSD", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    cuts("Cont", x1, y1, x2, y2)
    box("Metal1", x1, y1, x2, y2)


# ---------------------------------------------------------------- npn13G2
# PCell geometry about the first emitter (x = 0): emitters 1.85 um apart, emitter on Metal2
# (y -0.785..0.77), base bar below and collector bar above on Metal1, substrate ring of
# active 0.5 um wide (x -3.15.., y -3.13..3.58).
NPN_PITCH = 1.85


def npn(nx, x, y, sx=1):
    """An npn13G2 of nx emitters; sx=-1 mirrors it about x = 0 (right-hand block).

    Returns the device's pads in absolute coordinates: emitter bar (Metal2), base pad
    (Metal2, at the ring's inner edge beside the first emitter), collector pad (Metal1,
    above the collector bar; cuts are added by the caller) and the ring's bottom bar.
    """
    span = NPN_PITCH * (nx - 1)
    place("npn13G2", {"Nx": nx}, sx * x, y, mirror=(sx < 0))

    def X(u1, u2):
        a, b = sx * (x + u1), sx * (x + u2)
        return min(a, b), max(a, b)

    # base: Metal1 from the bar to a pad inside the ring, cut to Metal2
    bx1, bx2 = X(-2.40, -0.975)
    box("Metal1", bx1, y - 1.26, bx2, y - 1.02)
    px1, px2 = X(-2.40, -1.30)
    box("Metal1", px1, y - 2.10, px2, y - 1.02)
    stack(px1, y - 2.10, px2, y - 1.02, "Metal1", "Metal2")
    # collector: Metal1 from the bar up to y + 2.6
    cx1, cx2 = X(-0.925, 0.925 + span)
    box("Metal1", cx1, y + 0.98, cx2, y + 2.60)
    # substrate ring: contacts and Metal1 on its bottom bar
    rx1, rx2 = X(-3.15, 3.15 + span)
    ptap_ring = (rx1 + 0.05, y - 3.13, rx2 - 0.05, y - 2.63)
    cuts("Cont", rx1 + 0.3, y - 3.13, rx2 - 0.3, y - 2.63)
    box("Metal1", *ptap_ring)
    ex1, ex2 = X(-0.925, 0.925 + span)
    ring = X(-3.35, 3.35 + span)
    return {"e": (ex1, y - 0.785, ex2, y + 0.77), "b": (px1, y - 2.10, px2, y - 1.02),
            "c": (cx1, y + 0.98, cx2, y + 2.60), "ring": (ring[0], y - 3.33, ring[1], y + 3.78),
            "sub": ptap_ring, "X": X}


def rppd(w, l, x, y, rot=0, mirror=False):
    """rppd of w x l um, origin at the body's lower left (unrotated): terminal bars of
    Metal1 at y -0.43..-0.13 and l+0.13..l+0.43, x 0.02..w-0.02."""
    place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y, rot, mirror)


# ---------------------------------------------------------------- floorplan
# Core: four columns of (load, cascode, output device, emitter resistor), legs p n n p
# (common centroid), each column half a leg: npn13G2 Nx=4 in each device, rppd halves of
# w/2 in RL and RE. Rows (y, device origins): RE 5.5, Q2 19.0, Q3 31.5, RL 39.7.
# Straps (Metal3, 1 um) between the rows: e2p e2n e1p e1n under Q2, c2p c2n vcas between
# Q2 and Q3, outn outp above Q3. Rails: vss y 0..4, vcc y 43.2..47.2.
PITCH = 13.0
XC0 = -25.625                      # left edge of column 0's ring
LEGS = "pnnp"
Y_RE, Y_Q2, Y_Q3, Y_RL, Y_VCC = 5.5, 19.0, 31.5, 39.7, 43.2
STRAP = {"e2p": (9.0, 10.0), "e2n": (10.6, 11.6), "e1p": (12.2, 13.2), "e1n": (13.8, 14.8),
         "c2p": (23.3, 24.3), "c2n": (24.9, 25.9), "vcas": (26.5, 27.5),
         "outn": (35.9, 36.9), "outp": (37.5, 38.5), "vb": (4.6, 5.2)}
OUT_OF = {"p": "outn", "n": "outp"}
X_LEFT, X_RIGHT_RAIL = -50.0, 48.5


def strap(net, x1, x2):
    y1, y2 = STRAP[net]
    box("Metal3", x1, y1, x2, y2)


def via_to_strap(net, x1, x2):
    """Metal2 drop to a Metal3 strap (cuts inside the strap)."""
    y1, y2 = STRAP[net]
    box("Metal2", x1, y1, x2, y2)
    cuts("Via2", x1, y1, x2, y2)


for c, leg in enumerate(LEGS):
    xc = XC0 + PITCH * c
    X = xc + 3.35                                  # first emitter
    # output device Q2 (Nx=4, 3.5 mA) and cascode Q3 above it
    q2 = npn(4, X, Y_Q2)
    q3 = npn(4, X, Y_Q3)
    # emitter resistor half: rppd w=10 l=2.27 (33 ohm a leg is two in parallel)
    rppd(10, 2.27, xc + 1.1, Y_RE)
    # load half: rppd w=5 l=2.6 (75 ohm a leg is two in parallel)
    rppd(5, 2.6, X + 0.25, Y_RL)
    dx1, dx2 = X + 0.10, X + 5.45                  # 5.35 um of Metal2 for 3.5 mA
    # Q2 emitter down to RE's top bar, cut to its leg's e2 strap
    box("Metal1", xc + 1.12, Y_RE + 2.40, xc + 11.08, Y_RE + 3.25)
    box("Metal2", dx1, Y_RE + 2.45, dx2, Y_Q2 - 0.70)
    cuts("Via1", dx1, Y_RE + 2.45, dx2, Y_RE + 3.20)
    via_to_strap("e2" + leg, dx1, dx2)
    # RE's bottom bar into the vss rail
    box("Metal1", xc + 1.12, 3.5, xc + 11.08, Y_RE - 0.13)
    # Q2 base down to its leg's e1 strap
    b = q2["b"]
    box("Metal2", b[0], STRAP["e1" + leg][0], b[2], b[3])
    via_to_strap("e1" + leg, b[0], b[2])
    # Q2 collector up to Q3's emitter
    cuts("Via1", dx1, Y_Q2 + 1.85, dx2, Y_Q2 + 2.55)
    box("Metal2", dx1, Y_Q2 + 1.85, dx2, Y_Q3 - 0.70)
    via_to_strap("c2" + leg, dx1, dx2)
    # Q3 base down to the vcas strap
    b = q3["b"]
    box("Metal2", b[0], STRAP["vcas"][0], b[2], b[3])
    via_to_strap("vcas", b[0], b[2])
    # Q3 collector up to the load's bottom bar, cut to its leg's output strap
    box("Metal1", X + 0.27, Y_RL - 1.10, X + 5.23, Y_RL - 0.13)
    cuts("Via1", dx1, Y_Q3 + 1.85, dx2, Y_Q3 + 2.55)
    box("Metal2", dx1, Y_Q3 + 1.85, dx2, Y_RL - 0.15)
    cuts("Via1", X + 0.30, Y_RL - 1.05, X + 5.20, Y_RL - 0.18)
    via_to_strap(OUT_OF[leg], dx1, dx2)
    # load's top bar into the vcc rail
    box("Metal1", X + 0.27, Y_RL + 2.73, X + 5.23, Y_VCC + 0.5)
    # ring ties: the rings' Metal1 strips joined along the row, tied down to the vss rail
    # in the gaps between columns
    if c < 3:
        g1, g2 = xc + 12.25 + 0.175, xc + 12.25 + 0.575
        for yy in (Y_Q2, Y_Q3):
            box("Metal1", xc + 3.35 - 3.2, yy - 3.13, xc + 13.0 + 0.4, yy - 2.63)
            cuts("Via1", g1, yy - 3.13, g2, yy - 2.63)
        box("Metal2", g1, 1.0, g2, Y_Q3 - 2.63)

strap("e2p", XC0 + 1.0, 51.2)
strap("e2n", XC0 + 14.0, 51.2)
strap("vcas", XC0 + 0.5, XC0 + 3 * PITCH + 3.0)
strap("c2p", XC0 + 3.0, XC0 + 3 * PITCH + 9.0)
strap("c2n", XC0 + 3.0, XC0 + 3 * PITCH + 9.0)

# rails: Metal1 and Metal3 joined by cuts, substrate contacts under vss
for y1, y2, net in ((0.0, 4.0, "vss"), (Y_VCC, Y_VCC + 4.0, "vcc")):
    box("Metal1", X_LEFT, y1, X_RIGHT_RAIL, y2)
    box("Metal2", X_LEFT, y1, X_RIGHT_RAIL, y2)
    box("Metal3", X_LEFT, y1, X_RIGHT_RAIL, y2)
    for x in range(int(X_LEFT) + 1, int(X_RIGHT_RAIL) - 1, 4):
        cuts("Via1", x, y1 + 0.3, x + 3.0, y2 - 0.3)
        cuts("Via2", x, y1 + 0.3, x + 3.0, y2 - 0.3)
    if net == "vss":
        ptap(X_LEFT + 0.5, 0.6, X_RIGHT_RAIL - 0.5, 3.4)
    label("Metal3", net, X_LEFT, y1, X_LEFT + 4.0, y2)

# outputs: Metal4 from the straps over the vcc rail to the top edge
for net, x1 in (("outn", -3.0), ("outp", 2.0)):
    y1, y2 = STRAP[net]
    box("Metal4", x1, y1, x1 + 1.0, Y_VCC + 4.0)
    cuts("Via3", x1, y1, x1 + 1.0, y2)
    label("Metal4", net, x1, Y_VCC + 3.0, x1 + 1.0, Y_VCC + 4.0)


# ---------------------------------------------------------------- side blocks
# Left block (leg p), the right block its mirror image (leg n): input follower Q1 (Nx=1)
# under the feedback resistor RF, its tail Qt1 (Nx=8) below with the rsil tail resistor
# under it.
def side(sx, leg):
    other = "n" if leg == "p" else "p"
    m = sx < 0

    def bx(layer, x1, y1, x2, y2):
        box(layer, sx * x1, y1, sx * x2, y2)

    def st(x1, y1, x2, y2, lo, hi):
        stack(min(sx * x1, sx * x2), y1, max(sx * x1, sx * x2), y2, lo, hi)

    def ct(layer, x1, y1, x2, y2):
        cuts(layer, min(sx * x1, sx * x2), y1, max(sx * x1, sx * x2), y2)

    # tail Qt1: Nx=8, 0.8 mA, ring x -46.65..-27.0
    XT, YT = -43.3, 11.3
    qt = npn(8, XT, YT, sx)
    # tail resistor: rsil w=1 l=16.6 turned 90 degrees under the tail; terminal A at
    # x -31.23..-30.97 under the tail's emitter, terminal B at x -48.23..-47.97 to vss
    XR, YR = -31.3, 6.0
    place("rsil", {"w": "1u", "l": "16.6u", "b": 0}, sx * XR, YR, rot=1, mirror=(sx < 0))
    # A to the tail's emitter
    bx("Metal1", -31.23, YR + 0.02, -30.30, YR + 0.98)
    ct("Via1", -31.23, YR + 0.02, -30.30, YR + 0.98)
    bx("Metal2", -31.23, YR + 0.02, -30.30, YT - 0.70)
    # B to the vss rail
    bx("Metal1", -48.23, 3.5, -47.50, YR + 0.98)
    # tail base down to the vb strap
    b = qt["b"]
    box("Metal2", b[0], STRAP["vb"][0], b[2], b[3])
    via_to_strap("vb", b[0], b[2])
    # tail collector up to Q1's emitter, cut to the e1 strap beside the core
    ct("Via1", -32.0, YT + 1.85, -30.0, YT + 2.55)
    bx("Metal2", -32.0, YT + 1.85, -30.0, Y_Q2 - 0.70)
    bx("Metal3", -32.0, STRAP["e1p"][0], -27.5, STRAP["e1n"][1])
    ct("Via2", -31.9, STRAP["e1n"][0] + 0.1, -30.1, STRAP["e1n"][1] - 0.1)
    # tail ring to the vss rail
    bx("Metal1", -29.6, 3.5, -28.6, YT - 2.63)
    # Q1: Nx=1 at x -31.0
    XQ = -31.0
    q1 = npn(1, XQ, Y_Q2, sx)
    # Q1 collector: stack to TopMetal1 (c1)
    bx("Metal1", -31.9, Y_Q2 + 0.98, -30.1, Y_Q2 + 3.60)
    st(-31.9, Y_Q2 + 1.45, -30.1, Y_Q2 + 3.60, "Metal1", "TopMetal1")
    bx("TopMetal1", -32.0, -3.6, -30.0, Y_Q2 + 3.60)
    # Q1 base (in): Metal2 from the base pad to the cell's edge and up to RF
    b = q1["b"]
    bx("Metal2", X_LEFT, Y_Q2 - 2.10, -33.4 + 1.1, Y_Q2 - 1.02)
    bx("Metal2", -36.5, Y_Q2 - 2.10, -35.4, 25.0 - 0.15)
    # RF: rppd w=10 l=3.27 (92 ohm) above, bottom bar (in) at y 24.57..24.87
    XF, YF = -45.0, 25.0
    rppd(10, 3.27, sx * XF if sx > 0 else sx * (XF + 10.0), YF)
    bx("Metal1", -36.5, YF - 0.43, XF + 9.98, YF - 0.13)
    ct("Via1", -36.45, YF - 0.43, -35.45, YF - 0.13)
    # RF top bar (out of the other leg) up to its strap
    bx("Metal1", XF + 0.02, YF + 3.40, XF + 9.98, YF + 4.60)
    ct("Via1", XF + 0.5, YF + 3.85, XF + 9.5, YF + 4.55)
    ystrap = STRAP[OUT_OF[leg]]
    bx("Metal2", XF + 0.5, YF + 3.85, XF + 9.5, ystrap[1])
    ct("Via2", XF + 0.5, ystrap[0], XF + 9.5, ystrap[1])
    # input port
    label("Metal2", "in" + leg, min(sx * X_LEFT, sx * (X_LEFT + 1.0)), Y_Q2 - 2.10,
          max(sx * X_LEFT, sx * (X_LEFT + 1.0)), Y_Q2 - 1.02)
    return other


side(1, "p")
side(-1, "n")
# straps that reach the side blocks
strap("e1p", -32.0, XC0 + 3 * PITCH + 3.35 - 1.30)
strap("e1n", -(XC0 + 3 * PITCH + 3.35 - 1.30), 32.0)
strap("outn", -45.0, 45.0)
strap("outp", -45.0, 45.0)
strap("vb", X_LEFT, 46.5)
# Q1's rings joined to the Q2 row's ring strip
box("Metal1", -34.0, Y_Q2 - 3.13, 34.0, Y_Q2 - 2.63)
label("Metal3", "vb", X_LEFT, STRAP["vb"][0], X_LEFT + 1.0, STRAP["vb"][1])


# ---------------------------------------------------------------- trim bridge
# Right of the right-hand block, centred between the e2 straps: e2p's strap turns down to
# the bus under the bridge and e2n's up to the bus over it, 6.3 um each (equal wire).
# Leg k: rppd w=2^k l=0.6 (e2p side, below), sg13_hv_nmos of 2^k fingers of 8 um, rppd
# (e2n side, above). Fingers joined by Metal2 combs: drains (odd strips) at the bottom,
# sources (even strips) at the top; gates by a poly strap under the device, contacted at
# its right end, lead on Metal2 to the port at the cell's bottom edge.
YM = 6.8                                   # nmos origin: active y 6.8..14.8
BUS_P = (YM - 4.1, YM - 3.1)               # e2p bus 2.7..3.7
BUS_N = (YM + 10.1, YM + 11.1)             # e2n bus 16.9..17.9
XJ = 50.2
box("Metal3", XJ, BUS_P[0], XJ + 1.0, STRAP["e2p"][1])
box("Metal3", XJ, STRAP["e2n"][0], XJ + 1.0, BUS_N[1])
Y_BOTTOM = -34.0
cursor = 52.2
X_TGO = cursor - 0.9
for k in range(4):
    ng, wr = 2 ** k, 2 ** k
    wa = 0.30 + 0.83 * ng                  # active width
    left = min(0.0, (wa - wr) / 2 - 0.2)
    xm = cursor - left
    right = max(wa + 0.95, (wa + wr) / 2 + 0.2)
    cursor = xm + right + 1.5
    place("nmosHV", {"w": f"{8 * ng}u", "l": "0.45u", "ng": ng}, xm, YM)
    xr = xm + (wa - wr) / 2
    # strips: i even source (top comb), i odd drain (bottom comb)
    for i in range(ng + 1):
        c = xm + 0.15 + 0.83 * i
        if i % 2 == 0:
            box("Metal1", c - 0.15, YM + 7.30, c + 0.15, YM + 8.0)
            cuts("Via1", c - 0.15, YM + 7.30, c + 0.15, YM + 8.0)
        else:
            box("Metal1", c - 0.15, YM, c + 0.15, YM + 0.70)
            cuts("Via1", c - 0.15, YM, c + 0.15, YM + 0.70)
    box("Metal2", xm - 0.10, YM + 7.35, xm + wa + 0.10, YM + 8.0)
    box("Metal2", xm - 0.10, YM, xm + wa + 0.10, YM + 0.65)
    # gate strap and contact
    box("GatPoly", xm + 0.34, YM - 0.90, xm + 0.79 + 0.83 * (ng - 1), YM - 0.18)
    box("GatPoly", xm + 0.34, YM - 0.90, xm + wa + 1.00, YM - 0.50)
    cuts("Cont", xm + wa + 0.25, YM - 0.90, xm + wa + 0.95, YM - 0.50)
    box("Metal1", xm + wa + 0.25, YM - 0.95, xm + wa + 0.95, YM - 0.45)
    cuts("Via1", xm + wa + 0.25, YM - 0.95, xm + wa + 0.95, YM - 0.45)
    box("Metal2", xm + wa + 0.25, Y_BOTTOM, xm + wa + 0.95, YM - 0.45)
    label("Metal2", f"t{k}", xm + wa + 0.25, Y_BOTTOM, xm + wa + 0.95, Y_BOTTOM + 1.0)
    # upper resistor (e2n): bottom bar to the source comb, top bar to the e2n bus
    ya = YM + 9.3
    rppd(wr, 0.6, xr, ya)
    x1, x2 = max(xr + 0.02, xm), min(xr + wr - 0.02, xm + wa - 0.1)
    cuts("Via1", x1, ya - 0.43, x2, ya - 0.13)
    box("Metal2", x1, YM + 7.35, x2, ya - 0.13)
    box("Metal1", xr + 0.02, ya + 0.73, xr + wr - 0.02, BUS_N[1])
    stack(x1, BUS_N[0], x2, BUS_N[1], "Metal1", "Metal3")
    # lower resistor (e2p): top bar to the drain comb, bottom bar to the e2p bus
    yb = YM - 2.65
    rppd(wr, 0.6, xr, yb)
    cuts("Via1", x1, yb + 0.73, x2, yb + 1.03)
    box("Metal2", x1, yb + 0.73, x2, YM + 0.65)
    box("Metal1", xr + 0.02, BUS_P[0], xr + wr - 0.02, yb - 0.13)
    stack(x1, BUS_P[0], x2, BUS_P[1], "Metal1", "Metal3")
# thick oxide over the four devices and their gate straps
box("ThickGateOx", X_TGO, YM - 1.30, cursor - 1.5 + 0.4, YM + 8.52)
box("Metal3", XJ, BUS_P[0], cursor - 1.5, BUS_P[1])
box("Metal3", XJ, BUS_N[0], cursor - 1.5, BUS_N[1])
# guard ring of substrate contacts round the bridge, joined to the vss rail
X_RING = cursor
ptap(X_RIGHT_RAIL - 0.5, 0.6, X_RING + 0.8, 1.4)
box("Metal1", X_RIGHT_RAIL - 1.0, 0.0, X_RING + 0.8, 1.4)
ptap(49.0, 1.4, 49.8, 18.6)
ptap(X_RING, 1.4, X_RING + 0.8, 18.6)
ptap(49.0, 18.6, X_RING + 0.8, 19.4)

# ---------------------------------------------------------------- bottom band
# Under the vss rail: C1 (c1, left) and Cc (vcas, right), cap_cmim 25 x 25 um with their
# Metal5 plates on the bottom rail; R1, the cascode-base replica (RT, Qda, Qdb, RR)
# between them. c1 runs on TopMetal1; vcc comes down on Metal4 beside column 1, vcas on
# Metal4 between columns 1 and 2.
# bottom rail and the side straps that join it to the vss rail
box("Metal1", -42.0, Y_BOTTOM, 42.0, Y_BOTTOM + 3.0)
box("Metal2", -42.0, Y_BOTTOM, 42.0, Y_BOTTOM + 3.0)
box("Metal3", -42.0, Y_BOTTOM, 42.0, Y_BOTTOM + 3.0)
for x in range(-41, 38, 4):
    cuts("Via1", x, Y_BOTTOM + 0.3, x + 3.0, Y_BOTTOM + 2.7)
    cuts("Via2", x, Y_BOTTOM + 0.3, x + 3.0, Y_BOTTOM + 2.7)
ptap(-41.5, Y_BOTTOM + 0.6, 41.5, Y_BOTTOM + 2.4)
for x1 in (-42.0, 40.0):
    box("Metal3", x1, Y_BOTTOM, x1 + 2.0, 2.0)
# capacitors: Metal5 bottom plate (vss) stacked down to the bottom rail's Metal3
for xm5, name in ((-38.5, "C1"), (13.5, "Cc")):
    place("cmim", {"w": "25u", "l": "25u"}, xm5, -30.0)
    box("Metal5", xm5 - 0.6, Y_BOTTOM + 0.3, xm5 + 25.6, -30.0)
    stack(xm5 - 0.6, Y_BOTTOM + 0.3, xm5 + 25.6, Y_BOTTOM + 2.7, "Metal3", "Metal5")
# c1 on TopMetal1: both followers' collectors, C1's top plate, R1
box("TopMetal1", -32.0, -3.6, 32.0, -1.6)
box("TopMetal1", -30.0, -5.6, -28.0, -3.6)
# R1: rppd w=4 l=2.13 (156 ohm), vcc at the bottom bar, c1 at the top bar
rppd(4, 2.13, -9.0, -8.5)
box("Metal1", -8.98, -8.5 + 2.26, -5.02, -1.6)
stack(-8.5, -3.6, -5.5, -1.6, "Metal1", "TopMetal1")
box("Metal1", -8.98, -13.0, -5.02, -8.5 - 0.13)
stack(-8.98, -13.0, -5.02, -12.0, "Metal1", "Metal3")
# vcc: Metal4 from the vcc rail, Metal3 across the band
box("Metal4", -11.5, -13.0, -10.0, Y_VCC + 3.7)
cuts("Via3", -11.5, Y_VCC + 0.3, -10.0, Y_VCC + 3.7)
cuts("Via3", -11.5, -13.0, -10.0, -12.0)
box("Metal3", -11.5, -13.0, 4.2, -12.0)
# RT: rppd w=1 l=5.5 (vcc to vcas)
rppd(1, 5.5, 3.0, -19.0)
box("Metal1", 3.02, -19.0 + 5.63, 3.98, -12.0)
stack(3.02, -13.0, 3.98, -12.0, "Metal1", "Metal3")
# Qda (vcas to cda) and Qdb (cda to cdb), diode connected, Nx=1
qa = npn(1, 0.0, -24.0)
qb = npn(1, 8.0, -24.0)
for q, x in ((qa, 0.0), (qb, 8.0)):
    cuts("Via1", x - 0.9, -22.15, x + 0.9, -21.45)
    box("Metal2", x - 2.4, -22.15, x + 0.9, -21.45)
    box("Metal2", x - 2.4, -26.1, x - 1.3, -21.45)
# RT's bottom bar to Qda's collector
cuts("Via1", 3.02, -19.43, 3.98, -19.13)
box("Metal2", 0.9, -22.15, 3.98, -21.45)
box("Metal2", 3.02, -22.15, 3.98, -19.13)
# vcas: Metal4 from the strap down to Qda's collector, and across to Cc's top plate
box("Metal4", -0.5, -22.15, 0.5, STRAP["vcas"][1])
cuts("Via3", -0.5, STRAP["vcas"][0], 0.5, STRAP["vcas"][1])
stack(-0.9, -22.15, 0.9, -21.45, "Metal2", "Metal4")
box("Metal4", -0.5, -17.0, 11.5, -16.0)
stack(9.5, -17.0, 11.5, -15.0, "Metal4", "TopMetal1")
box("TopMetal1", 9.5, -17.0, 14.5, -15.0)
# cda: Qda's emitter to Qdb's collector on Metal3
cuts("Via2", -0.8, -24.6, 0.8, -23.4)
box("Metal3", -0.8, -24.6, 8.8, -23.4)
box("Metal3", 7.2, -24.6, 8.8, -21.45)
cuts("Via2", 7.2, -22.15, 8.8, -21.45)
box("Metal2", 7.2, -22.15, 8.9, -21.45)
# RR: rppd w=1 l=5 turned 90 degrees under Qdb: A (cdb) at x 7.87..8.13, B (vss) at 2.47..2.73
rppd(1, 5.0, 7.8, -29.6, rot=1)
box("Metal2", 7.85, -29.58, 8.6, -24.7)
box("Metal1", 7.85, -29.58, 8.6, -28.62)
cuts("Via1", 7.85, -29.58, 8.6, -28.62)
box("Metal1", 2.2, Y_BOTTOM + 2.0, 2.75, -28.62)
# replica rings to the bottom rail
box("Metal1", -3.0, Y_BOTTOM + 2.0, -2.5, -26.63)
box("Metal1", -3.0, -27.13, 11.0, -26.63)
box("Metal1", 10.5, Y_BOTTOM + 2.0, 11.0, -26.63)

ly.write(OUT)
print("wrote", OUT)
