* level_shift: 1.2 V CMOS level to a 0 / VCC level for sg13_hv gates (FE trim, CTLE codes, cal).
* a (0 / VDD from the logic) -> y (0 / VCC), same sense: a = 1 gives y = VCC.
* Static: a cross-coupled hv pmos latch pulled by hv nmos whose gates see VDD; once settled
* one side of every pair is off, so no DC current flows (leakage only).
* Ports: a (lv code in), y (hv code out), vcc (2.5 V), vdd (1.2 V), vss.
.subckt level_shift a y vcc vdd vss
* lv inverter gives the complement for the second pull-down; minimum devices, static load
XMia ab a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMib ab a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* pull-downs: hv nmos with only VDD on the gate (1.14 V at slow_cold, about 0.35 V over
* threshold), so they are made 8x stronger than the pull-ups they must overpower
XMn1 n1 a vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XMn2 n2 ab vss vss sg13_hv_nmos w=4u l=0.45u ng=2
* cross-coupled pull-ups: narrow and long so a pull-down wins at slow_cold
XMp1 n1 n2 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1
XMp2 n2 n1 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1
* output inverter on VCC: isolates the latch from the hv gates it drives (up to about
* 100 fF of switch gates and wire); y = not n1 = a
XMo1 y n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMo2 y n1 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
.ends level_shift
