# Design notes: DFE circuits (slicer, mux_latch, idac, retime_ff)

Short entries: what failed, its cause, its fix. Figures are schematic (transistor-level,
ngspice) and name their deck and corner.

- **idac sign pair over 1.6 V Vce.** First cut put the sign-steering npn pair's bases at
  lv CMOS levels (emitters near 0.4 V) under collectors on the slicer's threshold nodes
  (~2.3 V): the off device would sit at |Vce| ~2 V, over the kit's vce_max. Fix: a cascode
  npn (base on vdd) keeps the lv switches below 0.5 V, and the sign pair's bases come from
  an rhigh level generator at VCC-0.65 / VCC-1.0 V (first VCC-0.55 V: the off steering
  device reached 1.60 V Vce in slicer_tcq, typical), so every device stays under 1.6 V with
  the load at VCC (fast) and out of saturation at full scale (slow_cold).
- **idac local reference saturated.** The reference unit's collector sat on a 10u/1u lv
  pmos diode: Vsg 0.85 V put the collector at 0.35 V under a 0.89 V base (Vbc 0.54 V,
  typical, op of build/dfe/dev s2). Fix: 40u/0.5u pmos diode (Vsg ~0.6 V).
- **mux_latch force on a follower output fails.** Pulling extra current from the select
  follower's emitter only raises its Vbe by tens of mV; it can't force the select. Fix:
  a 1 kohm rppd between follower and select base; the force current (0.6 to 1.0 mA, lv
  nmos switch under an npn with its base on vdd) drops 0.6 V or more across it.
- **Slicer sampled at the data transition in the DFE loop (slow).** r1_dfe_loop at slow
  first gave 19 wrong decisions of 72 with data centred on the clock crossing: the preamp
  and master delay the input, so the slicer samples the input about 21 ps before its
  clock crosses (sampling run in tests/review/r1_dfe_loop.py, slow); a UI centred on the
  crossing was sampled 10 ps after its opening edge. Fix: the bench centres each UI on the
  measured sampling instant, as the lane must with its clock delay (R2). Figure for the
  clock integrator: slicer_sampling_offset_ps.
- **idac carry glitch of 33 LSB.** r8_idac_step (typical), h1 code 31 -> 32 on a clocked
  slicer: the threshold swung by 33 LSB for ~100 ps. Cause: an off unit's sink pulled its
  drain to 0 V; switched on, that drain recharged to isum's 0.35 V through the cascode from
  the slicer's load. Fix: every unit is always on and steered either to isum or to a dump
  node held at the same vdd - Vbe by a diode-connected npn; unused upper units shrink by
  the parameter nu so they waste no current.
- **idac dc sweeps failed to converge.** With the units steered, isum (code 0) and idump
  (full scale) carried no current and floated; the code sweep crawled through gmin
  stepping and hit singular matrices. Fix: ilsb/8 keep-alive sinks on both nodes (the one
  on isum is a fixed 1/8 LSB on the sign's side, taken out by the offset trim).
- **dc sweep decoder.** A bench B source `floor(x) >= 15` came out false at x = 15.01 in
  ngspice (u14 never switched: a false 7.9 LSB step). Fix: compare with half-integers.
- **Slicer memory (sensitivity).** slicer_tcq (typical) resolves a +-5 mV alternating
  input without the kit's self-heating but sticks at +-10 mV with it: after a run of equal
  decisions the latch keeps its last state against inputs of about 10 mV. Master swing
  cut to 0.2 V under a 150 ohm common drop (slave track pair Vbc <= 0.15 V) and the preamp
  gain raised to ~1 did not move it; Nx=2 hold pairs did not converge at the operating
  point. Open: the figure stands as measured (sens_mv).
- **Operating point of the latches (open).** With static clocks, or at fast in
  benches/dfe_loop.sp, ngspice's operating point failed ("Transient op failed, timestep
  too small") at typical and fast (a deck of one slicer, one mux_latch, one retime_ff and
  two idacs under static clocks); slow_cold converged. Cause under study: the balanced
  cross-coupled pairs have three dc solutions. The clocked decks (slicer_tcq, r1, r8,
  retime_ff) converge at every corner run. Integrator: expect to need a nodeset or
  start-up help in the lane deck.
