* demux: CML 1:4 demultiplexer
Vsp sp 0 PWL(0 0 12.5p 0.3 50p 0.3 75p -0.3 112.5p -0.3 125p 0) r=0
Vsn sn 0 PWL(0 0 12.5p -0.3 50p -0.3 75p 0.3 112.5p 0.3 125p 0) r=0
Rsp sp sp1 50
Rsn sn sn1 50
Cacp sp1 ck8p 100n
Cacn sn1 ck8n 100n
Cpadp ck8p 0 100f
Cpadn ck8n 0 100f
Vcc vcc 0 {vcc}
Vdmx vccm 0 {vcc}
Vdd vdd 0 {vdd}
Iref 0 iref 100u
Rref iref 0 1meg
Xbias iref vb vcc 0 bias
Xrx ck8p ck8n ckhp ckhn vb vcc 0 clk_rx
Cw_ckhp ckhp 0 12f $ 80 um
Cw_ckhn ckhn 0 12f
Xbufa ckhp ckhn cksp cksn vb vcc 0 clk_buf
Cslp cksp 0 250f $ slicer clock pairs and five 150 um branches (equivalent)
Csln cksn 0 250f
Xbufb ckhp ckhn ckmp ckmn vb vcc 0 clk_buf_m
Cw_ckmp ckmp 0 67.5f $ three 150 um branches
Cw_ckmn ckmn 0 67.5f
Xml1 ckmp ckmn vb vcc 0 ckld n=15
Xml2 ckmn ckmp vb vcc 0 ckld n=15
Xdv ckmp ckmn c4ip c4in c4qp c4qn vb vcc 0 div2
Cw_c4ip c4ip 0 45f $ 2 x 150 um: demux E and div2_2g
Cw_c4in c4in 0 45f
Cw_c4qp c4qp 0 22.5f $ 150 um: demux O
Cw_c4qn c4qn 0 22.5f
Xdv2 c4ip c4in c2ip c2in c2qp c2qn vb vcc 0 div2_2g
Cw_c2ip c2ip 0 90f $ 4 x 150 um: four demux12_2g, retime, converter
Cw_c2in c2in 0 90f
Cw_c2qp c2qp 0 22.5f $ 150 um
Cw_c2qn c2qn 0 22.5f
Xrt c2ip c2in vb vcc 0 ckld n=8
Xcvk c2ip c2in vcc 0 cvinl
* DE and DO drivers (bench CML stages), their wires and the mux-latch select inputs
Xdre die din dep den vb vcc 0 drv
Xdro doe don_i dop don vb vcc 0 drv
Cw_dep dep 0 30f $ 200 um
Cw_den den 0 30f
Cw_dop dop 0 30f
Cw_don don 0 30f
Csel_dep dep 0 10f
Csel_den den 0 10f
Csel_dop dop 0 10f
Csel_don don 0 10f
* the 1:4 (its own supply for its current)
Xd4e dep den c4ip c4in e0p e0n e1p e1n vb vccm 0 demux12
Xd4o dop don c4qp c4qn o0p o0n o1p o1n vb vccm 0 demux12
Cw_e0p e0p 0 9f $ 60 um to the second stage
Cw_e0n e0n 0 9f
Cw_e1p e1p 0 9f
Cw_e1n e1n 0 9f
Cw_o0p o0p 0 9f
Cw_o0n o0n 0 9f
Cw_o1p o1p 0 9f
Cw_o1n o1n 0 9f
* S mapping: stage-1 q1 (older) -> S0/S4 (E), S1/S5 (O); stage-1 q0 (newer) -> S2/S6, S3/S7;
* stage-2 q1 (older) -> the lower index
Xd2e1 e1p e1n c2ip c2in s4p s4n s0p s0n vb vccm 0 demux12_2g
Xd2e0 e0p e0n c2ip c2in s6p s6n s2p s2n vb vccm 0 demux12_2g
Xd2o1 o1p o1n c2ip c2in s5p s5n s1p s1n vb vccm 0 demux12_2g
Xd2o0 o0p o0n c2ip c2in s7p s7n s3p s3n vb vccm 0 demux12_2g
Xcv0 s0p s0n vcc 0 cvin
Xcv1 s1p s1n vcc 0 cvin
Xcv2 s2p s2n vcc 0 cvin
Xcv3 s3p s3n vcc 0 cvin
Xcv4 s4p s4n vcc 0 cvin
Xcv5 s5p s5n vcc 0 cvin
Xcv6 s6p s6n vcc 0 cvin
Xcv7 s7p s7n vcc 0 cvin

