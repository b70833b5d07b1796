* idac
* error threshold: sign, 15 unary eights, three binary bits
.subckt idac ofsp ofsn s u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 vb vcc vdd vss ilsb=3.7u md=64
Xcore ofsp ofsn s isum idump nd vb vcc vdd vss idac_core ilsb={ilsb} md={md}
* binary units 1, 2, 4
Xb0 isum idump b0 nd vdd vss idac_unit mu=1
Xb1 isum idump b1 nd vdd vss idac_unit mu=2
Xb2 isum idump b2 nd vdd vss idac_unit mu=4
* unary units, eight LSBs each
Xu0 isum idump u0 nd vdd vss idac_unit mu=8
Xu1 isum idump u1 nd vdd vss idac_unit mu=8
Xu2 isum idump u2 nd vdd vss idac_unit mu=8
Xu3 isum idump u3 nd vdd vss idac_unit mu=8
Xu4 isum idump u4 nd vdd vss idac_unit mu=8
Xu5 isum idump u5 nd vdd vss idac_unit mu=8
Xu6 isum idump u6 nd vdd vss idac_unit mu=8
Xu7 isum idump u7 nd vdd vss idac_unit mu=8
Xu8 isum idump u8 nd vdd vss idac_unit mu=8
Xu9 isum idump u9 nd vdd vss idac_unit mu=8
Xu10 isum idump u10 nd vdd vss idac_unit mu=8
Xu11 isum idump u11 nd vdd vss idac_unit mu=8
Xu12 isum idump u12 nd vdd vss idac_unit mu=8
Xu13 isum idump u13 nd vdd vss idac_unit mu=8
Xu14 isum idump u14 nd vdd vss idac_unit mu=8
.ends idac

* h1: sign, 7 unary eights, three binary bits
.subckt idac_h1 ofsp ofsn s u0 u1 u2 u3 u4 u5 u6 b0 b1 b2 vb vcc vdd vss ilsb=3.7u md=32
Xcore ofsp ofsn s isum idump nd vb vcc vdd vss idac_core ilsb={ilsb} md={md}
* binary units 1, 2, 4
Xb0 isum idump b0 nd vdd vss idac_unit mu=1
Xb1 isum idump b1 nd vdd vss idac_unit mu=2
Xb2 isum idump b2 nd vdd vss idac_unit mu=4
* unary units, eight LSBs each
Xu0 isum idump u0 nd vdd vss idac_unit mu=8
Xu1 isum idump u1 nd vdd vss idac_unit mu=8
Xu2 isum idump u2 nd vdd vss idac_unit mu=8
Xu3 isum idump u3 nd vdd vss idac_unit mu=8
Xu4 isum idump u4 nd vdd vss idac_unit mu=8
Xu5 isum idump u5 nd vdd vss idac_unit mu=8
Xu6 isum idump u6 nd vdd vss idac_unit mu=8
.ends idac_h1

* offset trim: sign, 3 unary eights, three binary bits
.subckt idac_ofs ofsp ofsn s u0 u1 u2 b0 b1 b2 vb vcc vdd vss ilsb=2.1u md=16
Xcore ofsp ofsn s isum idump nd vb vcc vdd vss idac_core ilsb={ilsb} md={md}
* binary units 1, 2, 4
Xb0 isum idump b0 nd vdd vss idac_unit mu=1
Xb1 isum idump b1 nd vdd vss idac_unit mu=2
Xb2 isum idump b2 nd vdd vss idac_unit mu=4
* unary units, eight LSBs each
Xu0 isum idump u0 nd vdd vss idac_unit mu=8
Xu1 isum idump u1 nd vdd vss idac_unit mu=8
Xu2 isum idump u2 nd vdd vss idac_unit mu=8
.ends idac_ofs

* unit sink, steered to isum or idump
* Each unit always conducts, so no sink drain collapses and recharges at a code step.
.subckt idac_unit isum idump u nd vdd vss mu=1
XMs ns nd vss vss sg13_lv_nmos w=2u l=1u ng=1 m={mu}
XSs isum u ns vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={mu}
XDs idump u_n ns vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={mu}
XIn u_n u vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIp u_n u vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends idac_unit

* reference, dump, cascode and sign steering, shared by every idac
.subckt idac_core ofsp ofsn s isum idump nd vb vcc vdd vss ilsb=4u md=8
* ---- local reference, one bias unit
XQr pref vb er vss npn13G2 Nx=1
XRr er vss vss rsil w=0.5u l=70u
* pmos diode W/L 160: low Vsg keeps the npn's Vbc under 0.35 V at slow_cold
XMpr pref pref vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
* pmos copy, md*ilsb
XMpc nd pref vdd vdd sg13_lv_pmos w={80u*md*ilsb/100u} l=0.5u ng={md/4}
* nmos diode, md unit devices
* The diode alone charges the units' shared gate line after power-up and after a code step's
* kick, so md grows with the units it drives (16, 32 and 64 for 31, 63 and 127 LSBs). With
* eight, the error DAC took 25 ns at typical to come within 1 % after a supply ramp.
XMnd nd nd vss vss sg13_lv_nmos w=2u l=1u ng=1 m={md}
* dump held at vdd - Vbe, like isum
XQd vdd vdd idump vss npn13G2 Nx=1
* keep-alive sinks, ilsb/8 each
* Neither isum nor idump may float at zero current; the 1/8 LSB on isum is trimmed out.
XMka isum nd vss vss sg13_lv_nmos w=0.25u l=1u ng=1
XMkb idump nd vss vss sg13_lv_nmos w=0.25u l=1u ng=1

* ---- cascode: isum at vdd - Vbe, lv switches under 0.5 V
XQ2 sum vdd isum vss npn13G2 Nx=1
* ---- sign pair
XQP ofsp gp sum vss npn13G2 Nx=1
XQN ofsn gn sum vss npn13G2 Nx=1
* ---- sign levels, VCC-0.6 V on and VCC-0.9 V off
* common drop 26 kohm: the off sign device's base 0.3 V under the on one's, both under 1.6 V Vce at fast
XRgc vcc gtop vss rhigh w=0.5u l=7.9u
* side loads 14 kohm, 0.3 V swing
XRgp gtop gp vss rhigh w=0.5u l=4.2u
XRgn gtop gn vss rhigh w=0.5u l=4.2u

* ---- steering pair: s high selects QP
* The bases swing 0.1 V either side of 0.55 VCC instead of rail to rail, so ge stays one Vbe
* under them (0.6 to 0.8 V) and the off collector no more than 1.4 V above it. Each base's
* divider filters the inverters' skew, so ge does not fall while the bases cross.
XQgs gn bs ge vss npn13G2 Nx=1
XQgb gp bn ge vss npn13G2 Nx=1
* tail 33 kohm rhigh, about 22 uA
XRge ge vss vss rhigh w=0.5u l=9.9u
* base dividers: 0.51 VCC + 0.17 of the logic level, 10 kohm
* At 30 kohm the bases made a sign change settle in 0.73 ns instead of 0.48 ns (2 %).
XRs1 vcc bs vss rhigh w=0.5u l=5.93u
XRs2 sbuf bs vss rhigh w=0.5u l=18.17u
XRs3 bs vss vss rhigh w=0.5u l=9.37u
XRn1 vcc bn vss rhigh w=0.5u l=5.93u
XRn2 sneg bn vss rhigh w=0.5u l=18.17u
XRn3 bn vss vss rhigh w=0.5u l=9.37u

* ---- s buffered, one small gate on the logic's net
XMi1n sneg s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi1p sneg s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMi2n sbuf sneg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi2p sbuf sneg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends idac_core
