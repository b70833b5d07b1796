* CML-to-CMOS converter
.subckt cml2cmos inp inn y vcc vdd vss
* followers: Nx=1 at about 130 uA, Vce = VCC - H + Vbe <= 1.2 V
XQfp vcc inp ep vss npn13G2 Nx=1
XQfn vcc inn en vss npn13G2 Nx=1
* divider 5.5 k over 6.0 k (rppd, 260 ohm/sq at 0.5 um): the follower's pull-down too,
* 1.55 V / 11.5 k = 135 uA; amplifier CM 0.52 x 1.55 = 0.8 V typical
XR1p ep ap vss rppd w=0.5u l=10.6u
XR2p ap vss vss rppd w=0.5u l=11.5u
XR1n en an vss rppd w=0.5u l=10.6u
XR2n an vss vss rppd w=0.5u l=11.5u
* speed-up capacitors across the upper legs: 40 fF against the amplifier's 4 fF input and
* the divider's own capacitance, edges at 0.85 of full swing; 5.2 x 5.2 um MIM
XC1p ep ap cap_cmim w=5.2u l=5.2u
XC1n en an cap_cmim w=5.2u l=5.2u
Xa ap an y vdd vss cml2cmos_amp
.ends cml2cmos

.subckt cml2cmos_l inp inn y vcc vdd vss
* shared collector diode, one Vbe under VCC: Vce of the followers <= 1.2 V at fast with the
* clock's low CM; it carries both followers' 2 x 100 uA
XQc vcc vcc cc vss npn13G2 Nx=2
* followers, Nx=1, 100 uA into 5.2 k (rppd 0.5 x 10 um) at 0.5 to 0.8 V
XQfp cc inp ep vss npn13G2 Nx=1
XQfn cc inn en vss npn13G2 Nx=1
XRep ep vss vss rppd w=0.5u l=10u
XRen en vss vss rppd w=0.5u l=10u
* coupling capacitors, 100 fF (8.2 x 8.2 um MIM): 0.95 of the swing reaches the amplifier
XCp ep ap cap_cmim w=8.2u l=8.2u
XCn en an cap_cmim w=8.2u l=8.2u
* input bias 0.67 VDD from a 26 k + 52 k rppd divider (15 uA), then 10 k into each input:
* 100 fF x 10 k = 1 ns (160 MHz corner), the 2 GHz clock sees no droop, a start settles in 5 ns
XRt vdd vr vss rppd w=0.5u l=50u
XRb vr vss vss rppd w=0.5u l=100u
XCr vr vss cap_cmim w=8.2u l=8.2u
XRip vr ap vss rppd w=0.5u l=19u
XRin vr an vss rppd w=0.5u l=19u
Xa ap an y vdd vss cml2cmos_amp
.ends cml2cmos_l

* cml2cmos_amp: nmos differential pair with a pmos mirror load (1.2 V) and output
* inverters; o follows ap - an. Input range about 0.65 to 1.0 V at slow_cold.
.subckt cml2cmos_amp ap an y vdd vss
* tail reference: 50 uA from VDD through 12 k (rppd 0.5 x 23 um) into a diode, mirrored x4
XRb vdd nb vss rppd w=0.5u l=23u
XMb nb nb vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XM5 tn nb vss vss sg13_lv_nmos w=4u l=0.26u ng=2
* pair: 2 um, steered fully by the 0.26 V (DC) to 0.5 V (edge) differential input
XM1 d1 ap tn vss sg13_lv_nmos w=2u l=0.13u ng=2
XM2 o an tn vss sg13_lv_nmos w=2u l=0.13u ng=2
* mirror load: 3 um pmos, 200 uA at about 0.45 V of Vsg
XM3 d1 d1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM4 o d1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* output: two inverters, the last sized for a cmos_div2 or cmos_demux12 input and 40 um
XMi1n o1 o vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMi1p o1 o vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMi2n y o1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMi2p y o1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends cml2cmos_amp
