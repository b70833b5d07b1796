* mux_latch
.subckt mux_latch ap an bp bn sp sn fa fb ckp ckn outp outn vb vcc vdd vss
* ---- select level shift to VCC-1.05 V
XQe1 vcc sp sep vss npn13G2 Nx=1
XQe2 vcc sn sen vss npn13G2 Nx=1
* 1 kohm drop, 0.6 to 1 V when forced
XRs1 sep ssp vss rppd w=1u l=3.62u
XRs2 sen ssn vss rppd w=1u l=3.62u
* follower sinks, 15 kohm rhigh, about 0.1 mA
* A resistor sink has no Vce limit: an npn sink here sat at 1.6 V Vce at fast.
XRe3 ssp vss vss rhigh w=0.5u l=4.55u
XRe4 ssn vss vss rhigh w=0.5u l=4.55u
* ---- force (R4): fa pulls ssn 0.28 V or more under ssp
* npn cascode on vdd: switch drain under 0.5 V, Vce under 1.6 V when off
XQfa ssn vdd cfa vss npn13G2 Nx=1
XMfa cfa fa rfa vss sg13_lv_nmos w=4u l=0.13u ng=2
* 450 ohm rsil, 0.6 to 1.0 mA
XRfa rfa vss vss rsil w=1u l=63u
XQfb ssp vdd cfb vss npn13G2 Nx=1
XMfb cfb fb rfb vss sg13_lv_nmos w=4u l=0.13u ng=2
XRfb rfb vss vss rsil w=1u l=63u
* ---- mux, 0.7 mA
XQa1 mxn ap ea vss npn13G2 Nx=1
XQa2 mxp an ea vss npn13G2 Nx=1
XQb1 mxn bp eb vss npn13G2 Nx=1
XQb2 mxp bn eb vss npn13G2 Nx=1
* select pair: ssp high selects a
XQsa ea ssp es vss npn13G2 Nx=1
XQsb eb ssn es vss npn13G2 Nx=1
* tail N=7
XQst es vb est vss npn13G2 Nx=7
XRst est vss vss rsil w=2u l=38.9u
* loads 430 ohm, 0.3 V per side
XRm1 vcc mxp vss rppd w=1u l=1.4u
XRm2 vcc mxn vss rppd w=1u l=1.4u
* ---- latch, 1.1 mA: transparent while ckp is high
XQl1 outn mxp lt vss npn13G2 Nx=1
XQl2 outp mxn lt vss npn13G2 Nx=1
XQl3 outn outp ll vss npn13G2 Nx=1
XQl4 outp outn ll vss npn13G2 Nx=1
XQl5 lt ckp lcl vss npn13G2 Nx=1
XQl6 ll ckn lcl vss npn13G2 Nx=1
* tail N=11
XQlt lcl vb lte vss npn13G2 Nx=10
XQlt2 lcl vb lte vss npn13G2 Nx=1
XRlt lte vss vss rsil w=4u l=49.7u
* loads 273 ohm, 0.3 V per side
XRl1 vcc outp vss rppd w=1u l=0.79u
XRl2 vcc outn vss rppd w=1u l=0.79u
.ends mux_latch
