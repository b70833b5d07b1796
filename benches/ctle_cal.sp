ctle_cal: CTLE1's cal steering with the real front end driving (finding R12)
* Run by hand: python3 benches/run_block.py benches/ctle_cal.sp CORNER
* Source: ac 1 differential behind 50 ohm a leg and 100 nF of AC coupling (bench parts) into
* fe_darlington (trim code 5), whose outputs drive CTLE1 (code 0) loaded by CTLE2 and the
* lane's estimated wires. cal comes from a level_shift cell (0 / VDD in).
* Prints: cm_cal_off_v, cm_cal_on_v (CTLE1's input CM), out_cm_cal_off_v, out_cm_cal_on_v
* (CTLE1's output CM), fe_diff_off_db (the FE's differential at CTLE1's input, 100 MHz),
* cal_rejection_db (how far cal = 1 lowers CTLE1's differential output at 100 MHz),
* cal_rejection_4g_db (the same at 4 GHz), cal_switch_overdrive_v.
.csparam vddv={vdd}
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
op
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
op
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
.endc
.end
