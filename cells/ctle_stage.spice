* ctle_stage
.subckt ctle_stage inp inn outp outn c0 c1 c2 c3 cal vb vcc vss

* loads
* 124 ohm rppd, 6 um wide for 2 mA: output CM VCC - 0.25 V
XRL1 vcc outn vss rppd w=6u l=2.6u
XRL2 vcc outp vss rppd w=6u l=2.6u

* input pair
* Nx=4: 0.5 mA a finger at rest, 1 mA at full steering, small Cbc on the previous stage
XQ1 outn inp e1 vss npn13G2 Nx=4
XQ2 outp inn e2 vss npn13G2 Nx=4

* split tails
* 2 mA each: 20 units over 50 ohm rsil (the bias line's ratio)
XQT1 e1 vb t1 vss npn13G2 Nx=10 m=2
XRT1 t1 vss vss rsil w=4u l=27.3u
XQT2 e2 vb t2 vss npn13G2 Nx=10 m=2
XRT2 t2 vss vss rsil w=4u l=27.3u

* degeneration
* RS 264 ohm rppd: DC gain -2 dB a stage (the gain plan's h0), boost ceiling (re + RS/2) / re
XRS e1 e2 vss rppd w=4u l=3.78u

* CS legs
* cap_cmim, unit 26 fF; weights 1, 2, 4 and 7.5 (c3 just over 1 + 2 + 4, so code 8 follows
* code 7 with no hole); hv nmos 2.9 um per unit, source at vss, Vgs = VCC when on
XC1_0 e1 b1_0 cap_cmim w=4.16u l=4.16u
XC2_0 e2 b2_0 cap_cmim w=4.16u l=4.16u
XM1_0 b1_0 c0 vss vss sg13_hv_nmos w=2.89u l=0.45u ng=1
XM2_0 b2_0 c0 vss vss sg13_hv_nmos w=2.89u l=0.45u ng=1
* weight 2
XC1_1 e1 b1_1 cap_cmim w=5.89u l=5.89u
XC2_1 e2 b2_1 cap_cmim w=5.89u l=5.89u
XM1_1 b1_1 c1 vss vss sg13_hv_nmos w=5.78u l=0.45u ng=2
XM2_1 b2_1 c1 vss vss sg13_hv_nmos w=5.78u l=0.45u ng=2
* weight 4
XC1_2 e1 b1_2 cap_cmim w=8.33u l=8.33u
XC2_2 e2 b2_2 cap_cmim w=8.33u l=8.33u
XM1_2 b1_2 c2 vss vss sg13_hv_nmos w=11.56u l=0.45u ng=4
XM2_2 b2_2 c2 vss vss sg13_hv_nmos w=11.56u l=0.45u ng=4
* weight 7.5 (195 fF)
XC1_3 e1 b1_3 cap_cmim w=11.40u l=11.40u
XC2_3 e2 b2_3 cap_cmim w=11.40u l=11.40u
XM1_3 b1_3 c3 vss vss sg13_hv_nmos w=21.67u l=0.45u ng=7
XM2_3 b2_3 c3 vss vss sg13_hv_nmos w=21.67u l=0.45u ng=7

* cal steering pair
* Nx=4 like the input pair (same offset statistics); off, it adds only its Cbc and reverse Cbe
XQc1 outn k ec1 vss npn13G2 Nx=4
XQc2 outp k ec2 vss npn13G2 Nx=4
* 77 ohm rppd carries the tail current only in cal: its 0.15 V keeps the tails under 1.6 V
* Vce with k at VCC (fast); out of cal no current flows, so no bias moves
XRc1 ec1 e1 vss rppd w=4u l=0.9u
XRc2 ec2 e2 vss rppd w=4u l=0.9u

* k driver
* its pull-down goes to kl, not vss, so the off pair's reverse Vbe stays near 1 V;
* the pmos carries the pair's base current in cal (about 10 uA)
XMk1 k calb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=2
XMk2 k calb kl vss sg13_hv_nmos w=1u l=0.45u ng=1
* kl = VCC/4, rhigh divider, 20 uA
XRk1 vcc kl vss rhigh w=0.5u l=35u
XRk2 kl vss vss rhigh w=0.5u l=11.5u
* cal inverter, minimum hv devices
XMci1 calb cal vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
XMci2 calb cal vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* wire loads
* emitter nets across the CS array, about 40 um each
Cw_e1 e1 vss 6f
Cw_e2 e2 vss 6f
.ends ctle_stage
