fe_level_shift: trim level shifters
.csparam vddv={vdd}
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Va as 0 pulse(0 {vdd} 1n 100p 100p 9n 20n)
Ra as a 1k
Xl a y vcc vdd 0 level_shift
Cw_y y 0 30f
Vsw sw 0 0.2
XMload sw y sw 0 sg13_hv_nmos w=64u l=0.45u ng=8
.tran 10p 20n
.control
run
meas tran ls_y_high_v find v(y) at=9.5n
meas tran ls_y_low_v find v(y) at=19.5n
let halfdd = vddv/2
meas tran ls_rise trig v(a) val=halfdd rise=1 targ v(y) val=1.2 rise=1
meas tran ls_fall trig v(a) val=halfdd fall=1 targ v(y) val=1.2 fall=1
meas tran icc_hi avg i(vcc) from=9n to=9.9n
meas tran icc_lo avg i(vcc) from=19n to=19.9n
meas tran idd_hi avg i(vdd) from=9n to=9.9n
meas tran idd_lo avg i(vdd) from=19n to=19.9n
let ls_rise_ns = ls_rise*1e9
let ls_fall_ns = ls_fall*1e9
let ls_icc_static_na = max(abs(icc_hi), abs(icc_lo))*1e9
let ls_idd_static_na = max(abs(idd_hi), abs(idd_lo))*1e9
print ls_rise_ns ls_fall_ns ls_icc_static_na ls_idd_static_na
.endc
.end
