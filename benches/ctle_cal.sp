ctle_cal: CTLE1 calibration steering
.csparam vddv={vdd}
.option warn=1
.options maxwarns=1000000
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vcc iref 100u
Rref vcc iref 1meg
XB iref vb vcc 0 bias
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp sp1 50
Rsn sn sn1 50
Ccp sp1 pip 100n
Ccn sn1 pin 100n
Vt1 t1 0 {vcc}
XF pip pin fp fn t1 0 t1 0 vb vcc 0 fe_darlington
* FE output to CTLE1: about 50 um
Cw_fp fp 0 7.5f
Cw_fn fn 0 7.5f
Vacal acal 0 0
XL acal cal vcc vdd 0 level_shift
X1 fp fn o1p o1n 0 0 0 0 cal vb vcc 0 ctle_stage
Cw_o1p o1p 0 7.5f
Cw_o1n o1n 0 7.5f
X2 o1p o1n o2p o2n 0 0 0 0 0 vb vcc 0 ctle_stage
.control
set noaskquit
echo "soa_phase cal0"
op
let vcemax = 0
let vbcmax = -10
let nsoa = 0
let vce = abs(v(o1n)-v(x1.e1))
let vbc = v(fp)-v(o1n)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o1p)-v(x1.e2))
let vbc = v(fn)-v(o1p)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(x1.e1)-v(x1.t1))
let vbc = v(vb)-v(x1.e1)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(x1.e2)-v(x1.t2))
let vbc = v(vb)-v(x1.e2)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o1n)-v(x1.ec1))
let vbc = v(x1.k)-v(o1n)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o1p)-v(x1.ec2))
let vbc = v(x1.k)-v(o1p)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o2n)-v(x2.e1))
let vbc = v(o1p)-v(o2n)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o2p)-v(x2.e2))
let vbc = v(o1n)-v(o2p)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(x2.e1)-v(x2.t1))
let vbc = v(vb)-v(x2.e1)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(x2.e2)-v(x2.t2))
let vbc = v(vb)-v(x2.e2)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o2n)-v(x2.ec1))
let vbc = v(x2.k)-v(o2n)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o2p)-v(x2.ec2))
let vbc = v(x2.k)-v(o2p)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
set vce0 = "$&vcemax"
set vbc0 = "$&vbcmax"
set soa0 = "$&nsoa"
let cm_cal_off_v = (v(fp)+v(fn))/2
set cmoff = "$&cm_cal_off_v"
let out_cm_cal_off_v = (v(o1p)+v(o1n))/2
set ocmoff = "$&out_cm_cal_off_v"
ac dec 10 1e7 1e10
let hi = v(fp)-v(fn)
meas ac fe_diff_off_db find vdb(hi) at=1e8
let h = v(o1p)-v(o1n)
meas ac off1 find vdb(h) at=1e8
meas ac off4 find vdb(h) at=4e9
set doff = "$&off1"
set doff4 = "$&off4"
alter vacal dc = $&vddv
echo "soa_phase cal1"
op
let vcemax = 0
let vbcmax = -10
let nsoa = 0
let vce = abs(v(o1n)-v(x1.e1))
let vbc = v(fp)-v(o1n)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o1p)-v(x1.e2))
let vbc = v(fn)-v(o1p)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(x1.e1)-v(x1.t1))
let vbc = v(vb)-v(x1.e1)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(x1.e2)-v(x1.t2))
let vbc = v(vb)-v(x1.e2)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o1n)-v(x1.ec1))
let vbc = v(x1.k)-v(o1n)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o1p)-v(x1.ec2))
let vbc = v(x1.k)-v(o1p)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o2n)-v(x2.e1))
let vbc = v(o1p)-v(o2n)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o2p)-v(x2.e2))
let vbc = v(o1n)-v(o2p)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(x2.e1)-v(x2.t1))
let vbc = v(vb)-v(x2.e1)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(x2.e2)-v(x2.t2))
let vbc = v(vb)-v(x2.e2)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o2n)-v(x2.ec1))
let vbc = v(x2.k)-v(o2n)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
let vce = abs(v(o2p)-v(x2.ec2))
let vbc = v(x2.k)-v(o2p)
if vce > vcemax
  let vcemax = vce
end
if vbc > vbcmax
  let vbcmax = vbc
end
if vce > 1.6
  let nsoa = nsoa + 1
end
set vce1 = "$&vcemax"
set vbc1 = "$&vbcmax"
set soa1 = "$&nsoa"
let cm_cal_on_v = (v(fp)+v(fn))/2
let out_cm_cal_on_v = (v(o1p)+v(o1n))/2
set ocmon = "$&out_cm_cal_on_v"
let cal_switch_overdrive_v = @n.x1.xmk1.nsg13_hv_pmos[vgt]
print cal_switch_overdrive_v
set cmon = "$&cm_cal_on_v"
ac dec 10 1e7 1e10
let h = v(o1p)-v(o1n)
meas ac on1 find vdb(h) at=1e8
meas ac on4 find vdb(h) at=4e9
let cal_rejection_db = $doff - on1
let cal_rejection_4g_db = $doff4 - on4
let cm_cal_off_v = $cmoff
let cm_cal_on_v = $cmon
let out_cm_cal_off_v = $ocmoff
let out_cm_cal_on_v = $ocmon
print cm_cal_off_v cm_cal_on_v out_cm_cal_off_v out_cm_cal_on_v cal_rejection_db cal_rejection_4g_db
let vce_max_cal0_v = $vce0
let vbc_max_cal0_v = $vbc0
let soa_devices_cal0 = $soa0
let vce_max_cal1_v = $vce1
let vbc_max_cal1_v = $vbc1
let soa_devices_cal1 = $soa1
print vce_max_cal0_v vbc_max_cal0_v soa_devices_cal0 vce_max_cal1_v vbc_max_cal1_v soa_devices_cal1
.endc
.end
