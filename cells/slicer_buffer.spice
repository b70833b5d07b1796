* slicer_buffer
.subckt slicer_buffer inp inn outp outn vb vcc vss

* loads
* 124 ohm rppd, 6 um wide for 2 mA: output CM VCC - 0.25 V
XRL1 vcc outn vss rppd w=6u l=2.6u
XRL2 vcc outp vss rppd w=6u l=2.6u

* input pair
* Nx=4: 0.5 mA a finger at rest, 1 mA at full steering
XQ1 outn inp e1 vss npn13G2 Nx=4
XQ2 outp inn e2 vss npn13G2 Nx=4

* split tails
* 2 mA each: 20 units over 50 ohm rsil (the bias line's ratio)
XQT1 tc1 vb t1 vss npn13G2 Nx=10 m=2
XRT1 t1 vss vss rsil w=4u l=27.3u
XQT2 tc2 vb t2 vss npn13G2 Nx=10 m=2
XRT2 t2 vss vss rsil w=4u l=27.3u
* 77 ohm rppd drops 0.15 V: the emitters follow the input, so 900 mVppd in at fast would
* put the tails at 1.64 V Vce without it
XRC1 e1 tc1 vss rppd w=4u l=0.9u
XRC2 e2 tc2 vss rppd w=4u l=0.9u

* degeneration
* RS 245 ohm rhigh against rppd loads: -1.6 dB typical (the gain plan's h0); rhigh's
* spread (+-25 %, -2300 ppm/K) lowers the gain at slow_cold and raises it at fast, against
* the front end's
XRS e1 e2 vss rhigh w=8u l=1.32u
* CS 77 fF a side: zero near 17 GHz typical, 12 GHz at slow_cold where RS is 30 % higher
XC1 e1 vss cap_cmim w=7.16u l=7.16u
XC2 e2 vss cap_cmim w=7.16u l=7.16u
.ends slicer_buffer
