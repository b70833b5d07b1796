fe_lin: front-end linearity
.csparam vddv={vdd}
.param al=0.4 as=0.05
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vcc iref 100u
Rref vcc iref 1meg
XB iref vb vcc 0 bias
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
Vc3 c3s 0 {vdd}
Rc3 c3s ca3 1k
XLc3 ca3 c3 vcc vdd 0 level_shift
Vlo los 0 0
Rlo los alo 1k
XLlo alo lo vcc vdd 0 level_shift
* ---- chain L: 800 mVppd at the pads
VLp lsp 0 ac 0.5 pwl(0 0 0.1n {-al} 0.5n {-al} 0.53n {al} 1n {al} 1.03n {-al} 1.5n {-al} r=0.5n)
VLn lsn 0 ac -0.5 pwl(0 0 0.1n {al} 0.5n {al} 0.53n {-al} 1n {-al} 1.03n {al} 1.5n {al} r=0.5n)
RLp lsp lspc 50
RLn lsn lsnc 50
CLp lspc lpadp 100n
CLn lsnc lpadn 100n
XLPp lpadp lcorep vcc 0 esd_pad
XLPn lpadn lcoren vcc 0 esd_pad
XLFE lcorep lcoren lfop lfon t0 t1 t2 t3 vb vcc 0 fe_darlington
Cw_lfop lfop 0 15f
Cw_lfon lfon 0 15f
XLC1 lfop lfon lc1p lc1n lo lo lo c3 lo vb vcc 0 ctle_stage
Cw_lc1p lc1p 0 15f
Cw_lc1n lc1n 0 15f
XLC2 lc1p lc1n lc2p lc2n lo lo lo c3 lo vb vcc 0 ctle_stage
* ---- chain S: 100 mVppd at the pads
VSp ssp 0 pwl(0 0 0.1n {-as} 0.5n {-as} 0.53n {as} 1n {as} 1.03n {-as} 1.5n {-as} r=0.5n)
VSn ssn 0 pwl(0 0 0.1n {as} 0.5n {as} 0.53n {-as} 1n {-as} 1.03n {as} 1.5n {as} r=0.5n)
RSp ssp sspc 50
RSn ssn ssnc 50
CSp sspc spadp 100n
CSn ssnc spadn 100n
XSPp spadp scorep vcc 0 esd_pad
XSPn spadn scoren vcc 0 esd_pad
XSFE scorep scoren sfop sfon t0 t1 t2 t3 vb vcc 0 fe_darlington
Cw_sfop sfop 0 15f
Cw_sfon sfon 0 15f
XSC1 sfop sfon sc1p sc1n lo lo lo c3 lo vb vcc 0 ctle_stage
Cw_sc1p sc1p 0 15f
Cw_sc1n sc1n 0 15f
XSC2 sc1p sc1n sc2p sc2n lo lo lo c3 lo vb vcc 0 ctle_stage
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
  let vpad = v(lpadp)-v(lpadn)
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
let v0 = vddv*(best - 2*floor(best/2))
let v1 = vddv*(floor(best/2) - 2*floor(best/4))
let v2 = vddv*(floor(best/4) - 2*floor(best/8))
let v3 = vddv*(floor(best/8) - 2*floor(best/16))
alter va0 dc = $&v0
alter va1 dc = $&v1
alter va2 dc = $&v2
alter va3 dc = $&v3

* square wave at the corner's temperature
option temp=$tcorner
tran 1p 4.6n 0 2p
let lpad = v(lpadp)-v(lpadn)
let lout = v(lfop)-v(lfon)
let spad = v(spadp)-v(spadn)
let sout = v(sfop)-v(sfon)
meas tran lpad_hi avg lpad from=3.77n to=4.0n
meas tran lpad_lo avg lpad from=4.27n to=4.5n
meas tran lout_hi avg lout from=3.77n to=4.0n
meas tran lout_lo avg lout from=4.27n to=4.5n
meas tran spad_hi avg spad from=3.77n to=4.0n
meas tran spad_lo avg spad from=4.27n to=4.5n
meas tran sout_hi avg sout from=3.77n to=4.0n
meas tran sout_lo avg sout from=4.27n to=4.5n
meas tran fe_out_min_v min v(lfop) from=2n to=4.6n
let fe_pad_vppd_large = abs(lpad_hi - lpad_lo)
let fe_out_vppd_large = abs(lout_hi - lout_lo)
let fe_gain_large_db = 20*log10(fe_out_vppd_large/fe_pad_vppd_large)
let fe_gain_small_db = 20*log10(abs(sout_hi - sout_lo)/abs(spad_hi - spad_lo))
let fe_compression_db = fe_gain_large_db - fe_gain_small_db
print fe_pad_vppd_large fe_out_vppd_large fe_gain_large_db fe_gain_small_db fe_compression_db
echo "trim_code = $bestc"
.endc
.end
