ctle_lin: CTLE linearity
.csparam vddv={vdd}
.option warn=1
.options maxwarns=1000000
Vcc1 vcc1 0 {vcc}
Vcc2 vcc2 0 {vcc}
Vcc3 vcc3 0 {vcc}
Vccl vccl 0 {vcc}
Vdd vdd 0 {vdd}
Iref vccl iref 100u
Rref vccl iref 1meg
XB iref vb vccl 0 bias
* ---- driver: the real front end (fe_darlington at the corner's trim code, searched at 25 C as
* benches/term.sp does), fed by a sine behind 50 ohm
* a leg and 100 nF of AC coupling (bench parts), so CTLE1 sees the FE's own common mode and
* output impedance at each corner
Vsp sp 0 ac 0.5 sin(0 0.42 500meg)
Vsn sn 0 ac -0.5 sin(0 -0.42 500meg)
Rsp sp sp1 50
Rsn sn sn1 50
Ccp sp1 pip 100n
Ccn sn1 pin 100n
* trim code from lv levels through level_shift cells (set in .control)
Vat0 at0 0 0
Vat1 at1 0 0
Vat2 at2 0 0
Vat3 at3 0 0
XLt0 at0 t0 vccl vdd 0 level_shift
XLt1 at1 t1 vccl vdd 0 level_shift
XLt2 at2 t2 vccl vdd 0 level_shift
XLt3 at3 t3 vccl vdd 0 level_shift
XF pip pin fp fn t0 t1 t2 t3 vb vccl 0 fe_darlington
Cw_fp fp 0 7.5f
Cw_fn fn 0 7.5f
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
XL0 a0 c0 vccl vdd 0 level_shift
XL1 a1 c1 vccl vdd 0 level_shift
XL2 a2 c2 vccl vdd 0 level_shift
XL3 a3 c3 vccl vdd 0 level_shift
Cw_c0 c0 0 15f
Cw_c1 c1 0 15f
Cw_c2 c2 0 15f
Cw_c3 c3 0 15f
X1 fp fn o1p o1n c0 c1 c2 c3 0 vb vcc1 0 ctle_stage
Cw_o1p o1p 0 7.5f
Cw_o1n o1n 0 7.5f
X2 o1p o1n o2p o2n c0 c1 c2 c3 0 vb vcc2 0 ctle_stage
Cw_o2p o2p 0 7.5f
Cw_o2n o2n 0 7.5f
X3 o2p o2n o3p o3n vb vcc3 0 slicer_buffer
Cw_o3p o3p 0 112.5f
Cw_o3n o3n 0 112.5f
Vckp ckp0 0 1.5
Vckn ckn0 0 1.3
Rckp ckp0 ckp 50
Rckn ckn0 ckn 50
XS1 o3p o3n ckp ckn s1p s1n f1p f1n vb vccl 0 slicer
XS2 o3p o3n ckp ckn s2p s2n f2p f2n vb vccl 0 slicer
XS3 o3p o3n ckp ckn s3p s3n f3p f3n vb vccl 0 slicer
XS4 o3p o3n ckp ckn s4p s4n f4p f4n vb vccl 0 slicer
XS5 o3p o3n ckp ckn s5p s5n f5p f5n vb vccl 0 slicer
.control
set noaskquit
set tcorner = $temp

* trim search at 25 C (F7): nearest 50 ohm a leg at the FE's input
let best = -1
let besterr = 1e9
option temp=25
let k = 0
while k < 16
  let v0 = vddv*(k - 2*floor(k/2))
  let v1 = vddv*(floor(k/2) - 2*floor(k/4))
  let v2 = vddv*(floor(k/4) - 2*floor(k/8))
  let v3 = vddv*(floor(k/8) - 2*floor(k/16))
  alter vat0 dc = $&v0
  alter vat1 dc = $&v1
  alter vat2 dc = $&v2
  alter vat3 dc = $&v3
  ac lin 1 50Meg 50Meg
  let vin = v(pip)-v(pin)
  let r = real(100*vin/(1-vin))/2
  let err = abs(r-50)
  if err < besterr
    let besterr = err
    let best = k
  end
  destroy ac1
  let k = k + 1
end
set bestc = "$&best"
let v0 = vddv*(best - 2*floor(best/2))
let v1 = vddv*(floor(best/2) - 2*floor(best/4))
let v2 = vddv*(floor(best/4) - 2*floor(best/8))
let v3 = vddv*(floor(best/8) - 2*floor(best/16))
alter vat0 dc = $&v0
alter vat1 dc = $&v1
alter vat2 dc = $&v2
alter vat3 dc = $&v3
option temp=$tcorner

