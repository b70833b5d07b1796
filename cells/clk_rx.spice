* CK8 receiver
.subckt clk_rx inp inn outp outn vb vcc vss
* termination: 50 ohm per leg, rppd 260 ohm/sq + 2 x 35 ohm.um heads: 6 um x 0.88 um
XRtp inp cm vss rppd w=6u l=0.88u
XRtn inn cm vss rppd w=6u l=0.88u
* CM divider 7 k / 18 k (0.72 VCC, 100 uA), rppd 1 um wide; the midpoint of the
* termination is a differential virtual ground, so 5 k of source does not load the clock
XRcm1 vcc cm vss rppd w=1u l=26.65u
XRcm2 cm vss vss rppd w=1u l=68.96u
* CM decoupling, 0.9 pF MIM (25 x 25 um): holds cm against the legs' CM ripple
XCcm cm vss cap_cmim w=25u l=25u
* pair: Nx=1 carries the whole 1.0 mA near peak fT (about 390 GHz at 1.2 mA, typical)
XQ1 outn inp te vss npn13G2 Nx=1
XQ2 outp inn te vss npn13G2 Nx=1
* loads: 0.3 V / 1.0 mA = 300 ohm; rppd 2 um wide: 260 x 2.04 / 2 + 35 = 300 ohm; it
* drives only the two clk_buf pairs (Nx 1) and 80 um of wire
XRl1 vcc outp vss rppd w=2u l=2.04u
XRl2 vcc outn vss rppd w=2u l=2.04u
* tail: 10 units of the bias line (1.0 mA): Nx=5 m=2, RE 1 k / 10 = 100 ohm rsil 1 x 13 um
XQt te vb et vss npn13G2 Nx=5 m=2
XRe et vss vss rsil w=1u l=13u
.ends clk_rx
