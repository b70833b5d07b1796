slicer_tcq: slicer clock-to-output and sensitivity
.option warn=1
.options maxwarns=1000000
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
* bench reference: 100 uA through its own 1 Mohm
Iref vcc iref 100u
Rref vcc iref 1Meg
Xbias iref vb vcc 0 bias
* ---- bench clock: H-level square wave (VCC / VCC-0.3 V, 15 ps edges) through 50 ohm into
* an npn emitter-follower pair (0.8 mA each) that delivers L level (about 1.5 V typical)
Vckp ckhp 0 PULSE({vcc-0.3} {vcc} 20p 15p 15p 47.5p 125p)
Vckn ckhn 0 PULSE({vcc} {vcc-0.3} 20p 15p 15p 47.5p 125p)
Rckp ckhp ckbp 50
Rckn ckhn ckbn 50
XQce1 vcc ckbp ckp 0 npn13G2 Nx=2
XQce2 vcc ckbn ckn 0 npn13G2 Nx=2
XQct1 ckp vb cet1 0 npn13G2 Nx=8
XRct1 cet1 0 0 rsil w=2u l=33.9u
XQct2 ckn vb cet2 0 npn13G2 Nx=8
XRct2 cet2 0 0 rsil w=2u l=33.9u
* ---- data source: CM VCC-0.25 V plus the pattern (half per leg), 150 ohm per leg
Vcm cm 0 {vcc-0.25}
Vdp dp cm PWL(0 0.15 85p 0.15 100p -0.15 210p -0.15 225p 0.15 335p 0.15 350p -0.15
+ 460p -0.15 475p 0.05 585p 0.05 600p -0.05 710p -0.05 725p 0.05 835p 0.05 850p -0.05
+ 960p -0.05 975p 0.01 1085p 0.01 1100p -0.01 1210p -0.01 1225p 0.01
+ 1335p 0.01 1350p -0.01 1460p -0.01 1475p 0.005 1585p 0.005 1600p -0.005
+ 1710p -0.005 1725p 0.005 1835p 0.005 1850p -0.005 1960p -0.005 1975p 0.0025
+ 2085p 0.0025 2100p -0.0025 2210p -0.0025 2225p 0.0025 2335p 0.0025 2350p -0.0025
+ 2460p -0.0025 2475p 0.0015 2585p 0.0015 2600p -0.0015 2710p -0.0015 2725p 0.0015
+ 2835p 0.0015 2850p -0.0015 2960p -0.0015 2975p 0.001 3085p 0.001 3100p -0.001
+ 3210p -0.001 3225p 0.001 3335p 0.001 3350p -0.001 3460p -0.001 3475p 0.0005
+ 3585p 0.0005 3600p -0.0005 3710p -0.0005 3725p 0.0005 3835p 0.0005 3850p -0.0005
+ 3960p -0.0005 3975p 0.00025 4085p 0.00025 4100p -0.00025 4210p -0.00025 4225p 0.00025
+ 4335p 0.00025 4350p -0.00025)
Vdn dn cm PWL(0 -0.15 85p -0.15 100p 0.15 210p 0.15 225p -0.15 335p -0.15 350p 0.15
+ 460p 0.15 475p -0.05 585p -0.05 600p 0.05 710p 0.05 725p -0.05 835p -0.05 850p 0.05
+ 960p 0.05 975p -0.01 1085p -0.01 1100p 0.01 1210p 0.01 1225p -0.01
+ 1335p -0.01 1350p 0.01 1460p 0.01 1475p -0.005 1585p -0.005 1600p 0.005
+ 1710p 0.005 1725p -0.005 1835p -0.005 1850p 0.005 1960p 0.005 1975p -0.0025
+ 2085p -0.0025 2100p 0.0025 2210p 0.0025 2225p -0.0025 2335p -0.0025 2350p 0.0025
+ 2460p 0.0025 2475p -0.0015 2585p -0.0015 2600p 0.0015 2710p 0.0015 2725p -0.0015
+ 2835p -0.0015 2850p 0.0015 2960p 0.0015 2975p -0.001 3085p -0.001 3100p 0.001
+ 3210p 0.001 3225p -0.001 3335p -0.001 3350p 0.001 3460p 0.001 3475p -0.0005
+ 3585p -0.0005 3600p 0.0005 3710p 0.0005 3725p -0.0005 3835p -0.0005 3850p 0.0005
+ 3960p 0.0005 3975p -0.00025 4085p -0.00025 4100p 0.00025 4210p 0.00025 4225p -0.00025
+ 4335p -0.00025 4350p 0.00025)
Rdp dp inp 150
Rdn dn inn 150
* ---- device under test with its threshold DACs at code 0
X1 inp inn ckp ckn outp outn ofsp ofsn vb vcc 0 slicer
Xofs ofsp ofsn 0 0 0 0 0 0 0 vb vcc vdd 0 idac_ofs ilsb=2.1u
Xh1 ofsp ofsn 0 0 0 0 0 0 0 0 0 0 0 vb vcc vdd 0 idac_h1 ilsb=3.7u
* ---- load: a real mux_latch (a input) and 60 um of wire per leg; its b input and select
* at static H levels, its clock the bench clock
Cw_outp outp 0 9f
Cw_outn outn 0 9f
Vhi hi 0 {vcc}
Vlo lo 0 {vcc-0.3}
XL outp outn hi lo hi lo 0 0 ckp ckn lq lqn vb vcc vdd 0 mux_latch
* ---- preamp tail headroom: a second slicer at 700 mVppd, the same source resistance
Vhp hp 0 {vcc-0.9}
Vhn hn 0 {vcc-1.2}
Vbp bp cm PWL(0 0.175 2n 0.175 2.015n -0.175)
Vbn bn cm PWL(0 -0.175 2n -0.175 2.015n 0.175)
Rbp bp binp 150
Rbn bn binn 150
X2 binp binn hp hn o2p o2n f2p f2n vb vcc 0 slicer
.control
tran 0.25p 4560p
let vt1 = v(x2.pe1) - v(x2.pt1)
let vt2 = v(x2.pe2) - v(x2.pt2)
meas tran vce_t1 max vt1 from=0.5n to=4.5n
meas tran vce_t2 max vt2 from=0.5n to=4.5n
let tail_vce_700 = vce_t1
if vce_t2 > vce_t1
  let tail_vce_700 = vce_t2
