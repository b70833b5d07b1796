retime_ff: error retime flip-flop
.option warn=1
.options maxwarns=1000000
Vcc vcc 0 {vcc}
Iref vcc iref 100u
Rref vcc iref 1Meg
Xbias iref vb vcc 0 bias
Vckp ckhp 0 PULSE({vcc-0.3} {vcc} 20p 15p 15p 235p 500p)
Vckn ckhn 0 PULSE({vcc} {vcc-0.3} 20p 15p 15p 235p 500p)
Rckp ckhp ckbp 50
Rckn ckhn ckbn 50
XQce1 vcc ckbp ckp 0 npn13G2 Nx=1
XQce2 vcc ckbn ckn 0 npn13G2 Nx=1
XQct1 ckp vb cet1 0 npn13G2 Nx=4
XRct1 cet1 0 0 rsil w=1u l=34.0u
XQct2 ckn vb cet2 0 npn13G2 Nx=4
XRct2 cet2 0 0 rsil w=1u l=34.0u
Vhc hc 0 {vcc-0.15}
Vdp dp0 hc PWL(0 0.15 55.0p 0.15 70.0p -0.15 180.0p -0.15 195.0p -0.15 305.0p -0.15 320.0p 0.15
+ 430.0p 0.15 445.0p 0.15 555.0p 0.15 570.0p 0.15 680.0p 0.15 695.0p -0.15
+ 805.0p -0.15 820.0p 0.15 930.0p 0.15 945.0p -0.15 1055.0p -0.15 1070.0p -0.15
+ 1180.0p -0.15 1195.0p -0.15 1305.0p -0.15 1320.0p 0.15 1430.0p 0.15 1445.0p 0.15
+ 1555.0p 0.15 1570.0p -0.15 1680.0p -0.15 1695.0p 0.15 1805.0p 0.15 1820.0p -0.15
+ 1930.0p -0.15 1945.0p 0.15 2055.0p 0.15 2070.0p 0.15 2180.0p 0.15 2195.0p -0.15
+ 2305.0p -0.15 2320.0p -0.15 2430.0p -0.15 2445.0p 0.15 2555.0p 0.15 2570.0p -0.15
+ 2680.0p -0.15 2695.0p 0.15 2805.0p 0.15 2820.0p 0.15)
Vdn dn0 hc PWL(0 -0.15 55.0p -0.15 70.0p 0.15 180.0p 0.15 195.0p 0.15 305.0p 0.15 320.0p -0.15
+ 430.0p -0.15 445.0p -0.15 555.0p -0.15 570.0p -0.15 680.0p -0.15 695.0p 0.15
+ 805.0p 0.15 820.0p -0.15 930.0p -0.15 945.0p 0.15 1055.0p 0.15 1070.0p 0.15
+ 1180.0p 0.15 1195.0p 0.15 1305.0p 0.15 1320.0p -0.15 1430.0p -0.15 1445.0p -0.15
+ 1555.0p -0.15 1570.0p 0.15 1680.0p 0.15 1695.0p -0.15 1805.0p -0.15 1820.0p 0.15
+ 1930.0p 0.15 1945.0p -0.15 2055.0p -0.15 2070.0p -0.15 2180.0p -0.15 2195.0p 0.15
+ 2305.0p 0.15 2320.0p 0.15 2430.0p 0.15 2445.0p -0.15 2555.0p -0.15 2570.0p 0.15
+ 2680.0p 0.15 2695.0p -0.15 2805.0p -0.15 2820.0p -0.15)
Rdp dp0 dp 333
Rdn dn0 dn 333
Cw_dp dp 0 9f
Cw_dn dn 0 9f
X1 dp dn ckp ckn qp qn vb vcc 0 retime_ff
Cl_qp qp 0 10f
Cl_qn qn 0 10f
Cw_qp qp 0 15f
Cw_qn qn 0 15f
.control
tran 1p 2.6n
let ckd = v(ckp) - v(ckn)
let qd = v(qp) - v(qn)
* the third edge takes the first 0: clk-to-q on that falling output
meas tran tc3 when ckd=0 rise=3
meas tran tq3 when qd=0 fall=1 td=$&tc3
let tcq_ps = (tq3 - tc3) * 1e12
print tcq_ps
let k = 1
while k <= 5
  meas tran tck when ckd=0 rise=$&k
  let tt = tck + 250e-12
  meas tran qk find qd at=$&tt
  echo q_$&k = $&qk
  let k = k + 1
end
.endc
.end
