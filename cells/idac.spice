* idac
.subckt idac ofsp ofsn s u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 vb
+ vcc vdd vss ilsb=4u nu=15
* ---- local reference, one bias unit
XQr pref vb er vss npn13G2 Nx=1
XRr er vss vss rsil w=0.5u l=70u
* pmos diode W/L 160: low Vsg keeps the npn's Vbc under 0.35 V at slow_cold
XMpr pref pref vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
* pmos copy, 8*ilsb
XMpc nd pref vdd vdd sg13_lv_pmos w={80u*8*ilsb/100u} l=0.5u ng=2
* nmos diode, eight unit devices
XMnd nd nd vss vss sg13_lv_nmos w=2u l=1u ng=1 m=8
* ---- unit sinks, steered to isum or idump
* Each unit always conducts, so no sink drain collapses and recharges at a code step.
XMb0 nb0 nd vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XSb0 isum b0 nb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDb0 idump b0_n nb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIb0n b0_n b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIb0p b0_n b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMb1 nb1 nd vss vss sg13_lv_nmos w=2u l=1u ng=1 m=2
XSb1 isum b1 nb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XDb1 idump b1_n nb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XIb1n b1_n b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIb1p b1_n b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMb2 nb2 nd vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4
XSb2 isum b2 nb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
XDb2 idump b2_n nb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
XIb2n b2_n b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIb2p b2_n b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu0 nu0 nd vss vss sg13_lv_nmos w={nu>0?2u:0.15u} l=1u ng=1 m={nu>0?8:1}
XSu0 isum u0 nu0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>0?8:1}
XDu0 idump u0_n nu0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>0?8:1}
XIu0n u0_n u0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu0p u0_n u0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu1 nu1 nd vss vss sg13_lv_nmos w={nu>1?2u:0.15u} l=1u ng=1 m={nu>1?8:1}
XSu1 isum u1 nu1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>1?8:1}
XDu1 idump u1_n nu1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>1?8:1}
XIu1n u1_n u1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu1p u1_n u1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu2 nu2 nd vss vss sg13_lv_nmos w={nu>2?2u:0.15u} l=1u ng=1 m={nu>2?8:1}
XSu2 isum u2 nu2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>2?8:1}
XDu2 idump u2_n nu2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>2?8:1}
XIu2n u2_n u2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu2p u2_n u2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu3 nu3 nd vss vss sg13_lv_nmos w={nu>3?2u:0.15u} l=1u ng=1 m={nu>3?8:1}
XSu3 isum u3 nu3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>3?8:1}
XDu3 idump u3_n nu3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>3?8:1}
XIu3n u3_n u3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu3p u3_n u3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu4 nu4 nd vss vss sg13_lv_nmos w={nu>4?2u:0.15u} l=1u ng=1 m={nu>4?8:1}
XSu4 isum u4 nu4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>4?8:1}
XDu4 idump u4_n nu4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>4?8:1}
XIu4n u4_n u4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu4p u4_n u4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu5 nu5 nd vss vss sg13_lv_nmos w={nu>5?2u:0.15u} l=1u ng=1 m={nu>5?8:1}
XSu5 isum u5 nu5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>5?8:1}
XDu5 idump u5_n nu5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>5?8:1}
XIu5n u5_n u5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu5p u5_n u5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu6 nu6 nd vss vss sg13_lv_nmos w={nu>6?2u:0.15u} l=1u ng=1 m={nu>6?8:1}
XSu6 isum u6 nu6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>6?8:1}
XDu6 idump u6_n nu6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>6?8:1}
XIu6n u6_n u6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu6p u6_n u6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu7 nu7 nd vss vss sg13_lv_nmos w={nu>7?2u:0.15u} l=1u ng=1 m={nu>7?8:1}
XSu7 isum u7 nu7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>7?8:1}
XDu7 idump u7_n nu7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>7?8:1}
XIu7n u7_n u7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu7p u7_n u7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu8 nu8 nd vss vss sg13_lv_nmos w={nu>8?2u:0.15u} l=1u ng=1 m={nu>8?8:1}
XSu8 isum u8 nu8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>8?8:1}
XDu8 idump u8_n nu8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>8?8:1}
XIu8n u8_n u8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu8p u8_n u8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu9 nu9 nd vss vss sg13_lv_nmos w={nu>9?2u:0.15u} l=1u ng=1 m={nu>9?8:1}
XSu9 isum u9 nu9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>9?8:1}
XDu9 idump u9_n nu9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>9?8:1}
XIu9n u9_n u9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu9p u9_n u9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu10 nu10 nd vss vss sg13_lv_nmos w={nu>10?2u:0.15u} l=1u ng=1 m={nu>10?8:1}
XSu10 isum u10 nu10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>10?8:1}
XDu10 idump u10_n nu10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>10?8:1}
XIu10n u10_n u10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu10p u10_n u10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu11 nu11 nd vss vss sg13_lv_nmos w={nu>11?2u:0.15u} l=1u ng=1 m={nu>11?8:1}
XSu11 isum u11 nu11 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>11?8:1}
XDu11 idump u11_n nu11 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>11?8:1}
XIu11n u11_n u11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu11p u11_n u11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu12 nu12 nd vss vss sg13_lv_nmos w={nu>12?2u:0.15u} l=1u ng=1 m={nu>12?8:1}
XSu12 isum u12 nu12 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>12?8:1}
XDu12 idump u12_n nu12 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>12?8:1}
XIu12n u12_n u12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu12p u12_n u12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu13 nu13 nd vss vss sg13_lv_nmos w={nu>13?2u:0.15u} l=1u ng=1 m={nu>13?8:1}
XSu13 isum u13 nu13 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>13?8:1}
XDu13 idump u13_n nu13 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>13?8:1}
XIu13n u13_n u13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu13p u13_n u13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMu14 nu14 nd vss vss sg13_lv_nmos w={nu>14?2u:0.15u} l=1u ng=1 m={nu>14?8:1}
XSu14 isum u14 nu14 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>14?8:1}
XDu14 idump u14_n nu14 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={nu>14?8:1}
XIu14n u14_n u14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIu14p u14_n u14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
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
* ---- sign levels, VCC-0.65 V on and VCC-1.0 V off
* common drop 26 kohm: the off steering device under 1.6 V Vce at fast
XRgc vcc gtop vss rhigh w=0.5u l=7.9u
* side loads 14 kohm, 0.35 V swing
XRgp gtop gp vss rhigh w=0.5u l=4.2u
XRgn gtop gn vss rhigh w=0.5u l=4.2u
* steering pair: s high selects QP
XQgs gn sbuf ge vss npn13G2 Nx=1
XQgb gp sneg ge vss npn13G2 Nx=1
* tail 20 kohm rhigh, about 25 uA (an npn tail would saturate here)
XRge ge vss vss rhigh w=0.5u l=6.05u
* s buffered, one small gate on the logic's net
XMi1n sneg s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi1p sneg s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMi2n sbuf sneg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi2p sbuf sneg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends idac
