* CMOS divide-by-two
.subckt cmos_div2 ck y vdd vss
* local clock phases for the two latches
XMcn1 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcp1 ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMcn2 ckd ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcp2 ckd ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* master open while ck high, slave open while ck low: s follows t at each falling edge
XLm t m ckd ckb vdd vss cmos_div2_lat
XLs m s ckb ckd vdd vss cmos_div2_lat
* toggle: t = not s
XMtn t s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMtp t s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* output buffer, taper about 4: 1/2 -> 4/8 -> 12/24 um (y = not s)
XMb1n y1 s vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMb1p y1 s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMb2n y2 y1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMb2p y2 y1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMb3n y y2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XMb3p y y2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
.ends cmos_div2

* cmos_div2_lat: inverting static latch, open (q = not d) while en = 1 (enb = 0).
.subckt cmos_div2_lat d q en enb vdd vss
* transmission gate, 0.5/1 um: the 2 GHz input leaves 250 ps per half period
XMtn d en x vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMtp d enb x vdd sg13_lv_pmos w=1u l=0.13u ng=1
* forward inverter
XMin q x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMip q x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* clocked feedback inverter, minimum size
XMfp1 f1 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfp2 x en f1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfn2 x enb f2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMfn1 f2 q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends cmos_div2_lat
