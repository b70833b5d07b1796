dfe_loop: DFE loop
.option warn=1
.options maxwarns=1000000
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vcc iref 100u
Rref vcc iref 1Meg
Xbias iref vb vcc 0 bias
* bench clock CK8: H-level square wave, 15 ps edges, 50 ohm, npn followers (2 mA each) to L
Vckp ckhp 0 PULSE({vcc-0.3} {vcc} 20p 15p 15p 47.5p 125p)
Vckn ckhn 0 PULSE({vcc} {vcc-0.3} 20p 15p 15p 47.5p 125p)
Rckp ckhp ckbp 50
Rckn ckhn ckbn 50
XQce1 vcc ckbp ckp 0 npn13G2 Nx=4
XQce2 vcc ckbn ckn 0 npn13G2 Nx=4
XQct1 ckp vb cet1 0 npn13G2 Nx=10 m=2
XRct1 cet1 0 0 rsil w=4u l=27.5u
XQct2 ckn vb cet2 0 npn13G2 Nx=10 m=2
XRct2 cet2 0 0 rsil w=4u l=27.5u
* clock wire to the DFE (150 um a leg)
Cw_ckp ckp 0 22.5f
Cw_ckn ckn 0 22.5f
* input: one-tap channel samples, CM VCC-0.25 V, 150 ohm a leg (slicer_buffer output)
Vcm cm 0 {vcc-0.25}
Vdp dp cm PWL(0 0.08 32.45p 0.08 47.45p 0.08 94.95p 0.08 109.95p 0.08 157.45p 0.08 172.45p 0.08
+ 219.95p 0.08 234.95p 0.02 282.45p 0.02 297.45p -0.08 344.95p -0.08 359.95p -0.08
+ 407.45p -0.08 422.45p -0.08 469.95p -0.08 484.95p -0.02 532.45p -0.02 547.45p 0.02
+ 594.95p 0.02 609.95p -0.02 657.45p -0.02 672.45p 0.02 719.95p 0.02 734.95p -0.02
+ 782.45p -0.02 797.45p 0.02 844.95p 0.02 859.95p -0.02 907.45p -0.02 922.45p 0.02
+ 969.95p 0.02 984.95p -0.02 1032.45p -0.02 1047.45p 0.02 1094.95p 0.02 1109.95p -0.02
+ 1157.45p -0.02 1172.45p 0.02 1219.95p 0.02 1234.95p -0.02 1282.45p -0.02
+ 1297.45p 0.02 1344.95p 0.02 1359.95p -0.02 1407.45p -0.02 1422.45p 0.02 1469.95p 0.02
+ 1484.95p -0.02 1532.45p -0.02 1547.45p 0.02 1594.95p 0.02 1609.95p -0.02
+ 1657.45p -0.02 1672.45p 0.02 1719.95p 0.02 1734.95p -0.02 1782.45p -0.02
+ 1797.45p 0.02 1844.95p 0.02 1859.95p -0.02 1907.45p -0.02 1922.45p 0.02 1969.95p 0.02
+ 1984.95p -0.02 2032.45p -0.02 2047.45p 0.08 2094.95p 0.08 2109.95p 0.02 2157.45p 0.02
+ 2172.45p -0.02 2219.95p -0.02 2234.95p 0.08 2282.45p 0.08 2297.45p 0.08 2344.95p 0.08
+ 2359.95p 0.08 2407.45p 0.08 2422.45p 0.02 2469.95p 0.02 2484.95p -0.02 2532.45p -0.02
+ 2547.45p 0.08 2594.95p 0.08 2609.95p 0.02 2657.45p 0.02 2672.45p -0.08 2719.95p -0.08
+ 2734.95p -0.08 2782.45p -0.08 2797.45p -0.02 2844.95p -0.02 2859.95p 0.08
+ 2907.45p 0.08 2922.45p 0.02 2969.95p 0.02 2984.95p -0.02 3032.45p -0.02 3047.45p 0.02
+ 3094.95p 0.02 3109.95p -0.08 3157.45p -0.08 3172.45p -0.02 3219.95p -0.02
+ 3234.95p 0.02 3282.45p 0.02 3297.45p -0.02 3344.95p -0.02 3359.95p 0.08 3407.45p 0.08
+ 3422.45p 0.08 3469.95p 0.08 3484.95p 0.02 3532.45p 0.02 3547.45p -0.02 3594.95p -0.02
+ 3609.95p 0.08 3657.45p 0.08 3672.45p 0.08 3719.95p 0.08 3734.95p 0.02 3782.45p 0.02
+ 3797.45p -0.08 3844.95p -0.08 3859.95p -0.02 3907.45p -0.02 3922.45p 0.08
+ 3969.95p 0.08 3984.95p 0.02 4032.45p 0.02 4047.45p -0.08 4094.95p -0.08
+ 4109.95p -0.02 4157.45p -0.02 4172.45p 0.02 4219.95p 0.02 4234.95p -0.02
+ 4282.45p -0.02 4297.45p 0.02 4344.95p 0.02 4359.95p -0.02 4407.45p -0.02
+ 4422.45p 0.02 4469.95p 0.02 4484.95p -0.02 4532.45p -0.02 4547.45p 0.08 4594.95p 0.08
+ 4609.95p 0.08 4657.45p 0.08 4672.45p 0.08 4719.95p 0.08 4734.95p 0.08 4782.45p 0.08
+ 4797.45p 0.08 4844.95p 0.08 4859.95p 0.08 4907.45p 0.08 4922.45p 0.02)
Vdn dn cm PWL(0 -0.08 32.45p -0.08 47.45p -0.08 94.95p -0.08 109.95p -0.08 157.45p -0.08
+ 172.45p -0.08 219.95p -0.08 234.95p -0.02 282.45p -0.02 297.45p 0.08 344.95p 0.08
+ 359.95p 0.08 407.45p 0.08 422.45p 0.08 469.95p 0.08 484.95p 0.02 532.45p 0.02
+ 547.45p -0.02 594.95p -0.02 609.95p 0.02 657.45p 0.02 672.45p -0.02 719.95p -0.02
+ 734.95p 0.02 782.45p 0.02 797.45p -0.02 844.95p -0.02 859.95p 0.02 907.45p 0.02
+ 922.45p -0.02 969.95p -0.02 984.95p 0.02 1032.45p 0.02 1047.45p -0.02 1094.95p -0.02
+ 1109.95p 0.02 1157.45p 0.02 1172.45p -0.02 1219.95p -0.02 1234.95p 0.02 1282.45p 0.02
+ 1297.45p -0.02 1344.95p -0.02 1359.95p 0.02 1407.45p 0.02 1422.45p -0.02
+ 1469.95p -0.02 1484.95p 0.02 1532.45p 0.02 1547.45p -0.02 1594.95p -0.02
+ 1609.95p 0.02 1657.45p 0.02 1672.45p -0.02 1719.95p -0.02 1734.95p 0.02 1782.45p 0.02
+ 1797.45p -0.02 1844.95p -0.02 1859.95p 0.02 1907.45p 0.02 1922.45p -0.02
+ 1969.95p -0.02 1984.95p 0.02 2032.45p 0.02 2047.45p -0.08 2094.95p -0.08
+ 2109.95p -0.02 2157.45p -0.02 2172.45p 0.02 2219.95p 0.02 2234.95p -0.08
+ 2282.45p -0.08 2297.45p -0.08 2344.95p -0.08 2359.95p -0.08 2407.45p -0.08
+ 2422.45p -0.02 2469.95p -0.02 2484.95p 0.02 2532.45p 0.02 2547.45p -0.08
+ 2594.95p -0.08 2609.95p -0.02 2657.45p -0.02 2672.45p 0.08 2719.95p 0.08
+ 2734.95p 0.08 2782.45p 0.08 2797.45p 0.02 2844.95p 0.02 2859.95p -0.08 2907.45p -0.08
+ 2922.45p -0.02 2969.95p -0.02 2984.95p 0.02 3032.45p 0.02 3047.45p -0.02
+ 3094.95p -0.02 3109.95p 0.08 3157.45p 0.08 3172.45p 0.02 3219.95p 0.02 3234.95p -0.02
+ 3282.45p -0.02 3297.45p 0.02 3344.95p 0.02 3359.95p -0.08 3407.45p -0.08
+ 3422.45p -0.08 3469.95p -0.08 3484.95p -0.02 3532.45p -0.02 3547.45p 0.02
+ 3594.95p 0.02 3609.95p -0.08 3657.45p -0.08 3672.45p -0.08 3719.95p -0.08
+ 3734.95p -0.02 3782.45p -0.02 3797.45p 0.08 3844.95p 0.08 3859.95p 0.02 3907.45p 0.02
+ 3922.45p -0.08 3969.95p -0.08 3984.95p -0.02 4032.45p -0.02 4047.45p 0.08
+ 4094.95p 0.08 4109.95p 0.02 4157.45p 0.02 4172.45p -0.02 4219.95p -0.02 4234.95p 0.02
+ 4282.45p 0.02 4297.45p -0.02 4344.95p -0.02 4359.95p 0.02 4407.45p 0.02
+ 4422.45p -0.02 4469.95p -0.02 4484.95p 0.02 4532.45p 0.02 4547.45p -0.08
+ 4594.95p -0.08 4609.95p -0.08 4657.45p -0.08 4672.45p -0.08 4719.95p -0.08
+ 4734.95p -0.08 4782.45p -0.08 4797.45p -0.08 4844.95p -0.08 4859.95p -0.08
+ 4907.45p -0.08 4922.45p -0.02)
Rdp dp inp 150
Rdn dn inn 150
* input wire to the five slicers (120 um a leg)
Cw_inp inp 0 18f
Cw_inn inn 0 18f
* the error slicer (fifth slicer, threshold 0) as the input's fifth load, on CK8
XSX inp inn ckp ckn xq xqn xop xon vb vcc 0 slicer
* ---- speculative slicers: E on CK8 rising, O on its falling edge (ckp/ckn swapped)
XSEP inp inn ckp ckn ep en oep oen vb vcc 0 slicer
XSEM inp inn ckp ckn em emn oem oemn vb vcc 0 slicer
XSOP inp inn ckn ckp op on oop oon vb vcc 0 slicer
XSOM inp inn ckn ckp om omn oom oomn vb vcc 0 slicer
* offset trims, real, at code 0
XTEP oep oen vdd 0 0 0 0 0 0 vb vcc vdd 0 idac_ofs ilsb=2.1u
XTEM oem oemn vdd 0 0 0 0 0 0 vb vcc vdd 0 idac_ofs ilsb=2.1u
XTOP oop oon vdd 0 0 0 0 0 0 vb vcc vdd 0 idac_ofs ilsb=2.1u
XTOM oom oomn vdd 0 0 0 0 0 0 vb vcc vdd 0 idac_ofs ilsb=2.1u
XTX xop xon vdd 0 0 0 0 0 0 vb vcc vdd 0 idac_ofs ilsb=2.1u
XHEP oep oen vdd vdd vdd vdd vdd vdd 0 0 0 0 0 vb vcc vdd 0 idac_h1 ilsb=3.7u
XHEM oem oemn 0 vdd vdd vdd vdd vdd 0 0 0 0 0 vb vcc vdd 0 idac_h1 ilsb=3.7u
XHOP oop oon vdd vdd vdd vdd vdd vdd 0 0 0 0 0 vb vcc vdd 0 idac_h1 ilsb=3.7u
XHOM oom oomn 0 vdd vdd vdd vdd vdd 0 0 0 0 0 vb vcc vdd 0 idac_h1 ilsb=3.7u
* slicer outputs to the mux_latches: 60 um a leg
Cw_ep ep 0 9f
Cw_en en 0 9f
Cw_em em 0 9f
Cw_emn emn 0 9f
Cw_op op 0 9f
Cw_on on 0 9f
Cw_om om 0 9f
Cw_omn omn 0 9f
* ---- speculation mux_latches: E selects with DO on CK8, O with DE on CKB
XME ep en em emn dop don 0 0 ckp ckn dep den vb vcc vdd 0 mux_latch
XMO op on om omn dep den 0 0 ckn ckp dop don vb vcc vdd 0 mux_latch
* DE/DO loads: 200 um of wire and a demux12 input equivalent (CML pair Nx=2, 1.5 mA)
Cw_dep dep 0 30f
Cw_den den 0 30f
Cw_dop dop 0 30f
Cw_don don 0 30f
XQde1 dxa dep dxe 0 npn13G2 Nx=2
XQde2 dxb den dxe 0 npn13G2 Nx=2
XQdo1 dya dop dye 0 npn13G2 Nx=2
XQdo2 dyb don dye 0 npn13G2 Nx=2
XRdx1 vcc dxa 0 rppd w=1u l=0.5u
XRdx2 vcc dxb 0 rppd w=1u l=0.5u
XRdy1 vcc dya 0 rppd w=1u l=0.5u
XRdy2 vcc dyb 0 rppd w=1u l=0.5u
XQdxt dxe vb dxt 0 npn13G2 Nx=10 m=1
XQdxt2 dxe vb dxt 0 npn13G2 Nx=5 m=1
XRdxt dxt 0 0 rsil w=4u l=36.6u
XQdyt dye vb dyt 0 npn13G2 Nx=10 m=1
XQdyt2 dye vb dyt 0 npn13G2 Nx=5 m=1
XRdyt dyt 0 0 rsil w=4u l=36.6u
.control
tran 2p 5159p
let ckd = v(ckp) - v(ckn)
let de = v(dep) - v(den)
let do = v(dop) - v(don)
let errors = 0
let compared = 0
meas tran tk when ckd=0 rise=5
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=5
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=6
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=6
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=7
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=7
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=8
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=8
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=9
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=9
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=10
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=10
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=11
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=11
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=12
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=12
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=13
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=13
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=14
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=14
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=15
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=15
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=16
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=16
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=17
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=17
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=18
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 fall=18
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=19
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=19
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=20
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=20
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=21
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=21
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=22
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 fall=22
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=23
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 fall=23
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=24
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=24
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=25
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=25
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=26
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 fall=26
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=27
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 fall=27
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=28
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=28
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=29
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 fall=29
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=30
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=30
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=31
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 fall=31
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=32
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=32
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=33
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 fall=33
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=34
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=34
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=35
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=35
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=36
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=36
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
meas tran tk when ckd=0 rise=37
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=37
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=38
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=38
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=39
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=39
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 rise=40
let ts = tk + 100e-12
meas tran vk find de at=$&ts
let errors = errors + ((vk > 0) <> 1)
let compared = compared + 1
meas tran tk when ckd=0 fall=40
let ts = tk + 100e-12
meas tran vk find do at=$&ts
let errors = errors + ((vk > 0) <> 0)
let compared = compared + 1
print errors compared
.endc
.end
