* ctle_stage: one continuous-time linear equaliser stage (CTLE1 and CTLE2 are this cell).
* An npn13G2 pair with split tails (2 mA each from the bias line, 4 mA in all), a fixed
* degeneration RS between the emitters, and four weighted CS legs from each emitter
* to its own bottom plate, which a grounded hv nmos shorts to vss when its code bit is high.
*   DC gain = RL / (re + RS/2)          (about -0.5 dB a stage, the same at every code)
*   zero    = 1 / (2 pi (RS/2) CS)      CS a side = 27 fF x (c0 + 2 c1 + 4 c2 + 23 c3)
*   pole    = zero x (1 + RS/(2 re))    then the output pole RL x C_load
* Boost of two stages (same code) rises with the code: 1.9 / 2.0 dB at code 0, 7.7 / 9.2 dB
* at code 7 (the short channel's top), 15.4 / 18.2 dB at code 15 at slow / slow_cold
* (benches/ctle.sp, schematic).
* Why RS is not switched (finding R9): any RS switch sits at the emitter potential (1.17 V
* at slow_cold for CTLE2, up to 1.15 V for CTLE1); an hv nmos with its gate at VCC has only
* 0.27 V of overdrive there (body effect included), below the 0.5 V rule. The code therefore
* moves only CS, whose switches have their source at vss and 1.65 V of overdrive.
* cal (CTLE1 only; tie to vss on CTLE2): steers the tails from the input pair to a second
* pair (Qc1, Qc2) whose bases are joined at k and lifted to VCC. The input pair is then off
* (its Vbe falls to about 0.5 V), the stage's differential input is zero whatever the front
* end drives, the loads carry the same current (same output CM), and RS, CS, tails, loads and
* everything after see the same bias as in use: offset calibration trims all of it except the
* input pair's own Vbe mismatch (replaced by Qc1/Qc2's). Out of cal, k sits at kl (about
* VCC/4), so the steering pair is off with at most about 1.1 V of reverse Vbe.
* Why not the shunt switch of the plan (R12): an hv pmos shorting inp to inn (32 um) took only
* 1.7 dB off fe_darlington's differential (about 30 ohm a leg of output impedance), and one
* wide enough to matter would load the input with over 100 fF (doc/notes/ctle.md).
* Ports: inp inn (analog in, CM 1.85 to 2.125 V: front-end output or CTLE1 output; CTLE1's
*        input CM must stay >= about 1.95 V at fast to keep Vce <= 1.6 V with swing),
*        outp outn (analog out, CM VCC - 0.25 V, linear to >= 500 mVppd),
*        c0 c1 c2 c3 (hv code, 0 or VCC, from level_shift; c3 is the MSB),
*        cal (hv, 0 or VCC; 1 = calibrate), vb (bias line); supplies vcc vss.
* Output sense: outp - outn follows inp - inn (non-inverting).
.subckt ctle_stage inp inn outp outn c0 c1 c2 c3 cal vb vcc vss
* ---- loads: 124 ohm rppd (6 um wide for 2 mA): 2 mA x 124 ohm = 0.25 V below VCC (output CM)
XRL1 vcc outn vss rppd w=6u l=2.6u
XRL2 vcc outp vss rppd w=6u l=2.6u
* ---- input pair: Nx=4 runs 0.5 mA per emitter finger at rest and 1 mA at full steering,
* below the fT peak so the gain holds with swing; Nx=4 keeps Cbc on the previous stage small
XQ1 outn inp e1 vss npn13G2 Nx=4
XQ2 outp inn e2 vss npn13G2 Nx=4
* ---- split tails, 2 mA each: N = 20 units (Nx=10, m=2) over 1 kohm/20 = 50 ohm rsil
* (7 ohm/sq x 27.3/4 + 2 heads x 1.125 ohm), the bias line's ratio
XQT1 e1 vb t1 vss npn13G2 Nx=10 m=2
XRT1 t1 vss vss rsil w=4u l=27.3u
XQT2 e2 vb t2 vss npn13G2 Nx=10 m=2
XRT2 t2 vss vss rsil w=4u l=27.3u
* ---- degeneration RS = 213 ohm rppd between the emitters (RS/2 = 107 ohm per side):
* sets the DC gain near 0 dB and the boost ceiling (re + RS/2) / re; no DC flows in it
XRS e1 e2 vss rppd w=4u l=3u
* ---- CS legs: cap_cmim unit 4.24 x 4.24 um (27 fF); weights 1, 2, 4 (c0..c2, the short
* channel's fine steps) and 23 (c3: the long channel's offset, more than 1+2+4 so the boost
* rises with the code). Each leg has its own bottom plate per side (a shared plate would
* join e1 and e2 through the off leg).
* Switches: hv nmos, source at vss, gate at 0 / VCC, so Vgs = VCC (1.65 V overdrive at
* slow_cold); 3 um per unit: Ron x C_leg keeps the leg a capacitor to 8 GHz, and the off
* switch's junction (about 1/6 of the leg) is the residual that sets code 0's boost
XC1_0 e1 b1_0 cap_cmim w=4.24u l=4.24u
XC2_0 e2 b2_0 cap_cmim w=4.24u l=4.24u
XM1_0 b1_0 c0 vss vss sg13_hv_nmos w=3u l=0.45u ng=2
XM2_0 b2_0 c0 vss vss sg13_hv_nmos w=3u l=0.45u ng=2
* weight 2: 6 x 6 um, 6 um switch
XC1_1 e1 b1_1 cap_cmim w=6u l=6u
XC2_1 e2 b2_1 cap_cmim w=6u l=6u
XM1_1 b1_1 c1 vss vss sg13_hv_nmos w=6u l=0.45u ng=2
XM2_1 b2_1 c1 vss vss sg13_hv_nmos w=6u l=0.45u ng=2
* weight 4: 8.49 x 8.49 um, 12 um switch
XC1_2 e1 b1_2 cap_cmim w=8.49u l=8.49u
XC2_2 e2 b2_2 cap_cmim w=8.49u l=8.49u
XM1_2 b1_2 c2 vss vss sg13_hv_nmos w=12u l=0.45u ng=4
XM2_2 b2_2 c2 vss vss sg13_hv_nmos w=12u l=0.45u ng=4
* weight 23: 20.35 x 20.35 um (621 fF), 69 um switch
XC1_3 e1 b1_3 cap_cmim w=20.35u l=20.35u
XC2_3 e2 b2_3 cap_cmim w=20.35u l=20.35u
XM1_3 b1_3 c3 vss vss sg13_hv_nmos w=69u l=0.45u ng=24
XM2_3 b2_3 c3 vss vss sg13_hv_nmos w=69u l=0.45u ng=24
* ---- cal steering pair: Nx=4 like the input pair (same offset statistics); off, it adds
* only its Cbc (about 8 fF) on each output and its reverse Cbe on each emitter
XQc1 outn k e1 vss npn13G2 Nx=4
XQc2 outp k e2 vss npn13G2 Nx=4
* k driver: an hv inverter on VCC from calb; its pull-down goes to kl, not vss, so that the
* off steering pair's reverse Vbe stays near 1 V (CTLE2's emitters reach 1.5 V at fast).
* The pmos carries the pair's base current in cal (about 10 uA): 4 um
XMk1 k calb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=2
XMk2 k calb kl vss sg13_hv_nmos w=1u l=0.45u ng=1
* kl = VCC/4 from an rhigh divider: 20 uA (1300 ohm/sq: 91 kohm over 30 kohm)
XRk1 vcc kl vss rhigh w=0.5u l=35u
XRk2 kl vss vss rhigh w=0.5u l=11.5u
* cal inverter on VCC (static; minimum hv devices): calb = not cal
XMci1 calb cal vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
XMci2 calb cal vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* ---- wire loads: the emitter nets run across the CS array (about 40 um each)
Cw_e1 e1 vss 6f
Cw_e2 e2 vss 6f
.ends ctle_stage