* clock-pair load (bench equivalent of a latch's clock pair): npn13G2 Nx=2 pair on n units
* of the bias line, collectors into the emitters of a data pair at the H-level CM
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

* converter input (bench equivalent of the cml2cmos input stage, its CMOS amplifier left
* out for run time): npn13G2 Nx=1 followers, one diode each, 5.2 k rppd pull-downs
.subckt cvin inp inn vcc vss
XQfp vcc inp fp vss npn13G2 Nx=1
XQfn vcc inn fn vss npn13G2 Nx=1
XQdp fp fp ap vss npn13G2 Nx=1
XQdn fn fn an vss npn13G2 Nx=1
XRp ap vss vss rppd w=0.5u l=10u
XRn an vss vss rppd w=0.5u l=10u
.ends cvin

* the same for the L-level CK2 converter (cml2cmos_l input: followers under a collector diode)
.subckt cvinl inp inn vcc vss
XQc vcc vcc cc vss npn13G2 Nx=2
XQfp cc inp ap vss npn13G2 Nx=1
XQfn cc inn an vss npn13G2 Nx=1
XRp ap vss vss rppd w=0.5u l=10u
XRn an vss vss rppd w=0.5u l=10u
.ends cvinl

* bench data driver: CML pair, 1 mA, 300 ohm loads (300 mV per side at H level); its
* inputs sit at 0.72 VCC so that no device of it exceeds 1.6 V
.subckt drv a an yp yn vb vcc vss
XQ1 yn a te vss npn13G2 Nx=1
XQ2 yp an te vss npn13G2 Nx=1
XRl1 vcc yp vss rppd w=2u l=2.04u
XRl2 vcc yn vss rppd w=2u l=2.04u
XQt te vb et vss npn13G2 Nx=5 m=2
XRe et vss vss rsil w=1u l=13u
.ends drv
Vdie die 0 PWL(0.00000e+00 2.00000 1.15404e-09 2.00000 1.17904e-09 1.60000 1.40404e-09 1.60000 1.42904e-09 2.00000 1.52904e-09 2.00000 1.55404e-09 1.60000 1.90404e-09 1.60000 1.92904e-09 2.00000 2.02904e-09 2.00000 2.05404e-09 1.60000 2.15404e-09 1.60000 2.17904e-09 2.00000 2.40404e-09 2.00000 2.42904e-09 1.60000 2.65404e-09 1.60000 2.67904e-09 2.00000 3.02904e-09 2.00000 3.05404e-09 1.60000 3.15404e-09 1.60000 3.17904e-09 2.00000 3.27904e-09 2.00000 3.30404e-09 1.60000 3.40404e-09 1.60000 3.42904e-09 2.00000 3.52904e-09 2.00000 3.55404e-09 1.60000 3.77904e-09 1.60000 3.80404e-09 2.00000)
Vdin din 0 PWL(0.00000e+00 1.60000 1.15404e-09 1.60000 1.17904e-09 2.00000 1.40404e-09 2.00000 1.42904e-09 1.60000 1.52904e-09 1.60000 1.55404e-09 2.00000 1.90404e-09 2.00000 1.92904e-09 1.60000 2.02904e-09 1.60000 2.05404e-09 2.00000 2.15404e-09 2.00000 2.17904e-09 1.60000 2.40404e-09 1.60000 2.42904e-09 2.00000 2.65404e-09 2.00000 2.67904e-09 1.60000 3.02904e-09 1.60000 3.05404e-09 2.00000 3.15404e-09 2.00000 3.17904e-09 1.60000 3.27904e-09 1.60000 3.30404e-09 2.00000 3.40404e-09 2.00000 3.42904e-09 1.60000 3.52904e-09 1.60000 3.55404e-09 2.00000 3.77904e-09 2.00000 3.80404e-09 1.60000)
Vdoe doe 0 PWL(0.00000e+00 1.60000 1.34154e-09 1.60000 1.36654e-09 2.00000 1.59154e-09 2.00000 1.61654e-09 1.60000 1.71654e-09 1.60000 1.74154e-09 2.00000 1.84154e-09 2.00000 1.86654e-09 1.60000 2.09154e-09 1.60000 2.11654e-09 2.00000 2.21654e-09 2.00000 2.24154e-09 1.60000 2.34154e-09 1.60000 2.36654e-09 2.00000 2.71654e-09 2.00000 2.74154e-09 1.60000 2.84154e-09 1.60000 2.86654e-09 2.00000 3.21654e-09 2.00000 3.24154e-09 1.60000 3.46654e-09 1.60000 3.49154e-09 2.00000 3.71654e-09 2.00000 3.74154e-09 1.60000 3.96654e-09 1.60000 3.99154e-09 2.00000)
Vdon don_i 0 PWL(0.00000e+00 2.00000 1.34154e-09 2.00000 1.36654e-09 1.60000 1.59154e-09 1.60000 1.61654e-09 2.00000 1.71654e-09 2.00000 1.74154e-09 1.60000 1.84154e-09 1.60000 1.86654e-09 2.00000 2.09154e-09 2.00000 2.11654e-09 1.60000 2.21654e-09 1.60000 2.24154e-09 2.00000 2.34154e-09 2.00000 2.36654e-09 1.60000 2.71654e-09 1.60000 2.74154e-09 2.00000 2.84154e-09 2.00000 2.86654e-09 1.60000 3.21654e-09 1.60000 3.24154e-09 2.00000 3.46654e-09 2.00000 3.49154e-09 1.60000 3.71654e-09 1.60000 3.74154e-09 2.00000 3.96654e-09 2.00000 3.99154e-09 1.60000)
.options warn=1 maxwarns=400
* 1 Tohm from every node to ground (2 pA): without it the operating point's gmin
* stepping reports a singular matrix at fast before it finds the same point
.options rshunt=1e12
.control
tran 1p 5.0195e-09 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata demux.dat v(ck8p) v(ck8n) v(ckmp) v(ckmn) v(c4ip) v(c4in) v(c4qp) v(c4qn) v(c2ip) v(c2in) v(die) v(din) v(doe) v(don_i) v(dep) v(den) v(dop) v(don) v(e0p) v(e0n) v(e1p) v(e1n) v(o0p) v(o0n) v(o1p) v(o1n) v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(s5p) v(s5n) v(s6p) v(s6n) v(s7p) v(s7n) i(vdmx)
meas tran sp_hi max v(s0p) from=2.5n to=4.5n
meas tran sp_lo min v(s0p) from=2.5n to=4.5n
meas tran sn_hi max v(s0n) from=2.5n to=4.5n
meas tran sn_lo min v(s0n) from=2.5n to=4.5n
let s0_hi = (sp_hi + sn_hi + abs(sp_hi - sn_hi))/2
let s0_lo = (sp_lo + sn_lo - abs(sp_lo - sn_lo))/2
meas tran e0_hi max v(e0p) from=2n to=4.5n
meas tran e0_lo min v(e0p) from=2n to=4.5n
meas tran i_tree avg i(vdmx) from=2n to=4.5n
let s_swing_mv = (s0_hi - s0_lo)*1000
let s_cm_v = (s0_hi + s0_lo)/2
let e_swing_mv = (e0_hi - e0_lo)*1000
let e_cm_v = (e0_hi + e0_lo)/2
let i_demux_tree_ma = -i_tree*1000
print s_swing_mv s_cm_v e_swing_mv e_cm_v i_demux_tree_ma
.endc
.end
