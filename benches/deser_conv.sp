deser_conv: CML-to-CMOS converters
.param dcm=0
.param vhi='vcc+dcm' vlo='vcc-0.3+dcm'
Vcc vcc 0 'vcc'
Vcc2 vcc2 0 'vcc'
Vdd vdd 0 'vdd'
Vddl vddl 0 'vdd'
* data: 2 Gb/s 1010 (500 ps bits), 30 ps edges
Vdp sdp 0 pulse('vlo' 'vhi' 100p 30p 30p 470p 1000p)
Vdn sdn 0 pulse('vhi' 'vlo' 100p 30p 30p 470p 1000p)
Rdp sdp dp 375
Rdn sdn dn 375
Cdp dp 0 30f
Cdn dn 0 30f
* clock: 2 GHz, 25 ps edges, through a 1 mA bench follower (L level)
Vkp skp 0 pulse('vlo' 'vhi' 100p 25p 25p 225p 500p)
Vkn skn 0 pulse('vhi' 'vlo' 100p 25p 25p 225p 500p)
Rkp skp hkp 375
Rkn skn hkn 375
Ckp hkp 0 30f
Ckn hkn 0 30f
XQbp vcc2 hkp kp 0 npn13G2 Nx=2
XQbn vcc2 hkn kn 0 npn13G2 Nx=2
Rbp kp 0 1.4k
Rbn kn 0 1.4k
Cbp kp 0 20f
Cbn kn 0 20f
* devices under test
Xd dp dn yd vcc vdd 0 cml2cmos
Xk kp kn yk vcc vdd 0 cml2cmos_l
Cw_yd yd 0 6f
Cw_yk yk 0 6f
* next stages
Xld yd ckl q0 q1 vddl 0 cmos_demux12
Vckl ckl 0 0
Xlk yk yk2 vddl 0 cmos_div2
.option warn=1
.options maxwarns=1000000
.tran 1p 16n 0 2p
* duty of yd over one 1 ns period; of yk over two 500 ps periods; delays from the inputs
.meas tran d_r1 when v(yd)='vdd/2' rise=13
.meas tran d_f1 when v(yd)='vdd/2' fall=13
.meas tran d_r2 when v(yd)='vdd/2' rise=14
.meas tran duty_data_pct param='100*(d_f1-d_r1)/(d_r2-d_r1)'
.meas tran k_r1 when v(yk)='vdd/2' rise=26
.meas tran k_f1 when v(yk)='vdd/2' fall=26
.meas tran k_r2 when v(yk)='vdd/2' rise=28
.meas tran duty_clk_pct param='200*(k_f1-k_r1)/(k_r2-k_r1)'
.meas tran tin_d when v(dp)=v(dn) rise=13
.meas tran delay_data_ps param='1e12*((d_r1-tin_d)-1n*floor((d_r1-tin_d)/1n))'
.meas tran tin_k when v(kp)=v(kn) rise=26
.meas tran delay_clk_ps param='1e12*((k_r1-tin_k)-500p*floor((k_r1-tin_k)/500p))'
.meas tran i_vcc avg i(Vcc) from=12n to=16n
.meas tran i_vdd avg i(Vdd) from=12n to=16n
.meas tran vap_avg avg v(Xd.ap) from=12n to=16n
.meas tran vkap_avg avg v(Xk.ap) from=12n to=16n
.end
