ctle: CTLE boost per code
.csparam vddv={vdd}
.option warn=1
.options maxwarns=1000000

* supplies, one vcc source a block
Vcc0 vcc0 0 {vcc}
Vcc1 vcc1 0 {vcc}
Vcc2 vcc2 0 {vcc}
Vcc3 vcc3 0 {vcc}
Vccl vccl 0 {vcc}
Vdd vdd 0 {vdd}

* bias
* the bench's 100 uA through its 1 Mohm source resistance
Iref vccl iref 100u
Rref vccl iref 1meg
XB iref vb vccl 0 bias

* source and front end
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp sp1 50
Rsn sn sn1 50
Ccp sp1 pip 100n
Ccn sn1 pin 100n
XPp pip corep vccl 0 esd_pad
XPn pin coren vccl 0 esd_pad
Vt1 th 0 {vcc}
XF corep coren fp fn th 0 th 0 vb vcc0 0 fe_darlington
* FE output to CTLE1, about 100 um
Cw_fp fp 0 15f
Cw_fn fn 0 15f

* codes
* logic level (0 / VDD) into level_shift, y to both stages' gates
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Vacal acal 0 0
XL0 a0 c0 vccl vdd 0 level_shift
XL1 a1 c1 vccl vdd 0 level_shift
XL2 a2 c2 vccl vdd 0 level_shift
XL3 a3 c3 vccl vdd 0 level_shift
XLcal acal cal vccl vdd 0 level_shift
* code lines to both stages, about 100 um each
Cw_c0 c0 0 15f
Cw_c1 c1 0 15f
Cw_c2 c2 0 15f
Cw_c3 c3 0 15f

* the chain
X1 fp fn o1p o1n c0 c1 c2 c3 cal vb vcc1 0 ctle_stage
* CTLE1 to CTLE2, about 50 um
Cw_o1p o1p 0 7.5f
Cw_o1n o1n 0 7.5f
X2 o1p o1n o2p o2n c0 c1 c2 c3 0 vb vcc2 0 ctle_stage
* CTLE2 to slicer_buffer, about 50 um
Cw_o2p o2p 0 7.5f
Cw_o2n o2n 0 7.5f
X3 o2p o2n o3p o3n vb vcc3 0 slicer_buffer
* slicer_buffer to five slicers, 150 um a branch
Cw_o3p o3p 0 112.5f
Cw_o3n o3n 0 112.5f

* five slicers as the load
* clock held at L level (static for ac)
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

* operating point at code 15
alter va0 dc = $&vddv
alter va1 dc = $&vddv
alter va2 dc = $&vddv
alter va3 dc = $&vddv
op
let cm = (v(fp)+v(fn))/2
set cmin = "$&cm"
let cm = (v(o1p)+v(o1n))/2
set cm1 = "$&cm"
let cm = (v(o2p)+v(o2n))/2
set cm2 = "$&cm"
let cm = (v(o3p)+v(o3n))/2
set cm3 = "$&cm"
let i = -1000*i(vcc1)
set i1 = "$&i"
let i = -1000*i(vcc2)
set i2 = "$&i"
let i = -1000*i(vcc3)
set i3 = "$&i"
let odmin = 10
let od = @n.x1.xm1_0.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x1.xm1_1.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x1.xm1_2.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x1.xm1_3.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x1.xm2_0.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x1.xm2_1.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x1.xm2_2.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x1.xm2_3.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x2.xm1_0.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x2.xm1_1.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x2.xm1_2.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x2.xm1_3.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x2.xm2_0.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x2.xm2_1.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x2.xm2_2.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
let od = @n.x2.xm2_3.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
set csod = "$&odmin"
* the cal level switches that are on out of cal: k's pull-down to kl, both stages
let od = @n.x1.xmk2.nsg13_hv_nmos[vgt]
set calod0 = "$&od"
if od < odmin
  let odmin = od
end
let od = @n.x2.xmk2.nsg13_hv_nmos[vgt]
if od < odmin
  let odmin = od
end
set odall = "$&odmin"

* cal on, code 15 kept
ac dec 10 1e7 1e10
let h2 = v(o2p)-v(o2n)
meas ac g_nocal find vdb(h2) at=1e8
meas ac g_nocal4 find vdb(h2) at=4e9
set gn = "$&g_nocal"
set gn4 = "$&g_nocal4"
alter vacal dc = $&vddv
op
let od = @n.x1.xmk1.nsg13_hv_pmos[vgt]
set calod1 = "$&od"
let odmin = $odall
if od < odmin
  let odmin = od
end
set odall = "$&odmin"
let cm = (v(o1p)+v(o1n))/2
set cm1cal = "$&cm"
ac dec 10 1e7 1e10
let h2 = v(o2p)-v(o2n)
meas ac g_cal find vdb(h2) at=1e8
meas ac g_cal4 find vdb(h2) at=4e9
let r = $gn - g_cal
set rej = "$&r"
let r = $gn4 - g_cal4
set rej4 = "$&r"
alter vacal dc = 0

* every code
* gain from the FE's output to CTLE2's output
set bminv = 1000
set bmaxv = -1000
set stepv = -1000
* the first step is against 1000 dB, far below any real step
set prev = 1000
set dcl = ( )
set bl = ( )
foreach ci 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $ci
  let v0 = (code - 2*floor(code/2))*vddv
  let v1 = (floor(code/2) - 2*floor(code/4))*vddv
  let v2 = (floor(code/4) - 2*floor(code/8))*vddv
  let v3 = floor(code/8)*vddv
  alter va0 dc = $&v0
  alter va1 dc = $&v1
  alter va2 dc = $&v2
  alter va3 dc = $&v3
  ac dec 20 1e7 2e10
  let h2 = (v(o2p)-v(o2n))/(v(fp)-v(fn))
  meas ac gdc find vdb(h2) at=1e7
  meas ac g8 find vdb(h2) at=8e9
  let boost = g8 - gdc
  if boost < $bminv
    set bminv = "$&boost"
  end
  if boost > $bmaxv
    set bmaxv = "$&boost"
  end
  let st = boost - $prev
  if st > $stepv
    set stepv = "$&st"
  end
  set prev = "$&boost"
  set dcl = ( $dcl $&gdc )
  set bl = ( $bl $&boost )
  destroy all
end

* figures
echo "cm_in_v = $cmin"
echo "cm_ctle1_out_v = $cm1"
echo "cm_ctle2_out_v = $cm2"
echo "cm_sbuf_out_v = $cm3"
echo "cm_ctle1_out_cal_v = $cm1cal"
echo "i_ctle1_ma = $i1"
echo "i_ctle2_ma = $i2"
echo "i_sbuf_ma = $i3"
echo "cs_switch_overdrive_min_v = $csod"
echo "cal_off_switch_overdrive_v = $calod0"
echo "cal_switch_overdrive_v = $calod1"
echo "switch_overdrive_min_v = $odall"
echo "cal_rejection_db = $rej"
echo "cal_rejection_4g_db = $rej4"
let k = 0
foreach g $dcl
  echo "dc_gain_db_c$&k = $g"
  let k = k + 1
end
let k = 0
foreach b $bl
  echo "boost_db_c$&k = $b"
  let k = k + 1
end
echo "boost_min_db = $bminv"
echo "boost_max_db = $bmaxv"
echo "boost_step_max_db = $stepv"
.endc
.end
