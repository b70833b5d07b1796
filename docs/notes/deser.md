# Design notes: deserialiser (cml2cmos, cmos_demux12, cmos_div2, rx_deser, bench deser)

- **cml2cmos, first cut: two-Vbe shift into a self-biased complementary amplifier.** The
  input CM after two Vbe (follower + diode) moved from 0.55 V (slow_cold) to 0.9 V (slow,
  100 C), because the H level follows VCC and the two Vbe fall 0.3 V from 0 to 100 C, while
  the amplifier's window moves the other way. The nmos and pmos pairs sit in series at 1.2 V
  and starve below 0.5 V: at slow_cold the converter did not switch at all (18 uA total
  supply), at typical it was 300 ps slow with 37 % clock duty (benches/deser_conv.sp).
  Fix: one Vbe only, then a 0.52 divider (with a speed-up capacitor across its upper leg) so
  the corner spread shrinks with the level; an nmos pair with a mirror load and a 200 uA tail
  from its own VDD reference, input window 0.65 to 1.0 V. The L-level clock converter
  (cml2cmos_l) spreads 0.47 to 0.81 V after its follower, too wide for any DC shift: it is AC
  coupled (100 fF, 10 k to 0.67 VDD), which a 50 % clock allows.
- **Deserialiser bench too slow (about 80 s per simulated ns).** 63 cmos_demux12 of 50 PSP
  devices each (latches with clocked keepers, two-inverter output buffers) made the bench
  about 40 CPU minutes a corner. Fix: latches with a weak long-channel keeper that the
  transmission gate overrides (6 devices, not 8), q0 taken straight from its latch and one
  inverter on q1 (36 devices a cell); two words compared (144 bits) after a 5 ns start.
- **First divider later than planned.** cmos_div2's output follows its clock's falling edge
  by about 0.29 ns at typical (slave latch, then the three-stage buffer sized for 36 loads),
  which put the 1 GHz edges on the S transitions (both change about 0.17 ns after CK2 rises).
  Fix: CK2 enters its converter inverted (ck2n on inp) in lane/rx_deser.spice, so the 1 GHz
  edges land about half a 2 Gb/s bit after the transitions; the deser bench prints the
  margins.
- **Timestep too small at 0.25 ns in the deser bench (trouble in bias's XQref) with a 10 ps
  maximum step.** The bias line's reference node is high impedance (ideal 100 uA, 1 Mohm) and
  the kit's self-heating node reported NaN in the operating point. Fix: 5 ps maximum step
  (the 4 GHz CML edges want it anyway).
- **Deser bench operating point failed at slow_cold** (gmin and source stepping, trouble in
  bias's XQref): the whole deck (about 2300 PSP devices and the CML drivers) has a
  high-impedance reference node. Fix in the bench only: `.nodeset` guesses for vb and iref
  and itl1 = 400 (guesses; the solution is free).
