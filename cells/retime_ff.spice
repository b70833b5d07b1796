* retime_ff
.subckt retime_ff dp dn ckp ckn qp qn vb vcc vss
* ---- master, 0.4 mA: tracks d while ckn is high
XQm1 mn dp mt vss npn13G2 Nx=1
XQm2 mp dn mt vss npn13G2 Nx=1
XQm3 mn mp ml vss npn13G2 Nx=1
XQm4 mp mn ml vss npn13G2 Nx=1
XQm5 mt ckn mc vss npn13G2 Nx=1
XQm6 ml ckp mc vss npn13G2 Nx=1
* tail N=4
XQmt mc vb mte vss npn13G2 Nx=4
XRmt mte vss vss rsil w=1u l=34.0u
* loads 750 ohm rppd: 0.3 V per side at 0.4 mA
XRm1 vcc mp vss rppd w=1u l=2.65u
XRm2 vcc mn vss rppd w=1u l=2.65u
* ---- slave, 0.4 mA: tracks the master while ckp is high
XQs1 qn mp st vss npn13G2 Nx=1
XQs2 qp mn st vss npn13G2 Nx=1
XQs3 qn qp sl vss npn13G2 Nx=1
XQs4 qp qn sl vss npn13G2 Nx=1
XQs5 st ckp sc vss npn13G2 Nx=1
XQs6 sl ckn sc vss npn13G2 Nx=1
XQst sc vb ste vss npn13G2 Nx=4
XRst ste vss vss rsil w=1u l=34.0u
XRs1 vcc qp vss rppd w=1u l=2.65u
XRs2 vcc qn vss rppd w=1u l=2.65u
.ends retime_ff
