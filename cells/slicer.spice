* slicer: one DFE slicer of the half-rate loop-unrolled DFE (E+, E-, O+, O-, error).
* npn13G2 preamp (split-tail degenerated pair) whose load nodes are the threshold nodes
* ofsp/ofsn, then a CML master-slave flip-flop. The decision is taken at the rising edge of
* ckp - ckn (master transparent while ckp < ckn, slave transparent while ckp > ckn); the
* output then holds for the whole clock period (2 UI).
* Ports: inp inn (analog, CM VCC-0.25 V +- 0.1 V, up to 600 mVppd, from slicer_buffer),
*        ckp ckn (L level, CK8 or CKB), outp outn (H level: high VCC, low VCC-0.3 V),
*        ofsp ofsn (threshold nodes: the preamp's collectors; idac outputs sink current here),
*        vb (bias line); supplies vcc vss.
* Threshold sign: a current I drawn from ofsp lowers outp's side of the preamp, so the
* input must rise by I*(re + Rdeg/2) (about 0.62 kohm * I) before outp wins: current out of
* ofsp moves the threshold UP (positive inp - inn); current out of ofsn moves it DOWN.
* Currents (typical): preamp 0.6 mA, master 1.0 mA, slave 0.9 mA: 2.5 mA from vcc.
* Sized for: input from slicer_buffer (about 150 ohm per leg), clock from an emitter
* follower at L level (>= 200 mV per side), output into one mux_latch data pair (Nx=1) plus
* about 60 um of wire (Cw in lane/). Every internal net is shorter than 20 um: no Cw here.
.subckt slicer inp inn ckp ckn outp outn ofsp ofsn vb vcc vss
* ---- preamp: Gm = 1/(re + Rdeg/2) ~ 1.6 mS sets the idac LSB (threshold = I / Gm), so the
* ten DACs fit their 2 mA full-scale budget; gain RL*Gm ~ 1 keeps the load pole near 8 GHz
* input pair: 0.3 mA each, Nx=1 keeps Cbc small on the threshold nodes
XQp1 ofsn inp pe1 vss npn13G2 Nx=1
XQp2 ofsp inn pe2 vss npn13G2 Nx=1
* degeneration between the split tails: 1.07 kohm rppd (Rdeg/2 ~ 535 ohm + re 86 ohm);
* no DC across it, so no headroom lost
XRdg pe1 pe2 vss rppd w=1u l=3.9u
* split tails, 0.3 mA each: N=3 units (Nx=3, 979/3 = 326 ohm rsil, 1 um wide)
XQpt1 pe1 vb pt1 vss npn13G2 Nx=3
XRpt1 pt1 vss vss rsil w=1u l=45.8u
XQpt2 pe2 vb pt2 vss npn13G2 Nx=3
XRpt2 pt2 vss vss rsil w=1u l=45.8u
* loads 600 ohm rppd: output CM VCC-0.18 V, 0.36 V per side at full steering
XRpl1 vcc ofsp vss rppd w=1u l=2.06u
XRpl2 vcc ofsn vss rppd w=1u l=2.06u
* ---- master latch, 1.0 mA: tracks ofsp/ofsn while ckn is high, holds on ckp rising
* track pair Nx=1 (1 mA fully steered is near peak fT for Nx=1)
XQm1 mn ofsp mt vss npn13G2 Nx=1
XQm2 mp ofsn mt vss npn13G2 Nx=1
* hold pair, cross-coupled
XQm3 mn mp ml vss npn13G2 Nx=1
XQm4 mp mn ml vss npn13G2 Nx=1
* clock pair: track on ckn, hold on ckp
XQm5 mt ckn mtl vss npn13G2 Nx=1
XQm6 ml ckp mtl vss npn13G2 Nx=1
* tail N=10: Nx=10, 979/10 = 97.9 ohm rsil, 4 um wide
XQmt mtl vb mte vss npn13G2 Nx=10
XRmt mte vss vss rsil w=4u l=54.8u
* loads 200 ohm rppd under a shared 150 ohm: internal swing 0.2 V per side at CM VCC-0.25 V,
* so the slave's track pair (collectors down to VCC-0.3 V) stays at Vbc <= 0.15 V and its
* base charge kicks the master less when it turns on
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
* tail N=9: Nx=9, 979/9 = 108.8 ohm rsil, 4 um wide
XQst stl vb ste vss npn13G2 Nx=9
XRst ste vss vss rsil w=4u l=61.0u
* loads 333 ohm rppd: 0.3 V per side at 0.9 mA (H level out)
XRs1 vcc outp vss rppd w=1u l=1.03u
XRs2 vcc outn vss rppd w=1u l=1.03u
.ends slicer