set vcemax = 0
set vbcmax = -10
set vbemax = 0
set vberev = -10
* ---- four runs (code, frequency, amplitude per leg at the source): 1 lo small, 2 lo full,
* 3 hi small, 4 hi full
foreach run 1 2 3 4
  if $run = 1
    let cd = 0
    let fr = 500e6
    let am = 0.042
  end
  if $run = 2
    let cd = 0
    let fr = 500e6
    let am = 0.42
  end
  if $run = 3
    let cd = 1
    let fr = 4e9
    let am = 0.008
  end
  if $run = 4
    let cd = 1
    let fr = 4e9
    let am = 0.08
  end
  let vc = cd*vddv
  alter va0 dc = $&vc
  alter va1 dc = $&vc
  alter va2 dc = $&vc
  alter va3 dc = $&vc
  let amn = -am
  alter @vsp[sin] = [ 0 $&am $&fr ]
  alter @vsn[sin] = [ 0 $&amn $&fr ]
  let tstop = 1e-9 + 4/fr
  let tst = 1e-9
  tran 2p $&tstop $&tst
  let o2 = v(o2p)-v(o2n)
  let o3 = v(o3p)-v(o3n)
  let src = v(fp)-v(fn)
  meas tran o2max max o2
  meas tran o2min min o2
  meas tran o3max max o3
  meas tran o3min min o3
  meas tran smax max src
  meas tran smin min src
  let pp = 1000*(o2max - o2min)
  let pp3 = 1000*(o3max - o3min)
  let ppi = 1000*(smax - smin)
  let gain = (o2max - o2min)/(smax - smin)
  set pp_$run = "$&pp"
  set pp3_$run = "$&pp3"
  set ppi_$run = "$&ppi"
  set g_$run = "$&gain"
  * largest Vce, Vbe and base-collector forward voltage of the signal HBTs
  let vcex = vecmax(v(o1n)-v(x1.e1))
  let t = vecmax(v(o1p)-v(x1.e2))
  if t > vcex
    let vcex = t
  end
  let t = vecmax(v(o2n)-v(x2.e1))
  if t > vcex
    let vcex = t
  end
  let t = vecmax(v(o2p)-v(x2.e2))
  if t > vcex
    let vcex = t
  end
  let t = vecmax(v(o3n)-v(x3.e1))
  if t > vcex
    let vcex = t
  end
  let t = vecmax(v(o3p)-v(x3.e2))
  if t > vcex
    let vcex = t
  end
  * the tails: their collectors follow the emitters (F3, F8)
  let t = vecmax(v(x1.e1)-v(x1.t1))
  if t > vcex
    let vcex = t
  end
  let t = vecmax(v(x1.e2)-v(x1.t2))
  if t > vcex
    let vcex = t
  end
  let t = vecmax(v(x2.e1)-v(x2.t1))
  if t > vcex
    let vcex = t
  end
  let t = vecmax(v(x2.e2)-v(x2.t2))
  if t > vcex
    let vcex = t
  end
  let t = vecmax(v(x3.tc1)-v(x3.t1))
  if t > vcex
    let vcex = t
  end
  let t = vecmax(v(x3.tc2)-v(x3.t2))
  if t > vcex
    let vcex = t
  end
  if vcex > $vcemax
    set vcemax = "$&vcex"
  end
  let bcx = vecmax(v(fp)-v(o1n))
  let t = vecmax(v(fn)-v(o1p))
  if t > bcx
    let bcx = t
  end
  let t = vecmax(v(o1p)-v(o2n))
  if t > bcx
    let bcx = t
  end
  let t = vecmax(v(o1n)-v(o2p))
  if t > bcx
    let bcx = t
  end
  let t = vecmax(v(o2p)-v(o3n))
  if t > bcx
    let bcx = t
  end
  let t = vecmax(v(o2n)-v(o3p))
  if t > bcx
    let bcx = t
  end
  if bcx > $vbcmax
    set vbcmax = "$&bcx"
  end
  let bex = vecmax(v(fp)-v(x1.e1))
  let t = vecmax(v(o1p)-v(x2.e1))
  if t > bex
    let bex = t
  end
  let t = vecmax(v(o2p)-v(x3.e1))
  if t > bex
    let bex = t
  end
  if bex > $vbemax
    set vbemax = "$&bex"
  end
  * reverse Vbe of the off cal steering pairs (base k, emitters e1 / e2)
  let rvx = vecmax(v(x1.e1)-v(x1.k))
  let t = vecmax(v(x1.e2)-v(x1.k))
  if t > rvx
    let rvx = t
  end
  let t = vecmax(v(x2.e1)-v(x2.k))
  if t > rvx
    let rvx = t
  end
  let t = vecmax(v(x2.e2)-v(x2.k))
  if t > rvx
    let rvx = t
  end
  if rvx > $vberev
    set vberev = "$&rvx"
  end
end
let lo_in_pp_mv = $ppi_2
let lo_out_pp_mv = $pp_2
let lo_sbuf_pp_mv = $pp3_2
let lo_compression_db = 20*log10($g_1/$g_2)
let hi_in_pp_mv = $ppi_4
let hi_out_pp_mv = $pp_4
let hi_sbuf_pp_mv = $pp3_4
let hi_compression_db = 20*log10($g_3/$g_4)
let vce_max_v = $vcemax
let vbc_max_v = $vbcmax
let vbe_max_v = $vbemax
let vbe_reverse_max_v = $vberev
print lo_in_pp_mv lo_out_pp_mv lo_sbuf_pp_mv lo_compression_db
print hi_in_pp_mv hi_out_pp_mv hi_sbuf_pp_mv hi_compression_db
print vce_max_v vbc_max_v vbe_max_v vbe_reverse_max_v
echo "trim_code = $bestc"
.endc
.end
