* mux_latch: speculation 2:1 CML mux followed by a CML latch on its own phase (R1).
* out = (sp > sn) ? a : b, passed while ckp > ckn (transparent) and held while ckp < ckn
* (the latch closes on the falling edge of ckp - ckn). In the lane: mux_latch E takes
* a = E+ (threshold +h1), b = E- (-h1), select = DO, clock CK8; mux_latch O takes O+/O-,
* select = DE, clock CKB (ckp/ckn swapped). Previous bit 1 (sp high) selects a, the +h1
* slicer.
* fa / fb (lv level, 0 or VDD): fa high forces a, fb high forces b, both low = normal (R4).
* Ports: ap an bp bn (H level, from two slicers), sp sn (H level, the other mux_latch's
*        output; shifted down inside by one emitter follower), fa fb (lv), ckp ckn (L level),
*        outp outn (H level), vb (bias line); supplies vcc vdd vss.
* Currents (typical): mux 0.7 mA, latch 1.1 mA, select followers 2 x 0.1 mA: 2.0 mA from
* vcc; fa or fb high adds about 0.8 mA (calibration only).
* Sized for: data from the slicer (333 ohm source, H level); output into the other
* mux_latch's select follower, one demux12 data pair (1.5 mA, Nx 2-4, ~25 fF) and 200 um
* of wire (30 fF, Cw in lane/). Internal nets are under 20 um: no Cw here.
.subckt mux_latch ap an bp bn sp sn fa fb ckp ckn outp outn vb vcc vdd vss
* ---- select level shift: follower (100 uA unit sink) plus 1 kohm drop puts the select
* pair's bases near VCC-1.05 V, one level below the data pairs
XQe1 vcc sp sep vss npn13G2 Nx=1
XQe2 vcc sn sen vss npn13G2 Nx=1
* 1 kohm rppd in each follower: 0.1 V in normal use, 0.6 to 1 V when forced
XRs1 sep ssp vss rppd w=1u l=3.62u
XRs2 sen ssn vss rppd w=1u l=3.62u
* follower sinks: one bias unit each (Nx=1 over 979 ohm rsil)
XQe3 ssp vb ee3 vss npn13G2 Nx=1
XRe3 ee3 vss vss rsil w=0.5u l=70u
XQe4 ssn vb ee4 vss npn13G2 Nx=1
XRe4 ee4 vss vss rsil w=0.5u l=70u
* ---- force (R4): fa pulls ~0.8 mA more through ssn's 1 kohm, so ssn sits >= 0.28 V under
* ssp at every corner and a is selected whatever sp/sn do; fb does the same to ssp.
* lv nmos switch (gate at VDD, 0.7 V overdrive at slow_cold) under an npn whose base on vdd
* keeps the switch's drain below 0.5 V and the npn's Vce under 1.6 V when off
XQfa ssn vdd cfa vss npn13G2 Nx=1
XMfa cfa fa rfa vss sg13_lv_nmos w=4u l=0.13u ng=2
* 450 ohm rsil: (vdd - Vbe) / R = 0.6 to 1.0 mA over the corners
XRfa rfa vss vss rsil w=1u l=63u
XQfb ssp vdd cfb vss npn13G2 Nx=1
XMfb cfb fb rfb vss sg13_lv_nmos w=4u l=0.13u ng=2
XRfb rfb vss vss rsil w=1u l=63u
* ---- mux, 0.7 mA: two data pairs on shared 430 ohm loads, select pair below
XQa1 mxn ap ea vss npn13G2 Nx=1
XQa2 mxp an ea vss npn13G2 Nx=1
XQb1 mxn bp eb vss npn13G2 Nx=1
XQb2 mxp bn eb vss npn13G2 Nx=1
* select pair: ssp high selects a
XQsa ea ssp es vss npn13G2 Nx=1
XQsb eb ssn es vss npn13G2 Nx=1
* tail N=7: Nx=7, 979/7 = 139.9 ohm rsil, 2 um wide
XQst es vb est vss npn13G2 Nx=7
XRst est vss vss rsil w=2u l=38.9u
* loads 430 ohm rppd: 0.3 V per side (H level) into the latch's track pair
XRm1 vcc mxp vss rppd w=1u l=1.4u
XRm2 vcc mxn vss rppd w=1u l=1.4u
* ---- latch, 1.1 mA: transparent while ckp is high, holds while ckn is high
XQl1 outn mxp lt vss npn13G2 Nx=1
XQl2 outp mxn lt vss npn13G2 Nx=1
XQl3 outn outp ll vss npn13G2 Nx=1
XQl4 outp outn ll vss npn13G2 Nx=1
XQl5 lt ckp lcl vss npn13G2 Nx=1
XQl6 ll ckn lcl vss npn13G2 Nx=1
* tail N=11: Nx=10, m=1 plus Nx=1 (11 units), 979/11 = 89 ohm rsil, 4 um wide
XQlt lcl vb lte vss npn13G2 Nx=10
XQlt2 lcl vb lte vss npn13G2 Nx=1
XRlt lte vss vss rsil w=4u l=49.7u
* loads 273 ohm rppd: 0.3 V per side at 1.1 mA; drives ~60 fF at tau ~16 ps
XRl1 vcc outp vss rppd w=1u l=0.79u
XRl2 vcc outn vss rppd w=1u l=0.79u
.ends mux_latch
