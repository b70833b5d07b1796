* level_shift
.subckt level_shift a y vcc vdd vss

* complement
* lv inverter, minimum devices
XMia ab a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMib ab a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* pull-downs
* hv nmos with only VDD on the gate: 8x stronger than the pull-ups they overpower
XMn1 n1 a vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XMn2 n2 ab vss vss sg13_hv_nmos w=4u l=0.45u ng=2

* cross-coupled pull-ups
* narrow and long, so a pull-down wins at slow_cold
XMp1 n1 n2 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1
XMp2 n2 n1 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1

* output inverter
* drives up to about 100 fF of hv gates and wire
XMo1 y n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMo2 y n1 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
.ends level_shift
