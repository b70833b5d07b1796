* slicer
.subckt slicer inp inn ckp ckn outp outn ofsp ofsn vb vcc vss
* ---- preamp
* input pair, 0.5 mA each
XQp1 ofsn inp pe1 vss npn13G2 Nx=1
XQp2 ofsp inn pe2 vss npn13G2 Nx=1
* degeneration 1.3 kohm rppd: Gm ~ 1/700 ohm, the threshold per DAC uA
XRdg pe1 pe2 vss rppd w=1u l=4.75u
* split tails, 0.5 mA each (N=5)
XQpt1 pe1 vb pt1 vss npn13G2 Nx=5
XRpt1 pt1 vss vss rsil w=1u l=27.5u
XQpt2 pe2 vb pt2 vss npn13G2 Nx=5
XRpt2 pt2 vss vss rsil w=1u l=27.5u
* loads 600 ohm rppd: gain RL*Gm ~ 0.86
XRpl1 vcc ofsp vss rppd w=1u l=2.06u
XRpl2 vcc ofsn vss rppd w=1u l=2.06u
* ---- master latch, 1.0 mA: tracks while ckn is high, holds on ckp rising
* track pair Nx=2: half the self-heating of a held decision (F9)
XQm1 mn ofsp mt vss npn13G2 Nx=2
XQm2 mp ofsn mt vss npn13G2 Nx=2
* hold pair Nx=2, cross-coupled
XQm3 mn mp ml vss npn13G2 Nx=2
XQm4 mp mn ml vss npn13G2 Nx=2
* clock pair: track on ckn, hold on ckp
XQm5 mt ckn mtl vss npn13G2 Nx=1
XQm6 ml ckp mtl vss npn13G2 Nx=1
* tail N=10
XQmt mtl vb mte vss npn13G2 Nx=10
XRmt mte vss vss rsil w=4u l=54.8u
* neutralising dummies, base and emitter on the preamp output, collector on the far side
* Their Cbc cancels the track pair's, whose kick of the held decision into the preamp
* output gave the latch 15 mV of hysteresis at typical (6.9 mV with Nx=4; Nx=6 reverses
* it at slow_cold).
XQn1 mp ofsp ofsp vss npn13G2 Nx=4
XQn2 mn ofsn ofsn vss npn13G2 Nx=4
* loads 200 ohm under a shared 150 ohm: 0.2 V swing at CM VCC-0.25 V
XRmc vcc mtop vss rppd w=2u l=0.88u
XRm1 mtop mp vss rppd w=1u l=0.505u
XRm2 mtop mn vss rppd w=1u l=0.505u
* ---- slave latch, 0.9 mA: tracks the master while ckp is high, holds on ckn rising
XQs1 outn mp st vss npn13G2 Nx=1
XQs2 outp mn st vss npn13G2 Nx=1
XQs3 outn outp sl vss npn13G2 Nx=1
XQs4 outp outn sl vss npn13G2 Nx=1
XQs5 st ckp stl vss npn13G2 Nx=1
XQs6 sl ckn stl vss npn13G2 Nx=1
* tail N=9
XQst stl vb ste vss npn13G2 Nx=9
XRst ste vss vss rsil w=4u l=61.0u
* loads 333 ohm rppd: 0.3 V per side at 0.9 mA (H level out)
XRs1 vcc outp vss rppd w=1u l=1.03u
XRs2 vcc outn vss rppd w=1u l=1.03u
.ends slicer
