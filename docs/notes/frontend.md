# Design notes: front end (esd_pad, fe_darlington, level_shift)

Figures are schematic (transistor) figures from the decks named, at the corner named.

## F1. Trim switches could not sit in the feedback resistor
- Failed: the plan switched segments of RF. RF sits at the input common mode (1.95 V typical,
  1.97 V slow_cold). An hv nmos with its gate at VCC (2.375 V at slow_cold) has Vgs of about
  0.4 V there, below its 0.75 V threshold: it never turns on. An hv pmos with its gate at 0 does
  turn on, but measured 1.0 kohm at W = 10 um (typical, Vsg = 1.9 V): the MSB leg would need
  about 80 um, over 100 fF on the input and a Ron with a large tempco in the termination.
- Cause: the Darlington's input sits two Vbe plus the degeneration above ground; no node of RF
  is low enough for an nmos, and the pmos is too weak for a 100 ohm network.
- Fix: the termination is trimmed through the emitter (series) feedback of the Darlington.
  Rin ~ (1 + RF/RL) / Gm, so four binary resistor legs bridging the two output devices'
  emitters (at 0.15 to 0.25 V) lower RE_eff and Rin. Each hv nmos sits mid-leg: overdrive
  1.43 V at slow_cold when on, Vgs -0.18 V when off (benches/fe_ac.sp). No DC flows in the
  bridge, so the code does not move the operating point. Code 0 = highest Rin.

## F2. rsil degeneration would drift the termination with temperature
- Failed (by estimate, before committing): RE of rsil (+3100 ppm/K) moves Rin ~ RE_eff + 1/gm
  by about 20 % from 25 to 100 C, outside 45..55 ohm after a 25 C trim.
- Fix: RE, RF, RL and the bridge are rppd (+170 ppm/K). Trimmed drift is now -1.3 % to +5 %
  (benches/term.sp: e.g. slow 50.4 -> 49.7 at 0 C, 52.9 at 100 C).

## F3. Tails do not fit under the Darlington
- Failed: a split-tail degenerated pair for Q2 (current from the bias line). Q2's emitter is
  Vin - Vbe1 - Vbe2 = 0.15 to 0.25 V; a tail needs 0.45 V, and Vin can not rise (Vin = Vout at
  DC through RF, and Vout must leave the load its drop).
- Fix: Q2 is self-biased by RE to vss: Ic2 = (VCC - Vbe1 - Vbe2) / (RL + RE). Only the followers'
  tails hang on vb. Cost: Ic2 follows VCC - 2 Vbe, about 5 mA a leg at slow_cold, 7 typical,
  8.5 fast (FE total 11.9 / 16.1 / 19.7 mA, benches/fe_ac.sp).

## F4. Cascode bias tail over vce_max; cascode bias tracking
- Failed: the cascode base from a vb tail through 2 kohm (VCC - 0.4 V) put 1.96 V across that
  tail (SOA warning at typical, benches/fe_ac.sp); after a series resistor fixed that, Q3 still
  reached Vbc 0.37 V at fast while Q2 reached 0.34 V at slow_cold, because VCC - 0.4 V follows
  VCC one to one but the signal levels follow Vbe1 + Vbe2 + Ve2.
- Fix: vcas is a replica (two diode-connected npn13G2 over 1.37 kohm, fed by 1.5 kohm from VCC):
  vcas - Vin = +0.035 V slow_cold, +0.07 typical, +0.1 fast. Largest Vbc now 0.25 V at
  slow_cold, 0.25 V at fast; largest Vce 1.46 V at fast (tests/review/r6_fe_vce.py).

## F5. Large-signal compression at slow_cold (open)
- Missed: at 800 mVppd the feedback carries Vin/Rin = 4 mA peak and the load about 2 mA more,
  so Q2 needs about 6 mA a leg; at slow_cold it has about 5 mA. Compression of the settled
  gain at 800 mVppd (benches/fe_lin.sp at each corner's trim code): typical 0.67 dB, fast
  0.24 dB, slow 1.15 dB, slow_cold 2.7 dB.
- Cause: the self-bias of F3 (current falls with VCC - 2 Vbe) and the current budget.
- Options (for the lead): more current (about +5 mA typical for 6.5 mA a leg at slow_cold), or
  a part of the termination passive (a differential resistor between the inputs, no bias
  current), which halves the feedback's peak current.

## F6. Bench pitfalls
- `meas ac ... when` at a -3 dB level out of the swept range fails: sweep to 100 GHz.
- The first transient of the R6 deck stopped with "timestep too small" at a PWL breakpoint
  with the HBT self-heating nodes; a 2 ps maximum step fixes it.
- ngspice `let` results live in the plot of the analysis that made them: print each figure
  before the next analysis.
