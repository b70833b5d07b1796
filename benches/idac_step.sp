idac_step: idac code step
.option warn=1
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vcc iref 100u
Rref vcc iref 1Meg
Xbias iref vb vcc 0 bias
Vckp ckhp 0 PULSE({vcc-0.3} {vcc} 20p 15p 15p 47.5p 125p)
Vckn ckhn 0 PULSE({vcc} {vcc-0.3} 20p 15p 15p 47.5p 125p)
Rckp ckhp ckbp 50
Rckn ckhn ckbn 50
XQce1 vcc ckbp ckp 0 npn13G2 Nx=2
XQce2 vcc ckbn ckn 0 npn13G2 Nx=2
XQct1 ckp vb cet1 0 npn13G2 Nx=8
XRct1 cet1 0 0 rsil w=2u l=33.9u
XQct2 ckn vb cet2 0 npn13G2 Nx=8
XRct2 cet2 0 0 rsil w=2u l=33.9u
Vcm cm 0 {vcc-0.25}
Vin dp cm 0
Rdp dp inp 150
Rdn cm inn 150
X1 inp inn ckp ckn outp outn ofsp ofsn vb vcc 0 slicer
Cw_outp outp 0 9f
Cw_outn outn 0 9f
Xofs ofsp ofsn 0 0 0 0 0 0 0 vb vcc vdd 0 idac_ofs ilsb=2.1u
XD ofsp ofsn xs xu0 xu1 xu2 xu3 xu4 xu5 xu6 xb0 xb1 xb2 vb vcc vdd 0 idac_h1 ilsb=3.7u
Vxs xs 0 {vdd}
Vxu0 xu0 0 {vdd}
Vxu1 xu1 0 {vdd}
Vxu2 xu2 0 {vdd}
Vxu3 xu3_src 0 PWL(0 0 400p 0 430p {vdd})
Rxu3 xu3_src xu3 500
Vxu4 xu4 0 0
Vxu5 xu5 0 0
Vxu6 xu6 0 0
Vxu7 xu7 0 0
Vxu8 xu8 0 0
Vxu9 xu9 0 0
Vxu10 xu10 0 0
Vxu11 xu11 0 0
Vxu12 xu12 0 0
Vxu13 xu13 0 0
Vxu14 xu14 0 0
Vxb0 xb0_src 0 PWL(0 {vdd} 400p {vdd} 430p 0)
Rxb0 xb0_src xb0 500
Vxb1 xb1_src 0 PWL(0 {vdd} 400p {vdd} 430p 0)
Rxb1 xb1_src xb1 500
Vxb2 xb2_src 0 PWL(0 {vdd} 400p {vdd} 430p 0)
Rxb2 xb2_src xb2 500
* gain: two more slicers (preamp only in use), master holding (static L-level clock),
* inputs at +5 and -5 mV
Vhp hp 0 {vcc-0.9}
Vhn hn 0 {vcc-1.2}
Vi2 dp2 cm 0.005
Vi3 dp3 cm -0.005
X2 dp2 cm hp hn o2p o2n f2p f2n vb vcc 0 slicer
X3 dp3 cm hp hn o3p o3n f3p f3n vb vcc 0 slicer
* full-scale sign step
Vi4p dp4 cm PWL(0 0.175 1.8n 0.175 1.83n -0.175)
Vi4n dn4 cm PWL(0 -0.175 1.8n -0.175 1.83n 0.175)
Rd4p dp4 in4p 150
Rd4n dn4 in4n 150
X4 in4p in4n hp hn o4p o4n f4p f4n vb vcc 0 slicer
* code 0 at the operating point (full scale has none at fast), +127 from 0.3 ns
XF f4p f4n xfs xf1 xf1 xf1 xf1 xf1 xf1 xf1 xf1 xf1 xf1 xf1 xf1 xf1 xf1 xf1 xf1 xf1 xf1 vb vcc vdd 0 idac ilsb=3.7u
Vxfs xfs_src 0 PWL(0 {vdd} 1.4n {vdd} 1.43n 0)
Rxfs xfs_src xfs 500
Vxf1 xf1_src 0 PWL(0 0 0.3n 0 0.33n {vdd})
Rxf1 xf1_src xf1 30
.control
tran 1p 2.2n
let vo = v(ofsp) - v(ofsn)
let g = ((v(f2p) - v(f2n)) - (v(f3p) - v(f3n))) / 0.01
meas tran gain find g at=300p
meas tran vo_before avg vo from=275p to=400p
meas tran vo_after avg vo from=1075p to=1200p
meas tran vo_max max vo from=400p to=1200p
meas tran vo_min min vo from=400p to=1200p
let thr_before_mv = -vo_before / gain * 1000
let thr_after_mv = -vo_after / gain * 1000
let step_mv = thr_after_mv - thr_before_mv
let glitch_mv = (vo_after - vo_min) / gain * 1000
print gain thr_before_mv thr_after_mv step_mv glitch_mv
let vce_gs = abs(v(xf.xcore.gn) - v(xf.xcore.ge))
let vce_gb = abs(v(xf.xcore.gp) - v(xf.xcore.ge))
let vce_p = abs(v(f4p) - v(xf.xcore.sum))
let vce_n = abs(v(f4n) - v(xf.xcore.sum))
let vce_2 = abs(v(xf.xcore.sum) - v(xf.isum))
meas tran vgs max vce_gs from=0.3n to=2.2n
meas tran vgb max vce_gb from=0.3n to=2.2n
meas tran vp max vce_p from=0.3n to=2.2n
meas tran vn max vce_n from=0.3n to=2.2n
meas tran v2 max vce_2 from=0.3n to=2.2n
let soa_idac_vce_max = max(max(vgs, vgb), max(max(vp, vn), v2))
print soa_idac_vce_max
.endc
.end
