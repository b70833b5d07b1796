* div2: divider start-up and phase
.param per=125p
Vcc vcc 0 PWL(0 0 1n {vcc})
Vcd vccd 0 PWL(0 0 1n {vcc})
Vcd2 vccd2 0 PWL(0 0 1n {vcc})
Vdd vdd 0 PWL(0 0 1n {vdd})
Iref 0 iref PWL(0 0 1n 100u)
Rref iref 0 1meg
Xbias iref vb vcc 0 bias
* bench clock source (outside the IP)
Ecm scm 0 vcc 0 0.72
Vsp sp scm PWL(0 0 12.5p 0.3 50p 0.3 75p -0.3 112.5p -0.3 125p 0) r=0
Vsn sn scm PWL(0 0 12.5p -0.3 50p -0.3 75p 0.3 112.5p 0.3 125p 0) r=0
Rsp sp ck8p 50
Rsn sn ck8n 50
Cpadp ck8p 0 100f
Cpadn ck8n 0 100f
Xrx ck8p ck8n ckhp ckhn vb vcc 0 clk_rx
Cw_ckhp ckhp 0 12f $ 80 um
Cw_ckhn ckhn 0 12f
Xbufb ckhp ckhn ckmp ckmn vb vcc 0 clk_buf_m
Cw_ckmp ckmp 0 67.5f $ three 150 um branches
Cw_ckmn ckmn 0 67.5f
Xml1 ckmp ckmn vb vcc 0 ckld n=15
Xml2 ckmn ckmp vb vcc 0 ckld n=15
* the dividers, each on its own supply for its current
Xdv ckmp ckmn c4ip c4in c4qp c4qn vb vccd 0 div2
Cw_c4ip c4ip 0 45f $ 2 x 150 um: demux E and div2_2g
Cw_c4in c4in 0 45f
Cw_c4qp c4qp 0 22.5f $ 150 um: demux O
Cw_c4qn c4qn 0 22.5f
Xdv2 c4ip c4in c2ip c2in c2qp c2qn vb vccd2 0 div2_2g
Cw_c2ip c2ip 0 90f $ 4 x 150 um: four demux12_2g, retime, converter
Cw_c2in c2in 0 90f
Cw_c2qp c2qp 0 22.5f $ 150 um spare phase
Cw_c2qn c2qn 0 22.5f
* loads: demux12 x2 (data held at H levels), demux12_2g x4, retime clock pair, converter
Vdh dh 0 PWL(0 0 1n {vcc})
Vdl dl 0 PWL(0 0 1n {vcc-0.3})
Xd4e dh dl c4ip c4in e0p e0n e1p e1n vb vcc 0 demux12
Xd4o dl dh c4qp c4qn o0p o0n o1p o1n vb vcc 0 demux12
Xd2a e0p e0n c2ip c2in s0p s0n s4p s4n vb vcc 0 demux12_2g
Xd2b e1p e1n c2ip c2in s2p s2n s6p s6n vb vcc 0 demux12_2g
Xd2c o0p o0n c2ip c2in s1p s1n s5p s5n vb vcc 0 demux12_2g
Xd2d o1p o1n c2ip c2in s3p s3n s7p s7n vb vcc 0 demux12_2g
Xrt c2ip c2in vb vcc 0 ckld n=8
Xcv c2ip c2in ck2y vcc vdd 0 cml2cmos_l

* clock-pair load: an npn13G2 Nx=2 pair on n units of the bias line, collectors into the
* emitters of a data pair (Nx 2, bases at the H-level CM) with 0.3 V of load (bench part)
.subckt ckld ckp ckn vb vcc vss n=12
Eh h vss vcc vss 1
Vh h hh 0.15
XQc1 xa ckp t vss npn13G2 Nx=2
XQc2 xb ckn t vss npn13G2 Nx=2
XQa ya hh xa vss npn13G2 Nx=2
XQb yb hh xb vss npn13G2 Nx=2
Rla vcc ya {0.3/(n*100u)}
Rlb vcc yb {0.3/(n*100u)}
XQt t vb et vss npn13G2 Nx={n/2} m=2
XRe et vss vss rsil w={n*0.1u} l=13u
.ends ckld

.options warn=1 maxwarns=200
.control
tran 0.5p 8n 0 1p
let d4i = v(c4ip)-v(c4in)
let d4q = v(c4qp)-v(c4qn)
let d2i = v(c2ip)-v(c2in)
let d2q = v(c2qp)-v(c2qn)
meas tran t4i_1 when d4i=0 rise=1 td=6n
meas tran t4i_5 when d4i=0 rise=5 td=6n
meas tran t4q_1 when d4q=0 rise=1 td=$&t4i_1
meas tran t2i_1 when d2i=0 rise=1 td=6n
meas tran t2i_3 when d2i=0 rise=3 td=6n
meas tran t2q_1 when d2q=0 rise=1 td=$&t2i_1
meas tran t4_first when d4i=0 rise=1 td=0.9n
meas tran t2_first when d2i=0 rise=1 td=0.9n
meas tran c4_hi max v(c4ip) from=6n to=8n
meas tran c4_lo min v(c4ip) from=6n to=8n
meas tran c2_hi max v(c2ip) from=6n to=8n
meas tran c2_lo min v(c2ip) from=6n to=8n
meas tran i_d4 avg i(vcd) from=6n to=8n
meas tran i_d2 avg i(vcd2) from=6n to=8n
let div4_period_ps = (t4i_5 - t4i_1)/4*1e12
let div2_period_ps = (t2i_3 - t2i_1)/2*1e12
let div4_q_lag_deg = (t4q_1 - t4i_1)/((t4i_5 - t4i_1)/4)*360
let div2_q_lag_deg = (t2q_1 - t2i_1)/((t2i_3 - t2i_1)/2)*360
let div4_first_rise_ns = t4_first*1e9
let div2_first_rise_ns = t2_first*1e9
let c4_swing_mv = (c4_hi-c4_lo)*1000
let c4_cm_v = (c4_hi+c4_lo)/2
let c2_swing_mv = (c2_hi-c2_lo)*1000
let c2_cm_v = (c2_hi+c2_lo)/2
let i_div2_ma = -i_d4*1000
let i_div2_2g_ma = -i_d2*1000
print div4_period_ps div2_period_ps div4_q_lag_deg div2_q_lag_deg
print div4_first_rise_ns div2_first_rise_ns c4_swing_mv c4_cm_v c2_swing_mv c2_cm_v
print i_div2_ma i_div2_2g_ma
.endc
.end
