idac_step: idac sign steps under a slicer's preamp
.option warn=1
* No warning cap: every SOA warning of the run must be printed and counted.
.options maxwarns=1000000

* supplies and bias
Vcc vcc 0 {vcc}
Vdd vdd12 0 {vdd}
Iref vcc iref 100u
Rref vcc iref 1Meg
Xbias iref vb vcc 0 bias

* slicer clock at the L level, 8 GHz, 15 ps edges behind 50 ohm
Vckp ckhp 0 PULSE({vcc-1.2} {vcc-0.9} 20p 15p 15p 47.5p 125p)
Vckn ckhn 0 PULSE({vcc-0.9} {vcc-1.2} 20p 15p 15p 47.5p 125p)
Rckp ckhp ck_p 50
Rckn ckhn ck_n 50

* data, 600 mVppd (the slicer's range) at the H level, 20 ps edges behind 150 ohm
Vcm cm 0 {vcc-0.25}
Vdp dp cm PULSE(0.15 -0.15 0.2n 20p 20p 0.43n 0.9n)
Vdn dn cm PULSE(-0.15 0.15 0.2n 20p 20p 0.43n 0.9n)
Rdp dp inp 150
Rdn dn inn 150

* slicer A: h1 idac, slicer B: error idac
* No offset idacs: with them beside these two, no joint operating point is found at slow or fast.
XA inp inn ck_p ck_n oap oan ofpa ofna vb vcc 0 slicer
XB inn inp ck_n ck_p obp obn ofpb ofnb vb vcc 0 slicer
* mux-latch inputs and wire
Cw_oap oap 0 9f
Cw_oan oan 0 9f
Cw_obp obp 0 9f
Cw_obn obn 0 9f
* 40 um idacs to slicer
Cw_ofpa ofpa 0 6f
Cw_ofna ofna 0 6f
Cw_ofpb ofpb 0 6f
Cw_ofnb ofnb 0 6f

XHA ofpa ofna hs hu hu hu hu hu hu hu hb0 hb12 hb12 vb vcc vdd12 0 idac_h1 ilsb=3.7u
XEB ofpb ofnb es eu eu eu eu eu eu eu eu eu eu eu eu eu eu eu eb0 eu eu vb vcc vdd12 0 idac ilsb=3.7u

* code drivers: the logic's 1 kohm, 40 ps edges
* h1: -1, 0 at 0.5 ns, -1 at 2 ns, +63 at 3.5 ns, -63 at 5 ns
Vhs hs_d 0 PWL(0 0 0.5n 0 0.54n {vdd} 2n {vdd} 2.04n 0 3.5n 0 3.54n {vdd} 5n {vdd} 5.04n 0)
Rhs hs_d hs 1k
Vhb0 hb0_d 0 PWL(0 {vdd} 0.5n {vdd} 0.54n 0 2n 0 2.04n {vdd})
Rhb0 hb0_d hb0 1k
Vhu hu_d 0 PWL(0 0 3.5n 0 3.54n {vdd})
Rhb12 hu_d hb12 500
Rhu hu_d hu 143
* error: 0, -1 at 1 ns, 0 at 2.5 ns, -127 at 4 ns, +127 at 5.5 ns
Ves es_d 0 PWL(0 {vdd} 1n {vdd} 1.04n 0 2.5n 0 2.54n {vdd} 4n {vdd} 4.04n 0 5.5n 0 5.54n {vdd})
Res es_d es 1k
Veb0 eb0_d 0 PWL(0 0 1n 0 1.04n {vdd} 2.5n {vdd} 2.54n 0 4n 0 4.04n {vdd})
Reb0 eb0_d eb0 1k
Veu eu_d 0 PWL(0 0 4n 0 4.04n {vdd})
Reu eu_d eu 58.8

.control
tran 1p 7n

* every npn of each idac: reference, dump, cascode, sign pair, sign-level steering pair
let vce_ha_r = vecmax(abs(v(xha.xcore.pref) - v(xha.xcore.er)))
let vce_ha_d = vecmax(abs(v(vdd12) - v(xha.idump)))
let vce_ha_c = vecmax(abs(v(xha.xcore.sum) - v(xha.isum)))
let vce_ha_p = vecmax(abs(v(ofpa) - v(xha.xcore.sum)))
let vce_ha_n = vecmax(abs(v(ofna) - v(xha.xcore.sum)))
let vce_ha_gs = vecmax(abs(v(xha.xcore.gn) - v(xha.xcore.ge)))
let vce_ha_gb = vecmax(abs(v(xha.xcore.gp) - v(xha.xcore.ge)))
let vce_eb_r = vecmax(abs(v(xeb.xcore.pref) - v(xeb.xcore.er)))
let vce_eb_d = vecmax(abs(v(vdd12) - v(xeb.idump)))
let vce_eb_c = vecmax(abs(v(xeb.xcore.sum) - v(xeb.isum)))
let vce_eb_p = vecmax(abs(v(ofpb) - v(xeb.xcore.sum)))
let vce_eb_n = vecmax(abs(v(ofnb) - v(xeb.xcore.sum)))
let vce_eb_gs = vecmax(abs(v(xeb.xcore.gn) - v(xeb.xcore.ge)))
let vce_eb_gb = vecmax(abs(v(xeb.xcore.gp) - v(xeb.xcore.ge)))

* largest of each kind, then of all
let idac_vce_sign_max = max(max(vce_ha_p, vce_ha_n), max(vce_eb_p, vce_eb_n))
let idac_vce_steer_max = max(max(vce_ha_gs, vce_ha_gb), max(vce_eb_gs, vce_eb_gb))
let idac_vce_cascode_max = max(vce_ha_c, vce_eb_c)
let idac_vce_ref_max = max(max(vce_ha_r, vce_eb_r), max(vce_ha_d, vce_eb_d))
let soa_idac_vce_max = max(max(idac_vce_sign_max, idac_vce_steer_max), max(idac_vce_cascode_max, idac_vce_ref_max))
print idac_vce_sign_max idac_vce_steer_max idac_vce_cascode_max idac_vce_ref_max
print soa_idac_vce_max
.endc
.end
