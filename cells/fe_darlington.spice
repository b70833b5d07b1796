* fe_darlington
.subckt fe_darlington inp inn outp outn t0 t1 t2 t3 vb vcc vss

* input followers
* Nx=1: small input capacitance (Cbe bootstrapped, Cbc to the decoupled node c1)
XQ1p c1 inp e1p vss npn13G2 Nx=1
XQ1n c1 inn e1n vss npn13G2 Nx=1
* tails 0.8 mA: 8 units over 125 ohm rsil
XQt1p e1p vb et1p vss npn13G2 Nx=8
XRt1p et1p vss vss rsil w=1u l=16.6u
XQt1n e1n vb et1n vss npn13G2 Nx=8
XRt1n et1n vss vss rsil w=1u l=16.6u
* collector node: 156 ohm drops 0.25 V so Q1 stays under 1.6 V Vce at fast; 0.94 pF holds it
XR1 vcc c1 vss rppd w=4u l=2.13u
XC1 c1 vss cap_cmim w=25u l=25u

* output devices
* Nx=8 at 7 mA: the 2x current peak at 800 mVppd stays out of high injection
XQ2p c2p e1p e2p vss npn13G2 Nx=8
XQ2n c2n e1n e2n vss npn13G2 Nx=8
* RE 33 ohm rppd, not rsil: rsil's +3100 ppm/K would move Rin by 20 % over temperature
XREp e2p vss vss rppd w=20u l=2.27u
XREn e2n vss vss rppd w=20u l=2.27u

* cascodes
* same size as Q2 (R6)
XQ3p outn vcas c2p vss npn13G2 Nx=8
XQ3n outp vcas c2n vss npn13G2 Nx=8

* loads
* 75 ohm rppd, 10 um wide for 7 mA: output CM about 0.53 V below VCC
XRLp vcc outn vss rppd w=10u l=2.6u
XRLn vcc outp vss rppd w=10u l=2.6u

* feedback
* RF 92 ohm rppd: gain 1 - RF/Rin, 4 mA peak at 800 mVppd in
XRFp outn inp vss rppd w=10u l=3.27u
XRFn outp inn vss rppd w=10u l=3.27u

* cascode base
* replica of the input level (two diodes over RR, 0.3 mA from RT): tracks Vbe1 + Vbe2 + Ve2
XRT vcc vcas vss rppd w=1u l=5.5u
XQda vcas vcas cda vss npn13G2 Nx=1
XQdb cda cda cdb vss npn13G2 Nx=1
XRR cdb vss vss rppd w=1u l=5u
XCc vcas vss cap_cmim w=25u l=25u

* termination trim bridge
* leg k: two rppd halves of 225/2^k ohm around an hv nmos of 2^k x 8 um
XRb0a e2p b0a vss rppd w=1u l=0.6u
XM0 b0a t0 b0b vss sg13_hv_nmos w=8u l=0.45u ng=1
XRb0b b0b e2n vss rppd w=1u l=0.6u
XRb1a e2p b1a vss rppd w=2u l=0.6u
XM1 b1a t1 b1b vss sg13_hv_nmos w=16u l=0.45u ng=2
XRb1b b1b e2n vss rppd w=2u l=0.6u
XRb2a e2p b2a vss rppd w=4u l=0.6u
XM2 b2a t2 b2b vss sg13_hv_nmos w=32u l=0.45u ng=4
XRb2b b2b e2n vss rppd w=4u l=0.6u
XRb3a e2p b3a vss rppd w=8u l=0.6u
XM3 b3a t3 b3b vss sg13_hv_nmos w=64u l=0.45u ng=8
XRb3b b3b e2n vss rppd w=8u l=0.6u

* wire loads
* drawn (layout/fe_darlington.py): the extracted netlist carries them
.ends fe_darlington
