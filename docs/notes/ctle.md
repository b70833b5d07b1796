# Design notes: ctle_stage, slicer_buffer (helper ctle)

Short entries: what failed, its cause, its fix. Figures are schematic (transistor) figures
from plain ngspice; deck and corner named.

## RS switch ruled out (R9)
- Considered: switch part of RS between the emitters with an hv nmos (gate at VCC).
- Cause: the switch's source sits at the emitter potential, 1.175 V for CTLE2 at slow_cold;
  measured Vgs - Vth (body effect included) of an hv nmos there is 0.27 V (0.47 V at 1.0 V,
  0.76 V at 0.75 V), below the 0.5 V rule.
- Fix: RS fixed (213 ohm rppd); the code moves only the CS legs, whose hv nmos have their
  source at vss (1.65 V overdrive at slow_cold, benches/ctle.sp). The DC gain is therefore the
  same at every code (-0.8 to -1.4 dB for both stages over the corners).

## Code 0 boost too high, code 7 already at the long channel's boost (first cut)
- Failed: first cut with 15 x 96 fF of CS a side and 10 um of switch per unit gave 3.8 dB of
  boost at code 0 and 16.6 dB at code 7 (typical; exploration deck).
- Cause: the off switch's drain junction and overlap capacitance stays in series with the
  leg's cap; over 1.4 pF of CS that residual alone made a low zero. Far more CS than the 13 dB
  target needs.
- Fix: CS cut to 0.8 pF a side, switch width tied to the leg (3 um per 27 fF), RS raised from
  180 to 213 ohm so each fF gives more boost. Code 0: 1.5 to 1.6 dB, code 15: 15.3 dB (slow)
  and 18.0 dB (slow_cold).

## Binary code wasted the short channel's codes
- Failed: binary weights 1, 2, 4, 8 put codes 0..7 over 1.4..12.2 dB and codes 8..15 over
  only 13.2..17.4 dB (typical), so the short channel (5 dB) could use codes 0..3 only.
- Cause: boost in dB saturates with CS; the binary MSB adds too little over the lower bits.
- Fix: weights 1, 2, 4, 23 (unit 27 fF): codes 0..7 give 1.4..8.0 dB, 8..15 give
  15.7..17.4 dB (typical); still monotonic (c3's weight exceeds 1+2+4).

## cal shunt switch did not zero a live front end (R12 as planned)
- Failed: an hv pmos shorting CTLE1's inputs (32 um, 1.05 V overdrive at slow_cold) took only
  1.7 dB off the FE's differential with fe_darlington driving (benches/ctle_cal.sp with that
  cell: 1.65 dB typical, 1.72 dB slow_cold, 1.76 dB fast; 5 to 6.6 dB against the 150 ohm
  stand-in of benches/ctle.sp).
- Cause: the shunt-feedback FE has about 30 ohm a leg of output impedance; a shunt switch must
  be well under 2 x 30 ohm, an hv pmos of several hundred um with over 100 fF on each input.
- Fix: cal steers CTLE1's tails to a second npn pair (Nx=4) whose bases are joined at k and
  lifted to VCC by an hv inverter; the input pair turns off (Vbe about 0.5 V), the loads keep
  their current, and RS, CS, tails, loads and what follows keep their bias, so the trims take
  all of it but the input pair's own Vbe mismatch (replaced by the steering pair's). Out of cal
  k sits at kl = VCC/4 (rhigh divider, 20 uA), keeping the off pair's reverse Vbe near 1 V.
  benches/ctle_cal.sp with fe_darlington: rejection 56 to 60 dB at 100 MHz, 25 to 28 dB at
  4 GHz (Cbc feed-through of the off input pair), output CM moves by 1 to 2 mV. Cost: code 0's
  boost rose from 1.6 to 2.0 dB at slow_cold (the steering pair's reverse Cbe on the emitters;
  the shunt pmos's input capacitance is gone), still under the 3 dB row.

## CTLE1 Vce at fast with a low input CM
- Found: with the input CM at 1.9 V, CTLE1's pair reaches Vce = 1.616 V at fast with
  540 mVppd out (benches/ctle_lin.sp with a 150 ohm stand-in; 1.815 V at 1.7 V CM).
- Cause: Vce = (VCC - 0.25 V + swing) - (input CM - swing - Vbe); the output CM is fixed by
  the interface, so only the input CM moves it.
- Fix: none in the cell with the real front end: fe_darlington's output CM is 2.02 V at fast
  (1.97 typical, 1.87 slow), and benches/ctle_lin.sp, now driven by the real FE, gives
  Vce <= 1.544 V at fast with 633 mVppd out. The integrator must keep CTLE1's input CM
  >= about 1.95 V at fast (a FE change that lowers it would break this).

## Bench mechanics (ngspice control language)
- Failed: first ctle.sp lost its op vectors after the next analysis and min(a, b) is not a
  two-argument function; the run printed errors (which spicelib turns into a failure).
- Fix: carry figures across analyses in `set` variables and compare with `if`.
