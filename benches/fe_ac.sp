fe_ac: front-end AC gain
.csparam vddv={vdd}
.option warn=1
.options maxwarns=1000000
Vccfe vccfe 0 {vcc}
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
* ---- bias: the bench's 100 uA through its 1 Mohm source resistance
Iref vcc iref 100u
Rref vcc iref 1meg
XB iref vb vcc 0 bias
* ---- trim code: lv levels behind 1 kohm into four level shifters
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
* CTLE code 8 (c3 high) and cal low, through level shifters too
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
* ---- admittance probes: pad pair alone at the FE's input CM, FE alone (its own CM)
Vyp yp 0 dc 1.95 ac 0.5
Vyn yn 0 dc 1.95 ac -0.5
XPyp yp ycp vcc 0 esd_pad
XPyn yn ycn vcc 0 esd_pad
Vzp zps 0 dc 0 ac 0.5
Vzn zns 0 dc 0 ac -0.5
Czp zps zp 100n
Czn zns zn 100n
XFEz zp zn zop zon t0 t1 t2 t3 vb vcc 0 fe_darlington
Czop zop 0 60f
Czon zon 0 60f
.control
set noaskquit
set tcorner = $temp

* trim search at 25 C
let best = -1
let besterr = 1e9
option temp=25
let k = 0
while k < 16
  let v0 = vddv*(k - 2*floor(k/2))
  let v1 = vddv*(floor(k/2) - 2*floor(k/4))
  let v2 = vddv*(floor(k/4) - 2*floor(k/8))
  let v3 = vddv*(floor(k/8) - 2*floor(k/16))
  alter va0 dc = $&v0
  alter va1 dc = $&v1
  alter va2 dc = $&v2
  alter va3 dc = $&v3
  ac lin 1 50Meg 50Meg
  let vpad = v(padp)-v(padn)
  let r = real(100*vpad/(1-vpad))/2
  let err = abs(r-50)
  if err < besterr
    let besterr = err
    let best = k
  end
  destroy ac1
  let k = k + 1
end
set bestc = "$&best"
echo "trim_code = $bestc"
let v0 = vddv*(best - 2*floor(best/2))
let v1 = vddv*(floor(best/2) - 2*floor(best/4))
let v2 = vddv*(floor(best/4) - 2*floor(best/8))
let v3 = vddv*(floor(best/8) - 2*floor(best/16))
alter va0 dc = $&v0
alter va1 dc = $&v1
alter va2 dc = $&v2
alter va3 dc = $&v3
option temp=$tcorner

* operating point and ac at the corner's temperature
op
let fe_icc_ma = -i(vccfe)*1000
let fe_in_cm_v = (v(corep)+v(coren))/2
let fe_out_cm_v = (v(fop)+v(fon))/2
let vcas_v = v(xfe.vcas)
let fe_q1_cap_ff = (@q.xfe.xq1p.qnpn13g2[cbe] + @q.xfe.xq1p.qnpn13g2[cbc] + @q.xfe.xq1p.qnpn13g2[cbep] + @q.xfe.xq1p.qnpn13g2[cbcp])*1e15
print fe_q1_cap_ff
print fe_icc_ma fe_in_cm_v fe_out_cm_v vcas_v
ac dec 40 10Meg 300G
let vpad = v(padp)-v(padn)
let h = (v(fop)-v(fon))/vpad
let hdb = vdb(h)
let zd = 100*vpad/(1-vpad)
let rinl = real(zd)/2
meas ac fe_gain_db find hdb at=100Meg
meas ac fe_rin_ohm find rinl at=100Meg
meas ac hmax max hdb from=100Meg to=40G
let fe_peak_db = hmax - fe_gain_db
let lvl = fe_gain_db - 3
meas ac f3 when hdb=lvl fall=1
let fe_bw_ghz = f3/1e9
print fe_peak_db fe_bw_ghz
let ypad = -i(vyp)/0.5
let yfe = -i(vzp)/0.5
let cpad = imag(ypad)/(2*pi*frequency)*1e15
let cfe = imag(yfe)/(2*pi*frequency)*1e15
meas ac pad_c_ff find cpad at=1G
meas ac fe_cin_ff find cfe at=1G
* ---- trim switches: all on (code 15), then all off (code 0)
alter va0 dc = $&vddv
alter va1 dc = $&vddv
alter va2 dc = $&vddv
alter va3 dc = $&vddv
op
* gate to the higher of source and drain, from node voltages (the drawn switches are split by finger)
let g0 = v(t0) - max(v(xfe.b0a), v(xfe.b0b))
let g1 = v(t1) - max(v(xfe.b1a), v(xfe.b1b))
let g2 = v(t2) - max(v(xfe.b2a), v(xfe.b2b))
let g3 = v(t3) - max(v(xfe.b3a), v(xfe.b3b))
let trim_sw_on_vgs_min_v = min(min(g0, g1), min(g2, g3))
print trim_sw_on_vgs_min_v
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = 0
alter va3 dc = 0
op
let g0 = v(t0) - min(v(xfe.b0a), v(xfe.b0b))
let g1 = v(t1) - min(v(xfe.b1a), v(xfe.b1b))
let g2 = v(t2) - min(v(xfe.b2a), v(xfe.b2b))
let g3 = v(t3) - min(v(xfe.b3a), v(xfe.b3b))
let trim_sw_off_vgs_max_v = max(max(g0, g1), max(g2, g3))
print trim_sw_off_vgs_max_v
.endc
.end
