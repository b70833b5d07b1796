* clk_path: clock path
.param per=125p
Vcc vcc 0 {vcc}
Vccrx vccrx 0 {vcc}
Vcca vcca 0 {vcc}
Vccb vccb 0 {vcc}
Vccd vccd 0 {vcc}
Vdd vdd 0 {vdd}
* reference current: 100 uA through 1 Mohm source resistance
Iref 0 iref 100u
Rref iref 0 1meg
Xbias iref vb vcc 0 bias
* bench clock source (outside the IP)
* linear 25 ps ramps centred on the mean at t = 0, so the coupling capacitors start centred
Vsp sp 0 PWL(0 0 12.5p 0.3 50p 0.3 75p -0.3 112.5p -0.3 125p 0) r=0
Vsn sn 0 PWL(0 0 12.5p -0.3 50p -0.3 75p 0.3 112.5p 0.3 125p 0) r=0
Rsp sp sp1 50
Rsn sn sn1 50
Cacp sp1 ck8p 100n
Cacn sn1 ck8n 100n
Cpadp ck8p 0 100f
Cpadn ck8n 0 100f
* the IP
Xrx ck8p ck8n ckhp ckhn vb vccrx 0 clk_rx
Cw_ckhp ckhp 0 12f $ 80 um to both buffers
Cw_ckhn ckhn 0 12f
Xbufa ckhp ckhn cksp cksn vb vcca 0 clk_buf
Xbufb ckhp ckhn ckmp ckmn vb vccb 0 clk_buf_m
Cw_cksp cksp 0 112.5f $ five 150 um slicer branches
Cw_cksn cksn 0 112.5f
Cw_ckmp ckmp 0 67.5f $ three 150 um branches: two mux-latches, div2
Cw_ckmn ckmn 0 67.5f
* slicer equivalents (E+ E- err: CK; O+ O-: CKB, so their pairs are crossed)
Xs1m cksp cksn vb vcc 0 ckld n=12
Xs1s cksn cksp vb vcc 0 ckld n=13
Xs2m cksp cksn vb vcc 0 ckld n=12
Xs2s cksn cksp vb vcc 0 ckld n=13
Xs3m cksp cksn vb vcc 0 ckld n=12
Xs3s cksn cksp vb vcc 0 ckld n=13
Xs4m cksn cksp vb vcc 0 ckld n=12
Xs4s cksp cksn vb vcc 0 ckld n=13
Xs5m cksn cksp vb vcc 0 ckld n=12
Xs5s cksp cksn vb vcc 0 ckld n=13
* mux-latch equivalents (E on CK, O on CKB)
Xml1 ckmp ckmn vb vcc 0 ckld n=15
Xml2 ckmn ckmp vb vcc 0 ckld n=15
* first divider and its real loads
Xdv ckmp ckmn c4ip c4in c4qp c4qn vb vccd 0 div2
Cw_c4ip c4ip 0 45f $ 2 x 150 um: demux E and div2_2g
Cw_c4in c4in 0 45f
Cw_c4qp c4qp 0 22.5f $ 150 um: demux O
Cw_c4qn c4qn 0 22.5f
Vdh dh 0 {vcc}
Vdl dl 0 {vcc-0.3}
Xd4e dh dl c4ip c4in e0p e0n e1p e1n vb vcc 0 demux12
Xd4o dl dh c4qp c4qn o0p o0n o1p o1n vb vcc 0 demux12
Xdv2 c4ip c4in c2ip c2in c2qp c2qn vb vcc 0 div2_2g

* clock-pair load: an npn13G2 Nx=2 pair on n units of the bias line, collectors into the
* emitters of a data pair (Nx 2, bases at the H-level CM) with 0.3 V of load (bench part)
.subckt ckld ckp ckn vb vcc vss n=12
Vh h vss {vcc-0.15}
XQc1 xa ckp t vss npn13G2 Nx=2
XQc2 xb ckn t vss npn13G2 Nx=2
XQa ya h xa vss npn13G2 Nx=2
XQb yb h xb vss npn13G2 Nx=2
Rla vcc ya {0.3/(n*100u)}
Rlb vcc yb {0.3/(n*100u)}
XQt t vb et vss npn13G2 Nx={n/2} m=2
XRe et vss vss rsil w={n*0.1u} l=13u
.ends ckld

.options warn=1 maxwarns=200
* 1 Tohm from every node to ground (2 pA): without it the operating point's gmin stepping
* reports a singular matrix at slow on the bench loads before it finds the same point
.options rshunt=1e12
.control
tran 0.5p 3n 0 1p
meas tran cks_hi max v(cksp) from=2n to=3n
meas tran cks_lo min v(cksp) from=2n to=3n
meas tran ckm_hi max v(ckmp) from=2n to=3n
meas tran ckm_lo min v(ckmp) from=2n to=3n
meas tran ckh_hi max v(ckhp) from=2n to=3n
meas tran ckh_lo min v(ckhp) from=2n to=3n
meas tran i_rx avg i(vccrx) from=2n to=3n
meas tran i_bufa avg i(vcca) from=2n to=3n
meas tran i_bufb avg i(vccb) from=2n to=3n
meas tran i_div2 avg i(vccd) from=2n to=3n
let dpin = v(ck8p)-v(ck8n)
let dcks = v(cksp)-v(cksn)
let dckm = v(ckmp)-v(ckmn)
meas tran t_pin when dpin=0 rise=1 td=2n
meas tran t_cks when dcks=0 rise=1 td=$&t_pin
meas tran t_ckm when dckm=0 rise=1 td=$&t_pin
let tds = t_cks - 50p
let tdm = t_ckm - 50p
let ls = 0.6*(cks_hi-cks_lo)
let lm = 0.6*(ckm_hi-ckm_lo)
let lsn = -ls
let lmn = -lm
meas tran t20 when dcks=$&lsn rise=1 td=$&tds
meas tran t80 when dcks=$&ls rise=1 td=$&t_cks
meas tran tm20 when dckm=$&lmn rise=1 td=$&tdm
meas tran tm80 when dckm=$&lm rise=1 td=$&t_ckm
let cks_cm_v = (cks_hi + cks_lo)/2
let cks_swing_mv = (cks_hi - cks_lo)*1000
let ckm_cm_v = (ckm_hi + ckm_lo)/2
let ckm_swing_mv = (ckm_hi - ckm_lo)*1000
let ckh_cm_v = (ckh_hi + ckh_lo)/2
let ckh_swing_mv = (ckh_hi - ckh_lo)*1000
let delay_cks_ps = (t_cks - t_pin)*1e12
let delay_ckm_ps = (t_ckm - t_pin)*1e12
let edge_cks_ps = (t80 - t20)*1e12
let edge_ckm_ps = (tm80 - tm20)*1e12
let i_clk_rx_ma = -i_rx*1000
let i_clk_buf_a_ma = -i_bufa*1000
let i_clk_buf_b_ma = -i_bufb*1000
let i_div2_ma = -i_div2*1000
print cks_cm_v cks_swing_mv ckm_cm_v ckm_swing_mv ckh_cm_v ckh_swing_mv
print delay_cks_ps delay_ckm_ps edge_cks_ps edge_ckm_ps
print i_clk_rx_ma i_clk_buf_a_ma i_clk_buf_b_ma i_div2_ma
.endc
.end
