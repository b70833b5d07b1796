term: input termination
.csparam vddv={vdd}
Vccfe vccfe 0 {vcc}
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
* ---- bias: the bench's 100 uA through its 1 Mohm source resistance
Iref vcc iref 100u
Rref vcc iref 1meg
XB iref vb vcc 0 bias
* ---- trim code: lv levels behind 1 kohm into four level shifters (values set in .control)
Va0 a0s 0 0
Va1 a1s 0 0
Va2 a2s 0 0
Va3 a3s 0 0
Ra0 a0s a0 1k
Ra1 a1s a1 1k
Ra2 a2s a2 1k
Ra3 a3s a3 1k
XL0 a0 t0 vcc vdd 0 level_shift
XL1 a1 t1 vcc vdd 0 level_shift
XL2 a2 t2 vcc vdd 0 level_shift
XL3 a3 t3 vcc vdd 0 level_shift
* CTLE code 8 (c3 high) and cal low, through level shifters
Vc3 c3s 0 {vdd}
Rc3 c3s ca3 1k
XLc3 ca3 c3 vcc vdd 0 level_shift
Vlo los 0 0
Rlo los alo 1k
XLlo alo lo vcc vdd 0 level_shift
* ---- source: 1 V differential AC behind 50 ohm a leg, AC coupled
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp spc 50
Rsn sn snc 50
Csp spc padp 100n
Csn snc padn 100n
XPp padp corep vcc 0 esd_pad
XPn padn coren vcc 0 esd_pad
XFE corep coren fop fon t0 t1 t2 t3 vb vccfe 0 fe_darlington
* FE to CTLE1: about 100 um a leg
Cw_fop fop 0 15f
Cw_fon fon 0 15f
XC1 fop fon c1p c1n lo lo lo c3 lo vb vcc 0 ctle_stage
Cw_c1p c1p 0 15f
Cw_c1n c1n 0 15f
XC2 c1p c1n c2p c2n lo lo lo c3 lo vb vcc 0 ctle_stage
.control
let rin25 = vector(16)
let best = -1
let besterr = 1e9
option temp=25
let k = 0
while k < 16
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8) - 2*floor(k/16)
  let v0 = vddv*b0
  let v1 = vddv*b1
  let v2 = vddv*b2
  let v3 = vddv*b3
  alter va0 dc = $&v0
  alter va1 dc = $&v1
  alter va2 dc = $&v2
  alter va3 dc = $&v3
  ac lin 1 50Meg 50Meg
  let vpad = v(padp)-v(padn)
  let r = real(100*vpad/(1-vpad))/2
  let rin25[k] = r
  let err = abs(r-50)
  if err < besterr
    let besterr = err
    let best = k
  end
  destroy ac1
  let k = k + 1
end
let k = 0
while k < 16
  let rk = rin25[k]
  echo "rin_code$&k = $&rk"
  let k = k + 1
end
let trim_code = best
let rin_trim_ohm = rin25[best]
print trim_code rin_trim_ohm
let b0 = best - 2*floor(best/2)
let b1 = floor(best/2) - 2*floor(best/4)
let b2 = floor(best/4) - 2*floor(best/8)
let b3 = floor(best/8) - 2*floor(best/16)
let v0 = vddv*b0
let v1 = vddv*b1
let v2 = vddv*b2
let v3 = vddv*b3
alter va0 dc = $&v0
alter va1 dc = $&v1
alter va2 dc = $&v2
alter va3 dc = $&v3
option temp=0
ac lin 1 50Meg 50Meg
let vpad = v(padp)-v(padn)
let rc = real(100*vpad/(1-vpad))/2
let rin_cold_ohm = rc
print rin_cold_ohm
option temp=100
ac lin 1 50Meg 50Meg
let vpad = v(padp)-v(padn)
let rh = real(100*vpad/(1-vpad))/2
let rin_hot_ohm = rh
print rin_hot_ohm
.endc
.end
