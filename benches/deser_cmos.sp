deser_cmos: deserialiser clock chain
Vcc vcc 0 'vcc'
Vcb vcb 0 'vcc'
Vdd vdd 0 'vdd'
Vkp skp 0 pulse('vcc-0.3' 'vcc' 100p 25p 25p 225p 500p)
Vkn skn 0 pulse('vcc' 'vcc-0.3' 100p 25p 25p 225p 500p)
Rkp skp hkp 375
Rkn skn hkn 375
Ckp hkp 0 30f
Ckn hkn 0 30f
XQbp vcb hkp kp 0 npn13G2 Nx=2
XQbn vcb hkn kn 0 npn13G2 Nx=2
Rbp kp 0 1.4k
Rbn kn 0 1.4k
Xk kp kn c2g vcc vdd 0 cml2cmos_l
* copy a
Xa1 c2g a1 vdd 0 cmos_div2
Xa2 a1 a2 vdd 0 cmos_div2
Xa3 a2 a3 vdd 0 cmos_div2
* copy b
Xb1 c2g b1 vdd 0 cmos_div2
Xb2 b1 b2 vdd 0 cmos_div2
Xb3 b2 b3 vdd 0 cmos_div2
.ic v(xb1.m)='vdd/2' v(xb1.s)='vdd/2' v(xb1.t)='vdd/2' v(xb1.xlm.x)='vdd/2' v(xb1.xls.x)='vdd/2'
.ic v(xb2.m)='vdd/2' v(xb2.s)='vdd/2' v(xb2.t)='vdd/2' v(xb2.xlm.x)='vdd/2' v(xb2.xls.x)='vdd/2'
.ic v(xb3.m)='vdd/2' v(xb3.s)='vdd/2' v(xb3.t)='vdd/2' v(xb3.xlm.x)='vdd/2' v(xb3.xls.x)='vdd/2'
* loads (both copies alike)
Xla1 0 a1 la1q0 la1q1 vdd 0 cmos_demux12
XLa1n la1x a1 0 0 sg13_lv_nmos w=8u l=0.13u ng=8
XLa1p la1x a1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
Cw_a1 a1 0 18f
Xla2 0 a2 la2q0 la2q1 vdd 0 cmos_demux12
XLa2n la2x a2 0 0 sg13_lv_nmos w=17u l=0.13u ng=17
XLa2p la2x a2 vdd vdd sg13_lv_pmos w=34u l=0.13u ng=17
Cw_a2 a2 0 30f
Xla3 0 a3 la3q0 la3q1 vdd 0 cmos_demux12
XLa3n la3x a3 0 0 sg13_lv_nmos w=35u l=0.13u ng=35
XLa3p la3x a3 vdd vdd sg13_lv_pmos w=70u l=0.13u ng=35
Cw_a3 a3 0 80f
Xlb1 0 b1 lb1q0 lb1q1 vdd 0 cmos_demux12
XLb1n lb1x b1 0 0 sg13_lv_nmos w=8u l=0.13u ng=8
XLb1p lb1x b1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
Cw_b1 b1 0 18f
Xlb2 0 b2 lb2q0 lb2q1 vdd 0 cmos_demux12
XLb2n lb2x b2 0 0 sg13_lv_nmos w=17u l=0.13u ng=17
XLb2p lb2x b2 vdd vdd sg13_lv_pmos w=34u l=0.13u ng=17
Cw_b2 b2 0 30f
Xlb3 0 b3 lb3q0 lb3q1 vdd 0 cmos_demux12
XLb3n lb3x b3 0 0 sg13_lv_nmos w=35u l=0.13u ng=35
XLb3p lb3x b3 vdd vdd sg13_lv_pmos w=70u l=0.13u ng=35
Cw_b3 b3 0 80f
* CK250's own output load (the logic's clock pin and 100 um): 20 fF
Cl_a3 a3 0 20f
Cl_b3 b3 0 20f
.tran 2p 14n 0 4p
.meas tran ta1r1 when v(a1)='vdd/2' rise=8
.meas tran ta1r2 when v(a1)='vdd/2' rise=9
.meas tran per_a1_ns param='1e9*(ta1r2-ta1r1)'
.meas tran ta2r1 when v(a2)='vdd/2' rise=4
.meas tran ta2r2 when v(a2)='vdd/2' rise=5
.meas tran per_a2_ns param='1e9*(ta2r2-ta2r1)'
.meas tran ta3r1 when v(a3)='vdd/2' rise=2
.meas tran ta3r2 when v(a3)='vdd/2' rise=3
.meas tran per_a3_ns param='1e9*(ta3r2-ta3r1)'
.meas tran tb1r1 when v(b1)='vdd/2' rise=8
.meas tran tb1r2 when v(b1)='vdd/2' rise=9
.meas tran per_b1_ns param='1e9*(tb1r2-tb1r1)'
.meas tran tb2r1 when v(b2)='vdd/2' rise=4
.meas tran tb2r2 when v(b2)='vdd/2' rise=5
.meas tran per_b2_ns param='1e9*(tb2r2-tb2r1)'
.meas tran tb3r1 when v(b3)='vdd/2' rise=2
.meas tran tb3r2 when v(b3)='vdd/2' rise=3
.meas tran per_b3_ns param='1e9*(tb3r2-tb3r1)'
* duty of the 1 GHz and 250 MHz clocks (both edges of the 1 GHz one sample 2 Gb/s data)
.meas tran ta1f1 when v(a1)='vdd/2' fall=8
.meas tran duty_1g_pct param='100*((ta1f1-ta1r1)/(ta1r2-ta1r1)-floor((ta1f1-ta1r1)/(ta1r2-ta1r1)))'
.meas tran ta3f1 when v(a3)='vdd/2' fall=2
.meas tran duty_250m_pct param='100*((ta3f1-ta3r1)/(ta3r2-ta3r1)-floor((ta3f1-ta3r1)/(ta3r2-ta3r1)))'
* the first divider's delay, converted 2 GHz falling edge to the next 1 GHz edge (the 1 GHz
* edges come once per 500 ps, so the delay is taken modulo 500 ps)
.meas tran tcf when v(c2g)='vdd/2' fall=14
.meas tran ta1x when v(a1)='vdd/2' cross=14
.meas tran div_delay_ps param='1e12*((ta1x-tcf)-500p*floor((ta1x-tcf)/500p))'
.meas tran i_vdd avg i(Vdd) from=6n to=14n
.end