end
print tail_vce_700
let ckd = v(ckp) - v(ckn)
let od = v(outp) - v(outn)
meas tran tc2 when ckd=0 rise=2
meas tran tq2 when od=0 cross=2
let tcq_300_ps = (tq2 - tc2) * 1e12
meas tran tc6 when ckd=0 rise=6
meas tran tq6 when od=0 cross=6
let tcq_100_ps = (tq6 - tc6) * 1e12
print tcq_300_ps tcq_100_ps
let amps = vector(36)
compose amps values 300 300 300 300 100 100 100 100 20 20 20 20 10 10 10 10 5 5 5 5 3 3 3 3 2 2 2 2 1 1 1 1 0.5 0.5 0.5 0.5
let sens = 1000
let rec = 1000
let ok = 1
let okr = 1
let k = 1
while k <= 36
  meas tran tck when ckd=0 rise=$&k
  let tt = tck + 62.5e-12
  meas tran odk find od at=$&tt
  let sgn = 1 - 2 * ((k - 1) % 2)
  let first = ((k - 1) % 4) = 0
  echo od_$&k = $&odk
  let good = (odk * sgn) >= 0.15
  if first = 0
    if ok = 1
      if good = 1
        let sens = amps[k - 1]
      else
        let ok = 0
      end
    end
  end
  if okr = 1
    if good = 1
      let rec = amps[k - 1]
    else
      let okr = 0
    end
  end
  let k = k + 1
end
let sens_mv = sens
let recover_mv = rec
print sens_mv recover_mv
.endc
.end
