sbuf: slicer buffer
.csparam vccv={vcc}
.option warn=1
.options maxwarns=1000000

* supplies and bias
Vcc3 vcc3 0 {vcc}
Vccl vccl 0 {vcc}
Iref vccl iref 100u
Rref vccl iref 1meg
XB iref vb vccl 0 bias

* CTLE2 stand-in
Vsp sp 0 dc {vcc-0.25} ac 0.5 sin({vcc-0.25} 0.0225 1g)
Vsn sn 0 dc {vcc-0.25} ac -0.5 sin({vcc-0.25} -0.0225 1g)
Rsp sp ip 124
Rsn sn in 124
Cw_ip ip 0 7.5f
Cw_in in 0 7.5f

* buffer and its wire
X3 ip in o3p o3n vb vcc3 0 slicer_buffer
Cw_o3p o3p 0 112.5f
Cw_o3n o3n 0 112.5f

* five slicers, clock held at L level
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
op
let cm_out_v = (v(o3p)+v(o3n))/2
let i_sbuf_ma = -1000*i(vcc3)
print cm_out_v i_sbuf_ma
ac dec 40 1e7 4e10
let h = v(o3p)-v(o3n)
meas ac dc_gain_db find vdb(h) at=1e7
meas ac gdb8 find vdb(h) at=8e9
meas ac gdb12 find vdb(h) at=12e9
meas ac gpk max vdb(h)
let g3 = dc_gain_db - 3
meas ac bw3 when vdb(h)=$&g3 fall=last
let g8_db = gdb8 - dc_gain_db
let g12_db = gdb12 - dc_gain_db
let peak_db = gpk - dc_gain_db
let bw3_ghz = bw3/1e9
print g8_db g12_db peak_db bw3_ghz
* small and full sine, 1 GHz
tran 2p 5n 1n
let o = v(o3p)-v(o3n)
meas tran omax max o
meas tran omin min o
set gs = "$&omax"
set gsn = "$&omin"
let am = 0.225
let amn = -0.225
let cmv = vccv - 0.25
alter @vsp[sin] = [ $&cmv $&am 1e9 ]
alter @vsn[sin] = [ $&cmv $&amn 1e9 ]
tran 2p 5n 1n
let o = v(o3p)-v(o3n)
meas tran omax2 max o
meas tran omin2 min o
let out_pp_mv = 1000*(omax2 - omin2)
let compression_db = 20*log10(10*($gs - $gsn)/(omax2 - omin2))
let vce_max_v = vecmax(v(o3n)-v(x3.e1))
let t = vecmax(v(o3p)-v(x3.e2))
if t > vce_max_v
  let vce_max_v = t
end
let vbc_max_v = vecmax(v(ip)-v(o3n))
let t = vecmax(v(in)-v(o3p))
if t > vbc_max_v
  let vbc_max_v = t
end
let vce_tail_max_v = vecmax(v(x3.tc1)-v(x3.t1))
let t = vecmax(v(x3.tc2)-v(x3.t2))
if t > vce_tail_max_v
  let vce_tail_max_v = t
end
let vbc_tail_max_v = vecmax(v(vb)-v(x3.tc1))
let t = vecmax(v(vb)-v(x3.tc2))
if t > vbc_tail_max_v
  let vbc_tail_max_v = t
end
print out_pp_mv compression_db vce_max_v vbc_max_v vce_tail_max_v vbc_tail_max_v
.endc
.end
