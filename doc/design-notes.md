# polder-lane design notes

Each design failure met while building the lane: what failed, its cause, its fix. Figures
are schematic (transistor) figures from the deck and corner named in each entry, unless an
entry says it is an estimate. Sections follow the blocks; the lane's own entries come first.

## Lane integration, bias line and benches

### bias: two Vbe across the reference and the follower (SOA)
- Failed: the first bias line (beta-helper mirror, follower collector on VCC) put 1.61 V on
  both the reference's and the follower's Vce at typical, flagged by `.option warn=1` in the
  first lane run.
- Cause: the reference's collector sits at Vbe(ref) + Vbe(follower), the follower's at VCC
  over a base at about 0.89 V.
- Fix: 3 kohm in the reference's collector (0.3 V) and 2.4 kohm in the follower's (0.6 V);
  Vce is now 1.3 and 1.0 V at typical, 1.45 and 1.2 V at fast (bias-cell check, every corner).

### Lane bench: relative include paths
- Failed: the first lane deck could not find its header.
- Cause: ngspice runs in the run folder; the deck named the header relative to the root.
- Fix: the deck writer resolves every include to an absolute path.

### Hierarchy: variants of a cell are cells of their own
- Failed: signoff's netlist of bench `lane` held demux12 but not demux12_2g.
- Cause: signoff copies a listed cell's subcircuit and what it instantiates, not the rest
  of its file.
- Fix: demux12_2g, div2_2g and cml2cmos_l are listed as cells with the same schematic file.

### Lane bench: no operating point for the whole lane
- Failed: the whole lane with the transmitter and channel found no operating point in
  reasonable time: direct Newton failed, gmin stepping took 4 to over 15 minutes or never
  ended, and some runs then stopped at the first time point ("timestep too small") after
  "the temperature limiting function received NaN" (runs in build/lane, typical). The
  blocks alone, and the lane with its pads tied by 50 ohm to ground, converged in minutes.
- Cause: the front end biases its own input through its feedback while the transmitter's
  100 nF coupling leaves that node floating at DC; with about 600 npn13G2 (self-heating on)
  and a dozen bistable latches, Newton's first iterations drive some junctions far forward.
  Clamping the input with .ic or seeding every node with .nodeset did not cure it.
- Fix: every lane run powers up as the silicon does: all nodes start at 0 V (uic), the
  supplies, the reference and the code levels ramp over 300 ps, the clock starts at 3 ns
  and data after it; only the two coupling capacitors start charged to the common mode they
  hold (their time constants are 10 us and 10 ns). The ramp also starts the dividers from
  power-up, with no reset, at every corner.

### Lane bench: the S0..S7 sampling instant and the latency search
- Failed: the first lane runs compared 50 % of the bits wrong at typical and slow although
  S0..S7 carried every slicer decision in order (checked against the slicer input's sign at
  each decision instant: 0 differences, typical).
- Cause: two bench faults. The instant at which all eight streams are read was chosen from
  every transition in the run, power-up glitches included; and the latency search allowed
  only received-after-sent offsets, while the first word compared (after settling) is a
  later bit than the first sent.
- Fix: the reading instant is chosen from transitions after the settling time only, and the
  one fixed latency is searched over both signs; the stream order is still never searched.

### Lane bench: the clock sat a quarter UI from the eye's centre (R2)
- Failed: W1 put the E decision 0.25 UI (typical), 0.14 UI (slow) and 0.23 UI (slow_cold)
  from the transistor eye's centre, against R2's 0.1 UI.
- Cause: the eye centre was taken as the phase of greatest height; on a flat-topped eye
  (0.8 UI open, heights within a few mV over half of it) that phase can sit anywhere on the
  plateau, in the model's eye and the transistor's alike.
- Fix: the centre is the middle of the open span around the highest point (model/pda.py),
  for both the clock's placement and the reported offset.

### Lane bench: SOA warnings during power-up
- Failed: the SOA count hit ngspice's warning cap (1000) at every corner.
- Cause: during the 300 ps supply ramp and the bias line's settling the tails are still off
  and their collectors float up: Vce of 1.61 to 1.72 V on tails, followers and cascodes
  until about 0.9 ns (typical).
- Fix: the row counts warnings with signal, from the clock's start on; the power-up count is
  printed apart (soa_powerup_warnings) and the cap raised so that it is never reached (a run
  that reaches it stops the bench).

### Bench sources: 1 fs steps stopped the lane at the clock's first edge
- Failed: with the power-up start, the lane stopped ("timestep too small", time step 2.5e-24 s)
  exactly at the clock's first edge, whatever that edge's time (0.5 ns, 3 ns).
- Cause: the bench sources stepped in 1 fs before their two-pole edge filter; the breakpoint
  pair 1 fs apart cut ngspice's step to nothing with the whole lane hanging on it.
- Fix: each source step is a 1 ps ramp centred on its time (benches/sources.py); the
  filtered 20-80 % edges move by under 0.1 ps and the 50 % points not at all.

### Bias line: the follower's collector resistor and a clamp on iref
- Failed: with 2.4 kohm in the follower's collector (the SOA fix above) the lane's decision
  runs stopped at a clock edge with "timestep too small" at the follower (typical); a kit
  ESD diode added from iref to VCC as a clamp made the operating points of the DFE loop and
  idac benches fail (tests/review/r1_dfe_loop.py at slow_cold, r8 static sweep).
- Cause: a tail current spike at a clock edge pulled the follower into saturation through
  its collector resistor; the clamp diode gave Newton a second path at the reference node.
- Fix: a diode-connected npn in the follower's collector (one Vbe, no saturation under a
  spike); no clamp on iref (the bench's Norton source is the reference the specification
  names). The r1 and r3 benches were rerun with this bias cell.

### Deser bench: no operating point at slow_cold with the new bias cell
- Failed: after the bias follower's collector resistor became a diode, the deser bench's
  operating point failed at slow_cold ("timestep too small" at the bias reference, whole run
  in the working tree); typical, slow and fast still give 0 errors in 144 bits.
- Cause: the same as the lane's: a large circuit's operating point found by Newton from a
  cold guess; the deser bench still starts from one.
- Fix (open, on signoff/pending): power the deser bench up from zero as the lane bench does.

### Lane bench: no expected VDD current at fast
- Failed: the expected-VDD step (one operating point of every 1.2 V cell of rx_afe and rx_dfe
  together, held at the trained codes) found none at fast. Gmin, source and transient
  stepping stopped at the bias reference (xbias.xqref) after "the temperature limiting
  function received NaN", so the fast PRBS run never started.
- Cause: a convergence failure of that deck, not a fault of the bias cell. The bias cell
  alone converges at fast (vb 0.886 V, Vce of the reference 1.36 V), every idac alone
  converges, and the same deck powered up from zero in a transient settles (vb 0.886 V,
  3.02 mA at the trained fast codes). Only the ten idacs in one Newton solve from a cold
  start fail. The bias line overshoots to about 1.05 V after the 300 ps supply ramp and
  returns in a few decaying relaxation steps within about 10 ns, which is the ramp's doing
  (silicon supplies ramp over microseconds).
- Fix: each 1.2 V cell is solved alone, with its own bias cell, its code nets at their
  levels and its other inputs held at the CML level, and the currents are summed (cells at
  equal levels are solved once). At typical the sum matches the joint operating point to
  0.01 % (2.5754 against 2.5751 mA). The step takes about 10 s at fast.

### Lane bench: the DACs were still turning on during the PRBS run
- Failed: SE followed a threshold near 5 mV at typical and -10 mV at fast, where the trained
  error code asked for 153 and 125 mV. The lane drew 2.50 mA from VDD against the cells'
  expected 2.79 mA at typical, and 2.30 against 2.79 mA at slow.
- Cause: every idac's unit sinks share one gate line (nd), and after power-up only the
  8-LSB copy current charges it through every unit's gate. The units run near weak
  inversion, so a few tens of mV on that line are most of their current. With the clock at
  2 ns, the error DAC's line stood at 0.267 V at 5.5 ns against 0.344 V at its operating
  point (typical), so it gave roughly a tenth of its code's current, and the h1 DACs about
  half. The line settles in about 20 ns (error DAC, bias line and idacs alone: 0.328 V at
  12 ns and 0.342 V at 20 ns at typical, 0.347 of 0.355 V at 20 ns at slow). The SE
  pairing was right: SE matched the sign of the slicer input on bit 8j+6 in all 21 words at
  typical, and the printed threshold was only the middle of the gap between the smallest
  levels of either sign (-128 and +138 mV). An `.ic` on the gate lines does not help,
  because the supply ramp discharges them within 300 ps.
- Fix: the clock starts at 24 ns and data 0.5 ns later. The power-up before the clock is
  simulated but not written. The PRBS run now takes 1268 to 1507 s instead of 820 to 925 s.
  The results are in the table below.

  | corner | se_threshold_mv | se_threshold_expected_mv | i_vdd_ma | i_vdd_expected_ma |
  |---|---|---|---|---|
  | typical | 164.0 | 153.3 | 2.754 | 2.761 |
  | slow | 191.4 | 176.1 | 2.764 | 2.777 |
  | fast | 125.1 | 124.7 | 3.022 | 3.020 |
  | slow_cold | 222.8 | 165.8 | 2.558 | 2.554 |

  The few words on the wrong side of the split (2, 1, 2 and 1 of about 20) follow the
  previous bit. A one before lowers the error slicer's trip point and a zero raises it, by
  about 10 mV at typical and fast and by about 27 mV at slow_cold, which is the slicer's
  own memory of the last UI. At slow_cold SE switches between 162 and 175 mV after a one
  and between 209 and 236 mV after a zero; the single split takes the second, 34 % over the
  code's static threshold. The static LSB from characterisation does not see that memory,
  and the LMS closes its loop around the error slicer itself, so the trained code absorbs
  it. Silicon is not affected by the DACs' settling, because its supplies ramp over
  microseconds and training starts long after that.

## Channels and bench sources

### Construction

`channel/gen_channel.py` (numpy, scikit-rf, scipy's nnls) writes `channel/ch_short.spice`,
`ch_long.spice` and `ch_20db.spice`: one subcircuit each, `ch_KIND inp inn outp outn ref`.
Each is N equal pi sections of a coupled pair (shunt halves at both ends):

| | short | long | 20db |
|---|---|---|---|
| sections | 10 | 32 | 40 |
| odd-mode delay (8 GHz) | 40 ps | 128 ps | 160 ps |
| SDD21 at 8 GHz (design = ngspice) | 5.250 dB | 16.250 dB | 20.250 dB |
| SDD21 at 1 GHz / 16 GHz (design) | 1.33 / 8.55 dB | 4.05 / 26.48 dB | 5.06 / 33.00 dB |
| element lines | 207 | 647 | 807 |

Per section and leg: R0 (DC, 0.215 ohm), L 185 pH coupled to the other leg by K = 0.10,
then two skin branches in series, R1 || L1 (1.12 ohm || 358 pH, 0.5 GHz corner) and
R2 || L2 (3.2 ohm || 64 pH, 8 GHz corner), fitted (nnls, relative error) to
R(f) = Rdc sqrt(1 + f / 50 MHz): within -10 .. +20 % from 0.3 to 24 GHz. Shunt: Cg 42.2 fF per
leg to ref, Cm 3.7 fF leg to leg, and two dielectric branches across the line (leg to leg),
3.1 kohm + 25.5 fF (2 GHz) and 502 ohm + 15.8 fF (20 GHz), fitted to G(f) ~ f: within
-10 .. +32 % from 1 to 24 GHz. (Values are the long channel's; the others differ by < 4 %.)
At 8 GHz half the loss is conductor, half dielectric (SKIN_SHARE). The plain L and C are what is
left of 50 ohm x 4 ps after the branches' own inductance and capacitance at 8 GHz, so the odd
mode is 50 ohm / 4 ps a section at 8 GHz; below 1 GHz the lossy line's impedance rises
(66 ohm at 300 MHz), worst |SDD11| below 16 GHz -15.5 dB (long).

Coupling: the odd mode (differential) is 50 ohm, 4.0 ps a section; the even mode 75 ohm,
3.16 ps a section, and the dielectric branches load the odd mode alone. The common-mode
SCC21 of ch_long at 8 GHz is -5.80 dB in ngspice and in the modal design (checked by hand).

Delay: 4 ps a section puts the ladder's own cut-off at 1 / (pi 4 ps) = 80 GHz, above 3 x 8 GHz
by 3.3 x; a real board of this loss is ns long, the ladder is 40 to 160 ps. Nodes a section:
4 per leg + 2 dielectric = 10 (ch_long about 320). A 127-bit PRBS7 through ch_long alone takes
2 s of ngspice.

### Bench figures

`python3 benches/channel.py --plot` (runs in build/channel/, ngspice-45):
loss_short_db = 5.2500, loss_long_db = 16.2500, loss_20db_db = 20.2500,
pulse_error_pct = 0.0116 (long), pulse_error_short_pct = 0.0237, pulse_error_20db_pct = 0.0104
(limit 5). The check is sensitive: shifting S21 by 1 ps gives 1.8 %, scaling it by 2 % gives 2.0 %.
It writes doc/img/channel_loss.png.

`python3 benches/sources.py --test` (build/channel/sources/; exits 1 on a failed check or an
ngspice warning): TX into 100 ohm 800.0 mVppd,
19.96 ps 20-80 % (median of 61 edges, at the pins with the 200 fF pad); clock into 100 ohm
597.5 mVppd, 14.90 ps; first rising zero crossing 42.66 ps (formula 42.85 ps), steady-state
crossings within 0.03 ps of clock_first_rise(delay) + k T = delay + T/4 + 11.60 ps + k T
(checked at delay 0 and 37 ps).
Single-bit pulse cursors (TX with pad and 100 nF, channel, 50 ohm || 200 fF per leg; per +-1
symbol, a sample is sum d_k h_k; at the pulse peak):

| channel | h-1 | h0 | h1 | h2 | h3 | peak after source start | unequalised PRBS7 eye |
|---|---|---|---|---|---|---|---|
| short | 6.98 | 277.16 | 52.07 | 17.15 | 10.17 mV | 100.7 ps | +366 mV |
| long | 22.57 | 131.74 | 72.41 | 37.92 | 24.86 mV | 190.7 ps | -96 mV (closed) |
| 20db | 26.56 | 103.97 | 67.27 | 40.03 | 27.59 mV | 227.2 ps | -168 mV (closed) |

Long channel tail (mV): h4..h10 = 17.7, 13.2, 10.1, 7.8, 6.2, 4.9, 4.0; sum of |h2..h15| 138 mV.
The split of skin and dielectric loss barely moves it (SKIN_SHARE 0.3 / 0.4 / 0.5 give h1 77.5 /
75.0 / 73.0 mV in the modal model): the tail is what 16 dB at 8 GHz costs.

### Design failures

- **Negative mutual capacitance.** Designing the even mode to 62 ohm / 3.8 ps left Cm < 0.
  Cause: a line squeezed into 128 ps needs an effective loss tangent near 0.3, and the
  dielectric branches then carry about 30 fF of the 80 fF odd-mode capacitance at 8 GHz, all
  leg to leg. Fix: design the plain C from the odd mode and split it Cg : 2 Cm = 85 : 15; the
  even mode comes out 75 ohm / 3.16 ps.
- **Even-mode check off by 2.5 dB.** The modal model referred the even mode to 25 ohm per leg;
  ngspice gave SCC21 -5.80 dB, the model -8.32 dB. Cause: per leg, the even mode sees 50 ohm
  (25 ohm is the two legs in parallel). Fix: 50 ohm per leg; model and ngspice agree to 1e-6 dB.
  (The netlists did not change: only the odd mode sets them.)
- **TX edges 22 ps at the pins.** A 20 ps two-pole filter plus the pad's 200 fF with 25 ohm
  (a 5 ps pole) gave 21.9 ps. Fix: the filter is 17.9 ps 20-80 %; 19.96 ps measured at the pins.
- **PWL steps dropped.** ngspice warned "non-increasing PWL time points": times printed to 6
  digits lost the 1 fs steps after 1 ns. Fix: 12 digits; both benches now fail on any ngspice
  warning.
- **Clock tilt.** 10 pF coupling with 2 x 50 ohm (1 ns) tilted each half period by about 6 %
  (590 mVppd). Fix: 100 pF per leg (10 ns): 597.5 mVppd.
- **Singular matrix** in the first TX test: a 100 ohm load across two AC-coupled legs has no DC
  path. Fix: 50 ohm per leg to ground. In the lane the channel carries DC to the RX termination,
  so tx outp / outn must not be left with only capacitors to the rest of the circuit.

Design choice worth knowing: every source rests at its mid level (0 V differential) at the
operating point, so the AC coupling starts uncharged. A source resting at a data level would
leave the 100 nF charged to it and offset the whole pattern by half the swing for 10 us. The
clock is low for a quarter period before its first rise so that its running mean is zero.

### Sources API (benches/sources.py)

`prbs7(n, seed=0x7f)`, `prbs7_period()` (same sequence as benches/deser.py's; 64 ones),
`tx_netlist(bits, outp, outn, ui=62.5e-12, t0=100e-12, name="tx", start_mid=True)`,
`clock_netlist(outp, outn, freq=8e9, delay=0.0, vppd=0.6, edge=15e-12, name="ck")` (endless: a
PWL repeated with r=), `clock_first_rise(delay=0.0, freq=8e9, edge=15e-12)`,
`iref_netlist(node, vcc="vcc", name="iref")`, `channel_include(kind)`,
`edge_filter(name, points, out, t2080, repeat=None)`. `start_mid` and `clock_first_rise` were
added because benches/lane.py already called them: start_mid=False rests the TX at its first
bit's level (for a pulse response on a settled run of zeros).

## Front end, pad and level shifter

Figures are schematic (transistor) figures from the decks named, at the corner named.

### F1. Trim switches could not sit in the feedback resistor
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

### F2. rsil degeneration would drift the termination with temperature
- Failed (by estimate, before committing): RE of rsil (+3100 ppm/K) moves Rin ~ RE_eff + 1/gm
  by about 20 % from 25 to 100 C, outside 45..55 ohm after a 25 C trim.
- Fix: RE, RF, RL and the bridge are rppd (+170 ppm/K). Trimmed drift is now -1.3 % to +5 %
  (benches/term.sp: e.g. slow 50.4 -> 49.7 at 0 C, 52.9 at 100 C).

### F3. Tails do not fit under the Darlington
- Failed: a split-tail degenerated pair for Q2 (current from the bias line). Q2's emitter is
  Vin - Vbe1 - Vbe2 = 0.15 to 0.25 V; a tail needs 0.45 V, and Vin can not rise (Vin = Vout at
  DC through RF, and Vout must leave the load its drop).
- Fix: Q2 is self-biased by RE to vss: Ic2 = (VCC - Vbe1 - Vbe2) / (RL + RE). Only the followers'
  tails hang on vb. Cost: Ic2 follows VCC - 2 Vbe, about 5 mA a leg at slow_cold, 7 typical,
  8.5 fast (FE total 11.9 / 16.1 / 19.7 mA, benches/fe_ac.sp).

### F4. Cascode bias tail over vce_max; cascode bias tracking
- Failed: the cascode base from a vb tail through 2 kohm (VCC - 0.4 V) put 1.96 V across that
  tail (SOA warning at typical, benches/fe_ac.sp); after a series resistor fixed that, Q3 still
  reached Vbc 0.37 V at fast while Q2 reached 0.34 V at slow_cold, because VCC - 0.4 V follows
  VCC one to one but the signal levels follow Vbe1 + Vbe2 + Ve2.
- Fix: vcas is a replica (two diode-connected npn13G2 over 1.37 kohm, fed by 1.5 kohm from VCC):
  vcas - Vin = +0.035 V slow_cold, +0.07 typical, +0.1 fast. Largest Vbc now 0.25 V at
  slow_cold, 0.25 V at fast; largest Vce 1.46 V at fast (tests/review/r6_fe_vce.py).

### F5. Large-signal compression at slow_cold (open)
- Missed: at 800 mVppd the feedback carries Vin/Rin = 4 mA peak and the load about 2 mA more,
  so Q2 needs about 6 mA a leg; at slow_cold it has about 5 mA. Compression of the settled
  gain at 800 mVppd (benches/fe_lin.sp at each corner's trim code): typical 0.67 dB, fast
  0.24 dB, slow 1.15 dB, slow_cold 2.7 dB.
- Cause: the self-bias of F3 (current falls with VCC - 2 Vbe) and the current budget.
- Options left open: more current (about +5 mA typical for 6.5 mA a leg at slow_cold), or
  a part of the termination passive (a differential resistor between the inputs, no bias
  current), which halves the feedback's peak current.

### F6. Bench pitfalls
- `meas ac ... when` at a -3 dB level out of the swept range fails: sweep to 100 GHz.
- The first transient of the R6 deck stopped with "timestep too small" at a PWL breakpoint
  with the HBT self-heating nodes; a 2 ps maximum step fixes it.
- ngspice `let` results live in the plot of the analysis that made them: print each figure
  before the next analysis.

## CTLE stages and slicer buffer

Short entries: what failed, its cause, its fix. Figures are schematic (transistor) figures
from plain ngspice; deck and corner named.

### RS switch ruled out (R9)
- Considered: switch part of RS between the emitters with an hv nmos (gate at VCC).
- Cause: the switch's source sits at the emitter potential, 1.175 V for CTLE2 at slow_cold;
  measured Vgs - Vth (body effect included) of an hv nmos there is 0.27 V (0.47 V at 1.0 V,
  0.76 V at 0.75 V), below the 0.5 V rule.
- Fix: RS fixed (213 ohm rppd); the code moves only the CS legs, whose hv nmos have their
  source at vss (1.65 V overdrive at slow_cold, benches/ctle.sp). The DC gain is therefore the
  same at every code (-0.8 to -1.4 dB for both stages over the corners).

### Code 0 boost too high, code 7 already at the long channel's boost (first cut)
- Failed: first cut with 15 x 96 fF of CS a side and 10 um of switch per unit gave 3.8 dB of
  boost at code 0 and 16.6 dB at code 7 (typical; exploration deck).
- Cause: the off switch's drain junction and overlap capacitance stays in series with the
  leg's cap; over 1.4 pF of CS that residual alone made a low zero. Far more CS than the 13 dB
  target needs.
- Fix: CS cut to 0.8 pF a side, switch width tied to the leg (3 um per 27 fF), RS raised from
  180 to 213 ohm so each fF gives more boost. Code 0: 1.5 to 1.6 dB, code 15: 15.3 dB (slow)
  and 18.0 dB (slow_cold).

### Binary code wasted the short channel's codes
- Failed: binary weights 1, 2, 4, 8 put codes 0..7 over 1.4..12.2 dB and codes 8..15 over
  only 13.2..17.4 dB (typical), so the short channel (5 dB) could use codes 0..3 only.
- Cause: boost in dB saturates with CS; the binary MSB adds too little over the lower bits.
- Fix: weights 1, 2, 4, 23 (unit 27 fF): codes 0..7 give 1.4..8.0 dB, 8..15 give
  15.7..17.4 dB (typical); still monotonic (c3's weight exceeds 1+2+4).

### cal shunt switch did not zero a live front end (R12 as planned)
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

### CTLE1 Vce at fast with a low input CM
- Found: with the input CM at 1.9 V, CTLE1's pair reaches Vce = 1.616 V at fast with
  540 mVppd out (benches/ctle_lin.sp with a 150 ohm stand-in; 1.815 V at 1.7 V CM).
- Cause: Vce = (VCC - 0.25 V + swing) - (input CM - swing - Vbe); the output CM is fixed by
  the interface, so only the input CM moves it.
- Fix: none in the cell with the real front end: fe_darlington's output CM is 2.02 V at fast
  (1.97 typical, 1.87 slow), and benches/ctle_lin.sp, now driven by the real FE, gives
  Vce <= 1.544 V at fast with 633 mVppd out. The integrator must keep CTLE1's input CM
  >= about 1.95 V at fast (a FE change that lowers it would break this).

### Bench mechanics (ngspice control language)
- Failed: first ctle.sp lost its op vectors after the next analysis and min(a, b) is not a
  two-argument function; the run printed errors (which spicelib turns into a failure).
- Fix: carry figures across analyses in `set` variables and compare with `if`.

## DFE: slicers, mux-latches, DACs, retime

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

## Clock path, dividers and CML demultiplexer

Short entries: what failed, its cause, its fix. Figures are schematic (transistor) figures
from the deck and corner named.

### 1. The second demux stage cannot share the plan's I/Q split (R3, design)

- Failed (on paper, before any deck): the plan clocks DE's 2 GHz demuxes on 2 GHz I and
  DO's on 2 GHz Q, both from one div2_2g that divides 4 GHz I. The DO first stage's
  outputs change after 4 GHz Q edges, 62.5 ps (a quarter of their 250 ps bit) off the
  4 GHz I edges; a divider clocked by 4 GHz I has edges only on that I grid (its two
  phases are 125 ps apart). Every 2 GHz edge it offers lies exactly 62.5 ps (25 %) from a
  DO first-stage transition when its delay equals the first stage's, so the DO second
  stage sits on the 25 % line with no margin, at every corner. A third divider on 4 GHz Q
  would fix the grid but starts in either of two states independent of the other, so
  S1..S7 could slip two UIs against S0..S6: not one fixed latency.
- Cause: the two first stages' outputs are 62.5 ps apart; 2 GHz edges from one divider
  come in 125 ps steps.
- Fix: one 2 GHz phase (div2_2g's I, which changes after 4 GHz I falls) clocks all four
  demux12_2g. Its edge falls between the DE first-stage transitions (at 4 GHz I rising +
  clk-to-q) and the DO ones (62.5 ps later): ideal is 31 ps after the half-period point,
  where both get 94 ps (37.5 % of 250 ps). div2_2g's own delay (latch plus followers into
  four demux clock inputs and 600 um of wire) must exceed demux12's clk-to-q by about that
  much. First cut (latches 0.2 mA, followers 0.3 mA): the edge came 15 to 20 ps late,
  r3_demux_timing.py DE second stage 0.315 (typical) and 0.288 (slow_cold) against DO
  0.46 / 0.49 (a pass, unbalanced). Latches 0.3 mA and I followers 0.5 mA (Q followers cut
  to 0.2 mA; 2.0 mA, the pair of dividers within its 4 mA): 0.386 to 0.392 at slow_cold,
  0.353 (DO) to 0.418 (DE) at fast, 0.372 to 0.401 at typical (r3_demux_timing.py).

### 6. The error path's retime flip-flop cannot sample on 2 GHz I (architecture, fixed)

- Found: every 2 GHz edge (either div2_2g phase) falls 21 ps (typical), 31 ps (slow_cold),
  6 ps (fast) after CK8 rising at the mux-latches, modulo 125 ps (r3_demux_timing.py
  data). The error slicer's output changes about 30 ps after CK8 rising, like DE: a
  flip-flop on 2 GHz I sampling it directly sits on its transitions.
- Cause: the 2 GHz edges are 4 GHz I edges plus div2_2g's delay (about 50 ps), chosen
  for the second demux stage, whose input has already been retimed by 4 GHz I.
- Fix: retime the error stream as DE is, a demux12 on
  4 GHz I first (one output kept), then the retime flip-flop on 2 GHz I, which then sees
  the same 0.39 to 0.42 margin as DE's second stage.

### 2. Bench clock started off centre (bench)

- Failed: benches/clk_path.sp, first run: the pins swung 1.79 to 2.09 V and back, the
  clock was a unipolar pulse, clk_rx's output half-switched.
- Cause: ngspice takes the operating point at a PULSE source's first value (-0.3 V), so
  the 100 nF coupling capacitors stored that offset; they take 10 us to recentre.
- Fix: the bench source is a PWL that starts at its mean (0 V) and repeats (r=0).

### 3. clk_buf over its current budget (design)

- Failed: clk_buf with 2 mA followers a side (sized for the five slicers' 0.35 pF),
  instantiated twice as the lane netlist does: 1.5 + 2 x 5.0 = 11.5 mA against 7 mA for
  the 8 GHz path (clk_path.sp, typical: 298 mV per side, 21 ps edge: more than needed).
- Cause: the mux-latch/div2 branch has less than half the slicer branch's load, and the
  clk_rx stage only drives two clk_buf inputs.
- Fix: clk_rx at 1.0 mA (300 ohm), clk_buf pairs at 1.0 mA, followers 1.2 mA (clk_buf, A,
  slicers) and 0.7 mA (clk_buf_m, B, mux-latches and div2): 6.66 mA at typical, 258 and
  292 mV per side, 30 and 26 ps 20-80 % edges (clk_path.sp, typical).

### 4. Power-up bench with an AC-coupled clock (bench)

- Failed: benches/div2.sp with the supply ramped in 1 ns and the 100 nF coupled clock:
  clk_rx's termination pulled its CM node to ground (the coupling capacitors charge in
  10 us), its pair sat at Vce > 1.6 V and no clock reached the divider.
- Cause: a 1 ns ramp is far faster than the coupling time constant.
- Fix: in the start-up bench only, the source's CM follows clk_rx's own input CM
  (0.72 VCC), i.e. DC coupled as after the coupling has settled; clk_path.sp keeps the
  100 nF coupling with a settled supply.

### 5. Bench load biased above VCC (bench)

- Failed: r3_demux_timing.py at slow_cold stopped on "singular matrix" in the operating
  point.
- Cause: the clock-pair load equivalent's cascode base was written VCC + 0.15 V (sign of
  the series source), saturating it.
- Fix: VCC - 0.15 V (the H-level CM) as intended.

### 7. Start-up bench judged too early (bench)

- Failed: benches/div2.sp measured from 3 ns after a 1 ns ramp: 240 ps and 489 ps
  "periods", 530 mV swings and half the current at slow_cold.
- Cause: the bias line (cells/bias.spice: 2 pF on vb, charged through the reference's
  follower) takes 2 to 5 ns to settle after a 1 ns supply ramp; the tails were still
  coming up.
- Fix: run to 8 ns and judge from 6 ns. All four corners then divide: 250.0 to 250.2 ps
  and 500.1 to 501.0 ps, Q lagging I by 78 to 82 degrees (4 GHz) and 72 to 79 degrees
  (2 GHz; I is the more loaded phase).
- Seen in passing: cells/bias.spice's follower XQf sat at Vce = VCC - vb = 1.61 V at
  typical (kit warning in every bench that includes it), more at fast; the collector diode of
  the bias entry above removed it.

### 8. Operating point at slow (bench)

- Failed: clk_path.sp at slow stopped on "singular matrix" during gmin stepping (it then
  found the point by true gmin stepping); disabling gmin stepping left source stepping,
  which failed.
- Cause: the bench's clock-pair load equivalents (cascode collectors on ideal resistors).
- Fix: `.options rshunt=1e12` (2 pA at most per node) in that bench.

### 9. demux12_2g output swing 190 mV (design)

- Failed: benches/demux.sp (typical): S0..S7 swung 2.51 to 2.32 V, about 190 mV per side
  against 250 to 350 mV for H level.
- Cause: the 0.1 mA output latches' loads were sized at 0.5 um width with the length of a
  1 um wide resistor: 1.57 k instead of 3 k (the heads, 70 ohm.um, also double at 0.5 um).
- Fix: rppd 0.5 x 5.5 um = 3 k. demux.sp (typical): S0 2.50 / 2.20 V settled (2.525 / 2.179
  V peak with about 50 mV of clock feedthrough), CM 2.35 V.

## Converters and CMOS deserialiser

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

## Logic, model and every corner

Entries from the work that repaired the first lane (F1 to F13), built the logic, the
model and the offset bench, and ran every corner. Figures are schematic unless an entry
says it is an estimate or the model.

### Lane bench

- **Bit comparison could drop bits to lower its count.** What failed: the first lane's
  compare() accepted any latency that overlapped 127 bits, so a latency that left the worst
  bits at either end outside the overlap could win with fewer errors. Cause: the overlap
  test allowed partial overlaps. Fix: every received bit is compared at every latency
  tried, only latencies with full overlap are searched, and a stream shorter than 127 bits
  stops the bench (known-answer tests: correct, stuck, inverted, reordered, short).
- **A pulse fit whose window misses the pulse looked valid.** What failed: with the window
  taken from a channel 1.5 ns shorter than the real one, the least-squares fit returned a
  small noise pulse whose largest sample still lay inside the window, so the peak check
  passed. Cause: a peak test alone cannot see that the fit explains nothing. Fix: the fit
  stops the bench when it explains less than 80 % of the waveform's variance, beside the
  peak-in-window check (F13 known-answer test).
- **The sample position figure was blind to the decision delay (F6).** What failed: the
  clock was placed with t_dec and the sample reported as the placed edge plus t_dec, so
  the figure did not move with t_dec. Cause: both ends of the figure came from the same
  number. Fix: the clock's rising crossings are measured at the pins in the PRBS run itself
  and the eye centre is the transistor eye's. With only ck8_to_decision_ps characterised
  the figure still rests on that one delay; it uses the slicer's own clock pins when
  characterisation gives the slicer's pin-to-decision delay (key cks_to_decision_ps).
- **Test runner counted listed misses as passes (F11).** Fix: misses are printed apart and
  the last line reads `tests: N passed, N failed, N listed misses`; a listed miss that now
  passes fails until its line goes.
- **Pulse fit crashed on a window that opens before the launch.** What failed: the first
  structure run (stand-in characterisation, typical) ended after its 934 s PRBS run with an
  index error in the fit. Cause: a window starting before the launch gives a negative tap,
  which reads bits past the end of the pattern. Fix: the fit's rows stop that many bits
  early; a known-answer case with a 10 ps channel covers it.
- **The transistor eye rested on the model's timing.** What failed: in the same run the eye
  measured 516 mV but only 0.27 UI wide. Cause: its bit grid came from the model's pulse
  peak, so a model delay off by half a UI labelled half the phases with the wrong bit.
  Fix: the eye's grid comes from the pulse fitted to the run itself (the model only sets
  the fit's window); the run then read 594 mV and 0.81 UI, and the distance between the
  two peaks is printed (pulse_peak_error_ps).
- **Words before the data arrived could be compared.** What failed: in a synthetic run with
  a 40-bit latency, the first words after settling carried no sent bit and gave 77 errors
  in 168. Cause: the words started 24 UI after the first bit whatever the channel's delay.
  Fix: the words start 24 UI after the model's pulse peak, the same words at every latency.
- **The error threshold sits far below its code (open).** What failed: in run L2 (signoff
  sim lane at typical, trained codes ctle 15, h1 -18, eth 103) S0..S7 gave 0 errors in 168
  bits, but SE disagreed with the bench's check on 5 of 17 words. Cause, as far as it was
  traced: SE follows the sign of the slicer input on bit 8j+6 (the pairing is right) with
  the error slicer switching near 185 to 190 mV, where 103 codes of the characterised
  2.94 mV LSB give 303 mV. Fix in the bench: the SE pairing is read at the threshold that
  best splits it and that threshold is printed beside its expected value. The threshold
  itself is open for the DFE and characterisation blocks.
- **The DFE does not decide at typical (F2, open).** In run L2 the eye without the DFE term
  is 312 mV against 2 abs(h1) = 94 mV, so a crossed or flipped DFE would still pass the
  long channel there.
- **Training saturates at slow_cold (open).** In run L3 (signoff sim lane at slow_cold) the
  RTL trained on the model ended with dlev 127 and eth 127 at their rail, h1 -61 (about
  -174 mV) and STATUS.saturated set. The transistor lane still gave 0 errors in 168 bits,
  but its eye with that h1 (329 mV) is smaller than without the DFE term (366 mV), and 42
  SOA warnings came with signal: the front end's xq3p/xq3n (14 each) and the idacs' level
  devices at full code (xdac_eth xqgb 9, xdac_hem xqgs 5).

### Model analysis

- The channel's S-parameters read as -198 dB at 8 GHz. Cause: ngspice's wrdata writes the
  frequency column again before every vector, and the reader took two columns a vector. Fix:
  three columns a vector (frequency, real, imaginary); the two-port pulse now matches
  benches/channel.py's transient within 0.01 % on the long channel.
- A short-channel code whose h1 lay beyond the H1 DAC's range showed an open worst-case eye
  (839 mV) with a timing margin of 0. Cause: the bathtub took the tap's clamp error twice,
  once inside the half-eye (|h1 - h1_dfe| at every phase) and again among the budget's terms.
  Fix: the bathtub takes only the one-LSB LMS dither beside the half-eye; the voltage budget
  keeps the quantisation term against the ideal-DFE eye.
- The long channel's best CTLE code flipped between 12 and 15 from one characterisation to the
  next. Cause: codes 11 to 15 give timing margins within 0.007 UI of each other (a plateau),
  below the meaning of the 1/256 UI phase grid, so the largest margin was chosen by noise in
  the figures. Fix: margins within 0.01 UI of the best count as equal, and the larger voltage
  margin at 1e-12 decides among them.
- At slow_cold the model chose long-channel code 15, whose error threshold dLev + |h1|
  (354 + 108 mV) lies 118 mV beyond the ETH DAC's full scale (345 mV): the logic could not
  train it (F3). Cause: the best code was chosen on timing margin alone, and the front end and
  CTLE give more gain at slow_cold than at typical. Fix: the model chooses among the codes whose
  h1 fits the H1 DAC and whose dLev + |h1| fits ETH's, and prints eth_headroom per channel.
  The gain itself stays a circuit matter (slow_cold long h0 235 to 354 mV over codes 8 to 15,
  against the gain plan's 150 to 200 mV).

### Block characterisation

#### The whole DFE as a load was too slow
What failed: the first decks loaded the slicer buffer with all of rx_dfe. Its operating point took
12 s at slow_cold, and a 4 ns power-up transient of rx_clk with rx_dfe took 130 s.
Cause: the ten idacs (about 900 sg13_lv devices) dominate every time step, yet they only sink
current into the threshold nodes.
Fix: each deck takes from lane/ only the instances that set its figure, read at run time (the
five slicers with their wires, the two mux-latches as the E slicer's load, CTLE2 and the slicer
buffer, rx_clk whole). The idacs are only in the threshold deck. The same transient then takes
17 s.

#### Renamed supply ports left the level shifters unpowered
What failed: every termination code gave the same 40.2 ohm at typical.
Cause: rx_afe's 1.2 V port is now vdd12 (F1). The deck mapped only a port named vdd to the
1.2 V rail, so vdd12 became a floating net and no code reached the trim switches.
Fix: supplies are mapped by prefix (vcc*, vdd*), and the rx_afe instance refuses any port that
the deck does not drive.

#### Printed values were cut by ngspice's notes
What failed: a trim run stopped on a missing value rin_code13.
Cause: the runner writes ngspice's stdout and stderr into one log, so a gmin-stepping note
landed inside the printed line.
Fix: each deck prints its scalars into its own values file.

#### Threshold sweeps spent minutes in operating points
What failed: one DC sweep per idac code took 83 s at typical, and one code fell back to the
transient operating point and ran for over ten minutes.
Cause: every sweep starts with a new operating point of four idacs and two slicers.
Fix: a bench servo holds the slicer input at the preamp's balance, and the code bits follow a
code index through pwl sources, so one DC sweep walks through all fifteen codes from one
operating point. Steps of 0.02 in the index give the same trip points as 0.05 to 1 uV, with
fewer gmin fallbacks (43 s).

#### Noise weighted by the preamp did not converge
What failed: sigma_noise weighted by the slicer preamp's response grew with the top of the
frequency grid.
Cause: the preamp's response flattens at about 0.4 of its DC value above 30 GHz (feedthrough to
the threshold nodes), so the weight never falls off.
Fix: the noise is integrated up to the preamp's -3 dB frequency (slicer_bw_ghz), a brick wall.

#### The chain's operating-point gain is not its in-band gain
What failed: the known-answer test compared the cascade at 125 MHz (0.643 at typical, code 0)
with the gain of two operating points 10 mV apart (0.695) and missed by 7.6 %.
Cause: self-heating. An operating point includes each HBT's static temperature rise, which the
data never sees above about 30 MHz (a step response settles at 0.65 in 0.2 ns and creeps
toward 0.69 over nanoseconds). ngspice's AC below about 30 MHz does not match the operating
point either: one npn13G2 over 1 kohm gave 0.823 mS at 1 kHz AC, 0.835 mS at 100 MHz and 0.847 mS
as the slope of two operating points.
Fix: the test reads the chain gain 0.3 ns after a 10 mV step from the operating point (0.648,
0.9 % from the cascade). The characterisation grid starts at 125 MHz and says so.

#### The critical path ran through two long transients
What failed: at slow_cold, under a shared machine's load, the whole characterisation took 290 s
against the 240 s target.
Cause: the fine decision scan and the sensitivity sequence ran one after the other in one
deck of 9.5 ns, behind the coarse scan, with the dividers and a fourth idac simulated for
nothing.
Fix: the timing decks leave out the dividers (they load only the mux-latch branch's far end:
the decision moved by 0.03 ps), the threshold deck keeps only the DACs it measures (trip points
equal to 1e-5 mV), and seven sensitivity groups of three decisions. 223 s at slow_cold under
the same load.

#### Checked, no fault
The kit's warning about fully-on switches giving negative thermal noise: at slow_cold, CTLE
code 15 and trim code 10 (every CS and bridge switch on), none of the 4870 noise contributions
at the slicer input is negative.

#### The threshold deck has no operating point at fast
What failed: at fast the threshold deck stops: gmin stepping, source stepping and the
transient operating point all fail, with the servo open or closed and with rshunt.
Cause: not found. The combination fails: one slicer with one idac on its threshold nodes and
the clock held static. The idac alone (code 0, 600 ohm loads) and the five slicers alone (in
the front-end decks) both converge at fast.
Fix: none yet; the characterisation stops with the ngspice error at fast. A transient servo
(one code a slot from power-up) was tried instead: its trip points crept with self-heating for
nanoseconds, and with the error slicer at full scale the integrator ran away past the
preamp's range, so it was dropped.

#### One threshold deck for both slicers was slow
What failed: the deck with both slicers and the servo closed from the start took 43 to 113 s.
Cause: the operating point with the loop closed needed gmin stepping, and the code index
walked through fifteen codes in one sweep.
Fix: one deck a slicer, run side by side, and the servo's gain rises from 0 over the sweep's
first steps, so the operating point is the open circuit's: 15 s and 5 s at typical, trip
points within 0.1 % of the earlier ones.

#### Cause of the missing operating point at fast
What failed: the threshold deck (one slicer, its DACs, static clock) has no DC operating point
at fast.
Cause: a convergence failure, not a circuit fault. The same circuit powered up from zero in a
transient (supplies ramped over 300 ps, uic) settles at fast where the cell guide says: the
threshold nodes at 2.322 V (VCC - 0.30 V), the slicer outputs at VCC and VCC - 0.31 V, the DAC
sign levels at VCC - 0.63 V and VCC - 0.97 V, every npn13G2 under 1.6 V of Vce and none
saturated once settled (the five SOA warnings come during the supply ramp). A plain `op` of
the deck converges, at code index 0 with the servo closed and with V sources in place of the
B-source code drivers. Only the sweep's first point (all bits low, servo open) fails, always
with "trouble with xbias.xqref": Newton's path drives the bias reference into saturation
through the 1 Mohm reference node.
Fix: the trip points no longer need that joint operating point (next entry).

#### Thresholds from the parts
What failed: a joint DC sweep of slicer and DACs depends on an operating point that ngspice
finds or not by the path it takes.
Cause: see the entry above.
Fix: the slicer alone gives its threshold nodes' CM and then, with those nodes held at it, the
differential current its preamp delivers over a DC sweep of its input (+-0.5 V, 1 mV). The
DACs alone, held at the same CM, give the differential current each code draws, one operating
point a code, with the bias line's nodes set from the slicer's deck (.nodeset). The trip point
is the input at which the two currents are equal. At typical the parts give the LSBs of the
earlier servo sweep to 0.1 % (ofs 1.786, h1 2.949 mV).

#### The joint circuit from power-up does not settle in time at slow_cold
What failed: a check of h1 code +63 in the joint circuit (slicer and DACs powered up from zero,
clock held, input ramped through the predicted trip point from 6 ns to 9 ns) gave 165.4 mV
against 170.7 mV from the parts at fast (3.1 %), and at slow_cold the threshold nodes' balance
was still falling from 133 mV to 30 mV across the ramp (its slope came out negative).
Cause: the bias line of so small a circuit overshoots at power-up and recovers slowly, and at
fast it rings near 1.7 GHz for nanoseconds. Whether self-heating or the held CM makes the 3.1 %
at fast was not separated.
Fix: none within the time limit; the check was taken out, and the thresholds rest on the
parts alone.

#### The DACs alone lost their operating point too
What failed: one DC sweep of a code index through the DACs alone stopped at fast, at its first
point for the error DAC and between codes for the first slicer's DACs, again with "trouble with
xbias.xqref".
Cause: the same bias reference loop. Each new operating point, and each large step of the
sweep, can start Newton on the saturated side of the reference.
Fix: one operating point a code, each from the bias line's voltages that the slicer's deck
found (7 s for the error DAC at fast).

#### A clocked check needs an up and a down ramp
What failed: a clocked slicer deciding on a slow ramp at code 0 (typical) trips at +8 to +11 mV
going up and at -4 to -8 mV going down. Ramps started only 10 mV below the predicted trip point
decided 1 throughout.
Cause: not settled. In this one-slicer bench the bias line ripples by 48 mV peak to peak
(0.866 to 0.914 V) with the clock running, and the decisions carry history. The centre of
the two trip points (+2 mV) agrees with the DC trip point (+0.16 mV) within the 3.7 mV
spacing of the decisions.
Fix: none yet. A clocked check would need both ramp directions and a settled bias line.

#### The fine decision scan missed the boundary at fast
What failed: with the slicer-input wires (112.5 fF a net) and the slicer's 150 ohm tail
resistors in the tree, the lane bench at fast stopped in characterisation: every probe of the
fine scan (crossings 1.9 to 14.6 ps after the CK8 pin) decided 0, though the coarse scan had a
1 at 3.7 ps.
Cause: the fine window reached only 1 ps past the coarse scan's 10 ps gap, and the boundary
is not one instant. A decision depends on the probe's place in the sequence: the slicer's
clock lags the CK8 pin by 15.1 ps and creeps to 16.3 ps over the first 20 periods, then moves
by about 1 ps with the data pattern. At fast on the same tree, the boundary came out at 4.9 ps
in a 13-probe fine scan and at 6.8 ps in a 19-probe one. A shift of 2 to 3 ps put it outside
the old window.
Fix: the fine scan covers +-9 ps (4 ps past the coarse gap on each side). A scan whose probes
all decide alike runs again beyond its last probe on the side where the boundary must lie
(the fine scan by its own width, the coarse scan in 10 ps steps while the data pattern has
room), at most twice. After that it still stops with "found no boundary", so a slicer that
never decides 1 is still reported.
Checked: at fast, a fine scan placed 20 ps late decided 0 throughout, moved once and found
6.56 ps (6.82 ps from the coarse scan's own placement). ck8_to_decision_ps with the fix is
6.82 ps at fast, 6.93 ps at typical and 9.90 ps at slow_cold, with no wrong-side probe.

### Logic (rx_logic)

- Port `force` would not compile. Cause: `force` is a reserved word in SystemVerilog. Fix: the
  port is `force_mux` (contract change 1), the cal override value is FORCE[4] (change 2).
- The measuring threshold (three quarters of dLev) could wrap. Cause: 3 x 127 = 381 does not fit
  the 9-bit signed sum. Fix: the sum is 10 bits wide; found while writing model/lms.py.
- The LMS equality test reported success on a failing comparison. Cause: cocotb's runner
  returns normally when a test fails. Fix: the test reads the results file (get_results) and
  fails unless the one comparison passed; the planted sign fault now fails it.
- Offset recalibration ran at the last CTLE code tried, not the chosen one. Cause: the chosen
  code was applied only when LMS started. Seen on the logic bench (train_short_channel, STATUS
  step 4 with CTLE 7, then 5). Fix: the search ends by setting the chosen code.
- A step could time out at once after a long previous step. Cause: the step timer clears one
  cycle after its restart, so the old count was compared in that cycle. Fix: expiry is masked
  while the restart is pending.
- The PRBS checker locked on a lane stuck at zero. Cause: all-zero words satisfy both
  recurrences. Fix: a zero word never counts as clean; a locked checker that sees zeros counts
  128 errors a word and unlocks.
- The lane domain missed 250 MHz by far: 18 to 40 ns paths at the slow corner (1.08 V, 125 C,
  unbuffered pre-layout STA). Cause: the LMS counted, accumulated, stepped, rebuilt the
  threshold and compared it for the drop decision in one cycle; the PRBS generator was written
  as a recurrence through the word (a 20-deep XOR chain for PRBS7); ones were counted by
  ripple chains. Fix: the LMS runs in five stages (count, accumulate, step, base, threshold) and
  the drop no longer depends on the threshold value; the generator is one XOR tree a bit from
  masks fixed at elaboration, with the error count pipelined over three stages; ones are
  counted by adder trees. Open: in the same unbuffered STA the worst lane path is still
  11.9 ns, 9.8 ns of it on two nets of 293 and 145 loads (the word enables) that the flow's
  buffering has to split; rx_lms alone had 5.0 ns before the floor score. The host domain
  meets 8 ns with 2.7 ns to spare.
- The LMS stopped after LMS_CFG was shortened during a window. Cause: the window counters
  counted up and compared for equality with the new, smaller mask. Fix: they count down to
  zero and reload with the mask, so a new setting applies from the next window.
- Dropping only the first word after a threshold change let samples decided at the old
  threshold count under the new phase (phase A samples booked as e_B after a stretch ends).
  Cause: the threshold reaches the slicer about three words after the LMS decides it (logic
  stages, idac register, the deserialiser's word, the fold). Fix: the four words after every
  event that can move the threshold are dropped (contract change 0), in RTL and model.
- The first CTLE score (fewest d_k = 1 samples below three quarters of dLev, ties to the
  larger dLev) chose code 7 on the short channel where the model's best is 4. Cause: on an open
  eye every code scores no miss, and the tie goes to the largest dLev, which grows with the
  boost. Fix: the score is the floor of the ones (a low quantile tracked by the error slicer),
  which measures the inner eye edge directly.
- The floor score with one floor and h1 speculation still chose code 13 on the long channel
  (model's best 11). Cause: on a channel with little noise the sign-sign LMS leaves h1 anywhere
  in the gap between the pattern levels (21 to 25 codes at code 11), and the floor inherited
  that error. Fix: one floor for each phase, no h1 in the threshold; their sum is the eye with
  the best h1. Settling needs eight reversals, not four.
- On the short channel every code from 3 to 7 gave the same floor sum; the tie went to the
  largest dLev, code 7 (model's best 4). Fix: within two codes of the best, the smaller h1
  wins (code 4 leaves h1 = 1).
- With the model's current export the score and the model disagree on the short channel.
  The model ranks codes by timing margin and picks 0; the floor sum (vertical DFE eye) grows
  with the boost there and picks the most boosted code, with dLev at its rail from code 4.
  A rule that ranked codes leaving h1 >= 0 first matched the short channel (code 0, LMS within
  the bench's bounds) but picked 8 on the long channel, where the model picks 15 with h1 < 0.
  It was taken out: no rule the error slicer can measure matched the timing ranking on both
  channels. Open: the logic cannot see timing margin; the bench's check of the code against
  the model's best by margin fails on one channel or the other.

### Logic bench and training

- The first cases ran at 25 ms of wall time a microsecond of simulation. Cause: cocotb's clocks
  cost a Python callback an edge in Icarus, and twelve pin reads a word cost about 150 us.
  Fix: tests/logic/tb_rx_logic.sv makes both clocks in Verilog (ck250 at 3.998 ns, so the two
  clocks drift through every phase) and presents the code pins as one 74-bit vector, read once
  a word.
- The LMS ran away on the RTL of 36aad53 (h1 at +63 on the long channel, -15 and -37 on the
  short) once the bench modelled the deserialiser's one word of latency; with no latency it
  converged. Cause: the RTL dropped one fold word after a threshold change, fewer than the
  words between its threshold register and the samples. Fix (RTL, contract change 0): four
  words dropped after every event. The lane model with model/lms.py alone reaches the true h1
  within 0.5 code with up to eight 64-bit words of lag, and drifts beyond ten.
- A timed-out training run left its vvp running. Cause: subprocess's time-out kills only the
  Python child, and the runner starts vvp as a grandchild. Fix: benches/logic.py and
  benches/train.py run the child in its own process group and kill the group.
- A failed training ran to the bench's own limit (4 ms of simulation, about an hour). Cause:
  the bench waited for STATUS.done only. Fix: it also stops on STATUS.timeout.
- The LMS sign fault (tests/faults/logic_lms_sign.patch) left the short-channel PRBS
  error-free with h1 at +63: the eye is so open that a 178 mV tap still decides right. Fix: the
  training cases also hold dLev and h1 within two codes of the model's main and first
  post-cursor after the PRBS run, which the fault misses by 60 codes.

##### Found while timing the logic bench

- Icarus spends about 7 ms a 64-bit word in rx_prbs_checker (ed1dd5d and later; 0.4 ms a word
  with the checker's body removed; machine loaded, so read the ratio). The generator's
  `always_comb` loop takes 31-bit part-selects of a 3968-bit localparam 128 times whenever the
  state changes. The same logic as `for (genvar n = 0; n < 128; n++)` with one constant mask
  localparam per bit and an `assign` ran at about 1.8 ms a word (with the rest of the lane).
  At 7 ms a word one training (40 000 to 60 000 words) takes 5 to 10 minutes, beyond the
  3 minutes of benches/train.py and the 8 minutes of bench logic.
- On the model's export at typical, the short channel's best code is 0 while its vertical eye
  after the DFE grows up to code 7 (h0 380 mV, h1 -160 mV). The RTL's floor score picks 7
  (b79403c), where dLev (129 codes) and dLev - h1 (183) are beyond the error DAC's 127: the
  training ends with dLev and ETH at 127, h1 at -63 and STATUS.saturated. train_short_channel
  fails on it (CTLE 7 against 0) before its PRBS run.

### DFE cells and netlists

- rx_lane on one instance line (F1). What failed: the bench's rx_lane instance had 111 nodes, so ngspice 45 detached the node named vdd (a corner .param) into `{vdd}`, and no idac, level shifter or force circuit was ever powered. Cause: the whole lane needs at least 106 nets at its boundary (the code buses alone are 78), over ngspice's 100-node limit. Fix: rx_lane no longer holds the DFE; a bench places rx_dfe (89 ports) beside it (52 ports), and inside lane/ the supplies are named vcc25 / vdd12. tests/review/f1_netlists.py expands the hierarchy with `listing e` and checks every subcircuit's port count, with a 107-port known answer.
- Error threshold range (F3). What failed: the preamp (0.3 mA a tail) could not balance more than about 0.6 mA of DAC current, and the error DAC reached about 340 mV against the 417 to 461 mV the old gain plan needed. Cause: the preamp's linear range was set by its small tail current. Fix: 0.5 mA tails with 1.3 kohm degeneration (Gm about 1/700 ohm), h1 and error LSB 3.7 uA, offset LSB 2.1 uA. The error DAC now reaches 340 to 385 mV over the corners against 325 mV, and the preamp's slope at full scale stays at 95 % or more of its slope at zero.
- idac reference at slow_cold. What failed: with VDD powered, the reference npn's base-collector junction reached 0.41 V forward at slow_cold. Cause: the pmos diode's Vsg at 100 uA, 0 C and VDD 1.14 V left its collector at 0.49 V. Fix: the pmos diode and copy widened twofold (W/L 160); the junction is now at 0.35 V.
- Threshold sweeps that stop. What failed: a DC sweep of the input at the error DAC's code -127 found no operating point at slow, and a DC sweep across codes took 3 s a point. Cause: each code step is a large change for Newton, and the kit's npn13G2 operating point at full scale is hard to find. Fix: the dfe bench steps the codes and ramps the input in one slow transient from an operating point at code 0, and falls back to a power-up ramp, counted as a retry.
- DFE bench timing. What failed: the first DFE runs (h0 130 mV, h1 169 mV, eye without the DFE -128 mV) gave 25 errors in 163 bits at typical. Cause: the data were centred on a guessed CK8-to-decision delay of 22 to 32 ps, while the slicers' clock crosses at their pins about 17 to 19 ps after the CK8 pin and the slicer samples about 25 ps before that crossing (R1's bench), so every sample sat 28 to 38 ps early, in the previous bit's edge. Fix: the bench runs rx_clk alone first (5 s), measures where the slicers' clock crosses, and centres each UI 25 ps before it.
- R8 static sweep. What failed: the review test's dc sweep across every code stopped at code -117 (typical) with no operating point after the preamp change. Cause: the same convergence trouble as the threshold sweeps. Fix: the codes are held in turn in a slow transient from code 0, up to +127 and down to -127 in one-code steps, and read on the way down; the largest one-code step is 1.37 LSB.
- Slicer memory (F9), open. What failed: tests/review/f9_slicer_memory.py measures 12 mV of sensitivity from power-up and 16 mV after 24 ns of -300 mV at slow (memory 4 mV against 3 mV), with the master's track and hold pairs at Nx=2. Cause: a small input cannot overwrite the master's held state within its track half-period (slicer_tcq shows the same 10 to 20 mV at slow with the first lane's slicer), and the preamp's Nx=1 input pair still heats under a long run. Not fixed: the next steps are a faster master (lower load RC) and an Nx=2 preamp pair.
- DFE bench at slow_cold, first look. What failed: 21 errors in 166 bits (benches/dfe.py --corner slow_cold), every one on an in-band bit (levels of 29 and 49 mV) and all within the first 54 bits of the 176 sent; none after. Typical gives 0 in 162. Cause not yet found: the candidates are the loop's start-up (the power-up ramp and the idacs settling at 0 C) and the slicer's sampling lead at slow_cold. Next step: start the data 3 ns later, or compare from bit 60, and save DE/DO against the E+/E- slicers to see which select is wrong.
- DFE bench at slow_cold (closed). What failed: 21 errors in 166 bits (benches/dfe.py --corner slow_cold), all in the first 54 bits. Cause: the bench started the loop from a 0.3 ns supply ramp with uic; at 0 C the idacs' nmos mirrors charge their unit gates slowly, so the h1 DAC's current began about 4 ns after power-up and reached half its value only at about 6 ns (h1 measured as (E+ - E-)/2 at the preamp outputs: -0.5 mV at 3.5 ns, -63 mV at 6 ns, -136 mV from 14 ns). Fix: the loop and clock runs start from an operating point with every supply, bias and code at its value, so the idacs have settled when the clock starts; the clock now starts at 0.3 ns and 150 bits are sent. With this, slow_cold gave 0 errors in 136 bits (eye -125.7 mV without the DFE, 200.8 mV with it), in a run made while the idac carried the crossed-base cascodes described below, since reverted; the loop was not rerun with the earlier idac.
- DFE bench time, open. What failed: about 20 minutes a corner, against about 8. Cause: the loop transient (rx_clk, rx_dfe with its ten idacs, rx_demux and ten converters) costs about 1.8 CPU minutes a simulated ns at slow_cold on a loaded machine; the threshold sweeps took under a minute. Moving them to tests/review/f3_thresholds.py, one 20 ns trip run for the h1 LSB and an 11.7 ns loop from an operating point (150 bits) still left 21.5 minutes at slow_cold. Next step: read the decisions on DE and DO, with the 4 GHz demux12 pair as their load, and leave out the 2 GHz demux stages and the converters.
- idac sign-level generator SOA (lane, slow_cold), open. What failed: the off steering device (xqgb or xqgs) reaches |Vce| 1.60 V in the lane; benches/idac_step.sp now steps an error idac to full scale and flips its sign under 700 mVppd, and gives 1.48 V static and 1.86 V at the sign step at slow_cold. Cause: the off device's collector sits at gtop while its emitter is VDD - Vbe; gtop - ge = VCC - VDD + Vbe - (VDD - Vbe) Rgc/Rge, about 1.52 V static, and during a sign step both bases are low for an inverter delay, so ge dips. Raising gtop is not free: the off sign-pair device (QP or QN) needs gtop high, so the static window between the two is about 165 mV. Tried: an npn cascode on each steering collector. With both bases on gtop the static Vce fell to 1.11 to 1.17 V, but the sign step still reached 1.565 V at slow_cold, the full-scale operating point was not found at fast, and R8's static transient stopped on "timestep too small". With each base on the other side's level the step peak fell to 1.36 V, but the DAC current after a sign change settled over nanoseconds at typical (code +59 tripped at 90 mV after 1 ns, 145 mV after 4 ns, against 170 mV). Both reverted. Next step: a cascode on gtop with make-before-break base drive (the s inverters sized so the rising base leads), and a fix for the operating point at full scale.
- Slicer preamp tails at fast, open. What failed: xqpt1 / xqpt2 at |Vce| 1.62 V with 900 mVppd (fast devices, slow R and C, 0 C, high supplies). Tried: 150 ohm rsil between each emitter node and its tail collector, which gave 1.541 V at 700 mVppd at fast and 1.499 V in that crossing with the same tcq (6.9 ps at fast) and R1 loop (27.1 ps slow), but R8's static transient then stopped on "timestep too small" with the earlier idac. Reverted; slicer_tcq.sp prints tail_vce_700 for the next try.
- R8 static readings near code 0 (test). What failed: R8 read a 1.64 LSB step across the sign change. Cause: codes within two of zero carry a few uA, and the sign pair's emitter node (re about 50 kohm at code 0) had not settled after the 0.6 ns hold. Fix: those codes are held 3 ns; with the earlier cells the largest step is 1.30 LSB (1.37 with the 0.6 ns hold).

### Front end and equaliser

Short entries for doc/design-notes.md: what failed, its cause, its fix. Figures are schematic
(transistor) figures from plain ngspice, deck and corner named; h0 and h1 are small-signal
estimates from tests/review/f3_f4_gain_plan.py (AC cascade, pulse by inverse FFT).

#### Gain plan 6 dB high (F3)
- Failed: the long channel's main cursor at the slicer was about 360 mV at code 8 (typical,
  estimate), where the error slicer's dLev - h1 needs the error DAC's range.
- Cause: each CTLE stage ran at about unity DC gain (RS 213 ohm), the buffer at +0.7 dB.
- Fix: RS 264 ohm, -2 dB a stage (two stages -4.0 dB typical). h0 at the long channel's
  equalising code is now 178 mV typical, 206 slow, 210 slow_cold, 138 fast. The spread between
  corners comes from the front end: its gain is 1 - RF/Rin with Rin trimmed to 50 ohm, so it
  follows RF's process corner (-2.7 dB from the core at fast, -0.5 dB typical).

#### Code map hole (F4)
- Failed: code 7 gave 8.0 dB and code 8 15.7 dB (typical), so every long code over-equalised.
- Cause: an MSB weight of 23 units against 1 + 2 + 4; boost in dB saturates with CS, so the
  long codes also spanned only 1.7 dB.
- Fix: unit 26 fF, weights 1, 2, 4, 7.5 (switches 2.9 um a unit). Both stages, benches/ctle.sp:
  code 0 / 7 / 8 / 15 give 1.8 / 9.7 / 10.1 / 14.7 dB typical, 2.2 / 9.2 / 9.6 / 13.5 slow,
  2.2 / 10.8 / 11.2 / 15.8 slow_cold; largest adjacent step 1.58 dB (slow_cold, code 0 to 1).
  h1 changes sign inside 8..15 on the long channel and inside 0..7 on the short one at all four
  corners. The equalising code moves from about 9 (slow_cold) to 13 (fast): the boost's spread
  is the RS x CS product's, about plus and minus 20 % between wcs and bcs.
- Tried and dropped: RS 350 ohm (code 0 rose to 3.5 dB at slow_cold, over the 3 dB row); a
  fixed 10 fF CS a side (first step 1.4 dB but code 0 at 2.7 dB at slow_cold).

#### CTLE1 tails over 1.6 V Vce in cal (F8)
- Failed: with k at VCC the steering pair put the emitters at VCC - Vbe, the tails at Vce 1.69 V
  at fast (benches/ctle_cal.sp: 2 SOA warnings in the cal = 1 operating point).
- First fix tried: 77 ohm between each emitter node and its tail collector. It held the tails at
  1.55 V, but code 0's boost rose from 2.2 to 2.7 dB at slow_cold: the tail, 0.15 V nearer
  saturation, shows more collector capacitance on the emitter.
- Fix: the 77 ohm sits in each steering emitter instead, so it carries current only in cal.
  ctle_cal.sp at fast: largest Vce 1.47 V (cal = 0), 1.55 V (cal = 1), no SOA warning in either
  state; at slow_cold largest Vbc 0.25 V (the steering pair in cal), rejection 55 dB at 100 MHz.
  Cost: in cal the input pair's emitters sit 0.15 V lower, so at slow_cold its Vbe is about
  0.65 V; a large live signal from the front end during cal leaks a little more than before.

#### Slicer buffer tails with 900 mVppd in (F3)
- Failed: the buffer's emitters follow the input, so 900 mVppd in at fast put the tails at
  1.64 V Vce.
- Fix: 77 ohm rppd between each emitter and its tail: 1.50 V at fast (benches/sbuf.sp, now run
  at 900 mVppd). With the new gain plan the buffer's input, worst pattern, short channel
  (estimate, sbuf_in_ppd_mv in tests/review/f3_f4_gain_plan.py) is 373 mVppd at code 0 and
  581 at code 7 at fast; 547 at code 0 and 1123 at code 7 (over-equalised) at slow_cold.
  At 940 mVppd out the five slicers' preamp tails reach 1.6007 V at fast (5 SOA warnings in
  sbuf.sp), which is past the slicer's stated 600 mVppd input range.

#### Return loss at a typical trim code (F7)
- Failed: benches/rl.sp ran every corner at trim code 6.
- Fix: the deck searches the code at 25 C at the corner's process and supply (nearest 50 ohm,
  as benches/term.sp) and measures at the corner's temperature: codes 6 / 10 / 10 / 2 at
  typical / slow / slow_cold / fast, return loss 16.6 / 16.2 / 17.9 / 14.8 dB, input CM
  1.971 / 1.866 / 1.968 / 2.025 V. term.sp: Rin 48.7 to 53.0 ohm at 0 and 100 C.

#### Bench mechanics
- ngspice's stdout and stderr interleave in the log, and a figure printed just before an
  operating point's gmin-stepping notes was cut in two (switch_overdrive_min_v read 9.44 for
  0.944). benches/ctle.sp now prints every figure with echo after its last analysis.
- ngspice's control language has no indirect variable names ($b_{$ci}): per-code figures are
  collected in list variables and printed by foreach.

#### Front-end current and compression (item 5, not changed)
- Open: the front end draws 16.1 mA typical (19.7 fast, 11.9 slow_cold) against 14 mA, and
  compresses 2.7 dB at 800 mVppd at slow_cold (benches/fe_lin.sp). Q2's current is set by
  (VCC - 2 Vbe) / (RL + RE), so it cannot be trimmed toward the budget at typical without
  losing more at slow_cold. Left as it was; the gain plan's h0 spread over corners also comes
  from this cell (gain 1 - RF/Rin).

#### CTLE2's tails near 1.6 V at fast
- Found: benches/ctle_lin.sp, now measuring the tails, gave 1.595 V on CTLE2's tail at fast with
  the front end at trim code 5 and 712 mVppd into CTLE1. CTLE2's input sits at VCC - 0.25 V, so
  its emitters and tail collectors sit near VCC - 1.1 V: 1.48 V at rest at fast.
- Cause of the large figure: the bench ran a typical trim code at fast (F7); at fast's own code
  the front end gives 3 dB less (540 mVppd into CTLE1) and the tail reaches 1.566 V, no SOA
  warning.
- Not changed: 40 ohm between each emitter and its tail would give 80 mV more margin but lifts
  code 0's boost from 2.2 to 2.6 dB at slow_cold (the 3 dB row); left open.

#### Benches at a typical trim code (F7)
- Failed: fe_ac.sp, fe_lin.sp and ctle_lin.sp ran every corner at trim code 5 or 6.
- Fix: each searches its code at 25 C at the corner's process, as term.sp and rl.sp do.
  fe_lin.sp at slow_cold (code 10): compression 2.74 dB; typical (code 6) 0.68 dB. fe_ac.sp at
  fast (code 2): gain -2.98 dB, -3 dB bandwidth 101 GHz, so the sweep now runs to 300 GHz
  (the measure failed at 100 GHz).

#### Front-end current toward 14 mA (item 5, tried, not kept)
- Tried: follower tails 0.8 to 0.5 mA (with 250 ohm on their collector node to keep Q1's Vce):
  16.11 to 15.87 mA only (typical), because Q2's self-bias (VCC - Vbe1 - Vbe2) / (RL + RE) takes
  back what the followers' lower Vbe1 gives; compression at slow_cold 2.74 to 2.48 dB.
- Cause: the only lever on the front end's current is RL + RE, and cutting it 15 % makes the
  slow_cold compression (F5, open) worse. Left at 16.1 mA.

#### Noise at the slicer with the new gain plan (estimate)
- ngspice .noise of the whole chain (transmitter's 50 ohm, long channel, pads, FE, CTLE x2,
  buffer, five slicers) to the slicer input, integrated to 40 GHz: 2.07 mV rms typical at
  code 11 (1.64 mV from the FE and what is before it, 1.26 mV from the stages after it),
  2.15 mV at slow_cold. The first lane at code 8 gave 3.48 mV (3.03 from the FE) with h0
  twice as large: the signal-to-noise ratio fell by about 1.6 dB, less than the 6 dB of gain,
  because the first lane over-equalised and its noise was mostly boosted high-frequency noise.

### Gain plan against the model

Figures are schematic figures from plain ngspice. h0 and h1 are small-signal estimates from
tests/review/f3_f4_gain_plan.py (AC cascade, pulse by inverse FFT), on the committed cells.

#### Long channel's h0 over every code (F3, against the model)
- Failed: the cascade check read h0 only where h1 crosses zero, so it passed while h0 over
  codes 8 to 15 ran 203 to 304 mV at slow_cold (h0 + abs(h1) up to 357 mV against the error
  DAC's 340) and the short channel's slicer input reached 1235 mVppd (slow_cold, code 7).
- Cause: the buffer's +0.8 dB and the corner spread. The front end's gain follows RF (3.5 dB
  between fast and slow_cold) and the code that equalises moves the other way, so h0 from
  fast code 8 to slow_cold code 15 spans 8.9 dB against a 5.6 dB window.
- Fix: the buffer's RS is 245 ohm rhigh (was 180 ohm rppd), CS 77 fF (was 150). DC gain
  -1.6 dB typical, and rhigh's corner and temperature spread against the rppd loads takes
  about 1.4 dB off at slow_cold and adds 0.9 dB at fast. h0 over codes 8..15: 128..183 mV
  slow, 137..205 mV slow_cold; h0 + abs(h1) at most 245 mV (slow_cold, code 15).
- Tried and dropped: RS 272 ohm rppd (tracks the loads, about -3 dB everywhere) leaves
  slow code 8 and slow_cold code 15 at the window's two edges at once. rhigh with CS kept at
  RS x CS of the old design (110 fF) put the zero near 8 GHz at slow_cold, and the long
  channel's h1 was -7 mV at code 8 there (F4 lost); CS 77 fF keeps h1 at +1 mV at code 8.

#### Short channel over the slicer's range (open)
- Found: the worst-pattern slicer input of the short channel, 600 mVppd range, is 659 /
  736 / 872 mVppd at codes 7 (typical / slow / slow_cold); codes 3 to 7 at slow_cold are over.
  Those codes over-equalise the 5 dB channel (h1 -40 to -160 mV). Not fixable by gain without
  losing the long channel's window; it needs a smaller short-channel code range at slow_cold.

#### CTLE code 15 at fast_hot_low (open)
- Failed: boost_max_db 12.15 dB at fast_hot_low and 12.97 dB at slow_cold_fast_rc (< 13).
- Tried: MSB switch 2x wider and c2 1.25x: 13.17 dB at fast_hot_low, largest step 1.55 dB and
  code 0 2.74 dB at slow_cold, but code 8 gained 1.5 dB at slow_cold and over-equalised the
  long channel there (h1 -19 mV at code 8, against -7 mV with the CTLE unchanged, both with an
  earlier buffer of CS 110 fF), so h1 no longer changes sign in 8..15 (F4). An MSB weight of 9:
  12.89 dB, step 7 to 8 1.67 dB at slow_cold. All switches 1.5x: step 0 to 1 1.65 dB.
- Cause: at code 15 the switches' resistance, not CS, limits the boost when hot, and any leg
  made stronger for code 15 also lifts code 8 at slow_cold, where the long channel already
  equalises at code 8 to 9. Code 15 at fast_hot_low minus code 8 at slow_cold must be 1.8 dB;
  it is 0.95 dB. Not changed; it needs a wider long-code span (for example RS x CS that does
  not fall at bcs and 100 C) rather than a stronger MSB leg.

#### Slicer tails at 900 mVppd into the buffer (F3)
- fast_slow_rc: 0 SOA warnings (was 2145); the buffer gives 664 mVppd there.
- fast: the slicers' preamp tails (xqpt1, xqpt2 in all five slicers) reach 1.648 V Vce with
  786 mVppd at the slicer (3710 warnings counted with maxwarns raised). The buffer's input at
  fast is at most 581 mVppd by the estimate; the bench's 900 mVppd is kept.

#### Model against the cascade at slow_cold (open)
- Found: `python3 -m model.analysis --corner slow_cold --jobs 1` on the new buffer (both with
  the tree's model/ and with the committed model/) picks long code 15: h0 238 mV, h1 -77 mV,
  ETH headroom 29.5 mV (was 2.7 mV at its best code 11 and -118 mV at code 15). Per code,
  h0 + abs(h1) is 176 mV at code 8 and over 272 mV from code 13; h1 is negative at every long
  code (it changes sign between codes 5 and 6). At typical: code 15, h0 187 mV, h1 -38 mV,
  headroom 131 mV. The cascade gives 205 mV and -40 mV at slow_cold code 15, h1 +1 mV at 8.
- Cause: the lane's netlist has no wire load on the slicer-input nets sbp / sbn. Its
  generator says the buffer carries them itself (five 150 um branches), but the cell never
  did; every bench adds them outside (112.5 fF a side). The model characterises the lane's
  netlist, so its buffer is unloaded: h_sb at slow_cold -2.77 dB at DC and +0.42 dB at 8 GHz,
  the same as benches/sbuf.sp with its wire taken out (-2.84 dB, +0.58 dB, peak +3.3 dB at
  20 GHz), against +0.45 dB over DC with the wire. The model's extra peaking is the 1.2 dB and
  the earlier equalisation. Not changed here: moving the wire into the cell needs the benches
  that add it outside (dfe_loop.sp, slicer_tcq.sp, ctle_lin.sp, offset.py, and this block's
  sbuf.sp, ctle.sp, f3_f4_gain_plan.py) to drop theirs at the same time.

### Offset and deserialiser benches

#### Deser bench: no operating point at slow_cold
- Failed: `signoff sim signoff/lane.toml deser --corner slow_cold --samples 0` stopped in the
  operating point (gmin and source stepping failed, "timestep too small" at bias's XQref).
- Cause: the whole deck (about 2300 PSP devices and the CML drivers) solved by Newton from a
  cold guess, with the bias line's high-impedance reference node; the nodeset guesses no
  longer held it with the diode-collector bias cell.
- Fix: the bench powers up from zero as the lane bench does: supplies, reference and stream
  levels ramp over 300 ps with uic, the 4 GHz bench clock (a PULSE on a ramped level) starts
  at 1.5 ns, the first compared word comes 7 ns after that. The nodeset and itl1 are gone.

#### Offset bench: ngspice control pitfalls
- Failed: `let g = u > 0` in the control block wrote a file named `0` and left g at u.
- Cause: `>` in a control command is output redirection.
- Fix: the relational operators gt and lt in let and if.
- Failed (would have): stop conditions set for the trim transient fired again in the next
  transient. Fix: `delete all` after the trim transient.

#### Offset bench: cost per sample
- Failed: the aim of 3 CPU minutes a sample. The circuit (two CTLEs, buffer, five slicers,
  ten idacs, two mux-latches, retime, clk_rx, two clock buffers, div2, bias) costs about
  62 ms per accepted time point (about 45 s per simulated ns at 8 GHz); the same deck without
  the ten idacs costs 14.5 ms a point (3 ns runs at typical, /tmp runs).
- Cause: the ten idacs hold about 990 PSP devices; about 460 of them are the shrunk unused
  unary units of the nu=3 and nu=7 uses, which are simulated like the others.
- Fix (left open): an idac variant without the unused units, or fewer PSP devices per
  unit. The bench itself runs the trim sequence of the logic (5 steps of 32 decisions), one
  untrimmed ramp pair and two residual ramp pairs, about 65 ns simulated in all.

#### Deser bench: 36 errors in 144 bits at slow_cold after the power-up start
- Failed: with the power-up start the slow_cold run gave 36 errors (typical 0).
- Cause: the AC-coupled clock converter (cml2cmos_l) toggles steadily only about 5 ns after
  the CML clock starts at slow_cold (6.56 ns into the run, 4.46 ns at typical), so the first
  compared word still held the CMOS trees' start-up state: every stream's first word read
  11001000. From the second word on, the same run had 0 errors. The S streams were checked
  against the 4 Gb/s inputs (S0 = x0 at the previous 2 GHz falling edge) and the first 1:2
  stage against the converted S0 (hold 140 to 190 ps, setup 320 to 370 ps at slow_cold).
- A first guess (a late 1 GHz sampling edge, fixed by two inverters of data delay in
  cml2cmos) changed nothing (36 errors again) and was taken back.
- Fix: the first compared word starts 10.5 ns after the clock, and the bench stops with an
  error when the converted CK2 was not toggling steadily a word before it.

#### Offset bench: stale idac LSBs
- Failed: the bench wrote its own idac parameters (ilsb 2.8u, 4u) and missed the lane's new
  LSBs (2.1u offset, 3.7u h1 and error) after the slicer's Gm changed.
- Cause: parameters copied from lane/rx_dfe.spice instead of read from its generator.
- Fix: the bench takes IDAC_USE from lane/gen_lane.py, as rx_dfe does.

#### Offset bench at fast: SOA in calibration (F8 and the mux-latch)
- Seen (bench offset at fast, no mismatch, trim transient at 25 C with cal = 1, ctle_stage
  with the F8 steering resistors of 04:54): CTLE1's tails XQT1/XQT2 still reach
  Vce 1.622 V (271 warnings each with the clock running); the mux-latches' XQE3 reach
  1.688 V and XQE4 1.714 V (about 16000 and 6700 warnings each). At typical (earlier cells)
  CTLE1's tails reached 1.623 V and the mux-latches' XQE3 1.617 V.
- Open: ctle_stage (CTLE1's tails in cal) and mux_latch (XQE3, XQE4).

#### Offset bench, one mismatch sample at typical (open)
- Seen (kit *_mismatch sections, seed 1, outside signoff, idac LSB 2.8u before the fix):
  untrimmed up to 39.8 mV, codes 1 17 7 13 15; residual at 100 C 4.8 mV, at 0 C the error
  slicer's threshold lies beyond +11.7 mV (no change of decision on either ramp) while the
  four data slicers stay within 6.2 mV; up and down thresholds differ by 10 to 16 mV.
- Cause not found yet: the spread of up and down thresholds is the latch's memory (F9)
  and it also moves the trim's decisions; the error slicer's cold drift is unexplained.

#### Offset bench for CI: 28 CPU minutes a sample, not 5
- Failed: the aim of about 5 CPU minutes a sample at typical. With the h1 and error idacs
  left out (their output collectors' 2.5 fF a node stand in), 6 simulated decisions a trim
  step and +-18 mV residual ramps at 1 mV a clock, the bench simulates 13.3 ns (trim) and
  2 x 14.3 ns (0 C, 100 C). Run S1 (`signoff sim signoff/lane.toml offset --corner typical
  --samples 3`, three samples at once beside other runs) took 28.6 minutes wall
  and about 28 CPU minutes a sample, about 40 s a simulated ns.
- Cause: the five offset idacs (about 500 PSP devices, 60 of each 99 the unused unary units
  of nu=3) still cost more than the rest of the circuit, and the 2 ps maximum step sets at
  least 500 points a ns through three power-ups (1.5 ns each before the clock starts).
- Fix (open): an offset idac without the unused units (idac owner), or a validated larger
  maximum step. The bench's `minutes` is 45 in signoff/lane.toml (not committed).

#### Offset bench: residual ramps that never reset the latch (S1, sample 1, 100 C)
- Failed: offset_hot read 15.0 mV for the error slicer (trim code 17): the up ramp started
  with the decision already 1, so the figure is a bound, not a measurement.
- Cause: the ramp's low end (-18 mV from the zero-injection level) lies above the slicer's
  down threshold, so the latch never returns to 0 before the up ramp (hysteresis 13 to
  15 mV in S1). The down ramp gave about -15 mV; the offset lies beyond that.
- Fix (open): plateaus beyond the ramp's ends (about twice its amplitude) to set the latch
  before each ramp, with the ramp's end levels read at its ends rather than on the plateaus.

#### Offset bench: trim decisions after a code change (S1)
- Seen: after a code change up to 4 of the 6 simulated decisions differ from the settled
  one (sample 1 em step 1: 4 ones of 6, last 1; sample 3 op step 8: 2 ones, then 0). The
  slicer's memory (13 to 15 mV hysteresis) holds the previous decision while the input
  lies within about half the hysteresis of the offset, so the trim itself settles only to
  within about +-7 mV. That, not drift, makes most of S1's 5 to 8 mV cold residuals.

#### Offset bench: h1 and error idacs left out, checked once (S1 sample 1 header)
- Seen: with the four h1 and the error idac at code 0 appended after every other device (so
  that the other devices keep their mismatch draws), sample 1 at typical gave the same trim
  codes (7 3 -3 -7 17) and 0 C residuals within 0.55 mV of S1 (resolution 1.06 mV); the
  error slicer read +0.96 mV with them, +0.94 mV without. The earlier error-slicer cold
  bound is not its own idac; with the current cells the drift shows at 100 C instead
  (ramp range, above). The 32-decision check of the trim did not finish in time.

#### Offset bench: 6 simulated decisions a trim step changed the codes
- Failed: sample 1 (S1 header) with all 32 decisions gave codes 7 1 -1 -7 17, with 6 (the
  rest counted as the last) 7 3 -3 -7 17: em and op differ at step 1.
- Cause: the latch's memory outlasts 6 clocks (self-heating), so its settled decision near
  the threshold depends on how long each earlier code was held.
- Fix: the bench simulates all 32 again (default); --decisions N stays for studies. The
  bench costs about 11 CPU minutes more than S1; `minutes` is 60.

### Integration and crossed corners

#### The model and the logic chose different CTLE codes
- Failed: the logic bench's short-channel training ended on code 7 where the model's best was 0
  (bench logic, case train_short_channel, model export at typical).
- Cause: the model ranked codes by timing margin, which the error slicer cannot measure; the
  sequencer scores the DFE-conditioned vertical eye.
- Fix: the model's best code is the trainable code with the largest DFE-conditioned eye height
  (eyes within 2 % count as equal, the larger timing margin then decides); margin_short and
  margin_long are given at that code.

#### The logic bench took 16 minutes
- Failed: bench logic ran 953 s, benches/train.py 305 s a corner.
- Cause: Icarus evaluated the PRBS generator's 128 part-selects of a 3968-bit mask table on
  every state change (about 7 ms a 64-bit word).
- Fix: one constant mask and one continuous assignment a bit; the bench now runs in about
  160 s.

#### SOA warnings at the clock's start at slow_cold
- Failed: the lane at slow_cold counted 28 warnings with signal on the front end's output
  devices (xq3p, xq3n), all between 1.500 and 1.511 ns.
- Cause: the front end was still settling from the power-up ramp when the clock started at
  1.5 ns; the count with signal starts at the clock.
- Fix: the clock starts at 2.0 ns.

#### The slicer-input wires were in no netlist
- Failed: the model's slicer buffer peaked 1.2 dB more than the block bench's (slow_cold).
- Cause: lane/gen_lane.py said the buffer cell carried the five 150 um slicer branches, and the
  cell never did; only the block benches added them.
- Fix: rx_afe carries 112.5 fF a side on sbp and sbn.

#### Crossed corners
- benches/crossed.py runs each block's shortest bench at three crossings that no locked corner
  covers. Warnings during a deck's power-up and warnings of a bench's own parts are not the
  cell's and are counted apart (doc/crossed-corners.md).

#### The error slicer's threshold in the whole lane
- Found: in the lane run at slow the SE stream matched the bits sent best at a threshold of
  about 5 mV, while the trained error code (55) sets 176 mV on the DFE cells alone; the VDD
  current was 2.30 mA against 2.79 mA expected from the cells.
- Cause: not found. The codes reach rx_dfe's error idac pins at their levels (the deck's
  sources were read), and tests/review/f3_thresholds.py shows the error DAC's range on the
  slicer with its DACs alone.
- Fix: found later. The idacs were still turning on during the PRBS run (see "Lane bench: the
  DACs were still turning on during the PRBS run"); the clock now starts at 24 ns.

#### The offset bench cannot run in CI
- Failed: one mismatch sample costs about 40 CPU minutes (45 s a simulated nanosecond, most of
  it the idacs' PSP devices, about 300 of them unused unary units), so 20 samples take about
  13 CPU hours.
- Fix: the bench runs as a longer sweep (make offset, signoff/sweeps/offset.toml); the rows
  stay pending. The idac per use came later (see "Unused idac units in every simulation").


### Every corner, and CI on two cores

#### Unused idac units in every simulation
- Failed: the offset bench cost about 40 CPU minutes a sample and the whole lane about 30 CPU
  minutes a corner; about half of the lane's PSP devices were idac units that no code could
  reach (12 of 15 in each offset DAC, 8 of 15 in each h1 DAC), kept small but simulated.
- Cause: one idac cell with 15 unary units served every use, the unused inputs tied low.
- Fix: idac_ofs (3 units), idac_h1 (7) and idac (15) on a shared core and unit. The R8 step
  deck gives the same step (2.933 mV against 2.934 mV at typical) in 21 s instead of 27 s.

#### Mux-latch select sinks at 1.6 V of Vce
- Failed: with fast devices and slow resistors at 0 C (crossed corners, run X1) the npn sink
  under mux_latch's select follower gave SOA warnings (Vce 1.603 V in an operating point).
- Cause: the select follower's output sits at VCC - Vbe - 0.1 V, highest with fast devices,
  and the sink's emitter at 0.1 V.
- Fix: 15 kohm rhigh sinks (about 0.1 mA, as before). slicer_tcq and dfe_loop give the same
  clock-to-output times and 0 errors at typical, slow, slow_cold, fast and the crossing.

#### Deser bench: 11 CPU minutes a corner
- Failed: the bench took 10.8 to 12.7 CPU minutes a corner; 92 % of its 2462 MOSFETs are in
  the 63 cmos_demux12 cells, and about 8 source breakpoints a slot cut the step to 0.4 ps
  again and again.
- Fix: sources without breakpoints (same edges), a 10 ps maximum step (15 ps fails while
  the CK2 converter's followers saturate at start-up), the run's length from the converted
  CK2's own start-up, only the needed vectors saved. 4.3 to 4.8 CPU minutes a corner, the
  same errors (0 in 144 bits), setup and hold within 5 ps and energy within 0.6 %.
- Failed on the way: 18 errors at typical when the first word began at the first CK250
  edge after CK2 was steady. Cause: the dividers' first CK250 period after start-up is
  irregular. Fix: the second edge, and a check of every CK250 period.

#### Offset bench: trim and residual at different heating states
- Failed: with a short lead, two slicers of one sample read beyond 20 mV at both 0 C and
  100 C; the old bench's figures moved by up to 5 mV with its schedule.
- Cause: the latches' self-heating still settles over the first 5 ns after power-up (the
  preamp outputs drift 10 to 13 mV between 2 and 7 ns), and the trim ran at another time
  after power-up than the residual ramps.
- Fix: the same program at the same time in all three transients, after 40 clocks at zero.
  The trim code is computed from the trip points and the DAC's measured step instead of 160
  simulated clocks of decisions; it matched the latch's own reading in 75 of 75 steps.
  About 6 CPU minutes a sample, still too long for 20 samples in CI.
- Open: the residual depends on the ramp's speed by several mV (the slicer's memory, F9).

#### DFE bench at slow: an h1 code beyond the DAC (run C2)
- Failed: the trip run's h1 LSB came out near 1.3 mV, so h1 (169 mV) asked for code 131.
- Cause: the held slicer's latches sat balanced at the operating point, resolved in the first
  0.2 ns and stopped the transient; the bench fell back to a 0.63 ns supply ramp and swept
  the first code at about 2 ns, while the bias line and the idac mirrors take 15 to 20 ns to
  settle after a ramp at both slow corners (code +59 tripped at +17 mV instead of +185 mV).
- Fix: the latches start decided (.ic), a code waits 18 ns after a ramp, the first code is
  swept twice (the two trip points must agree within 2 mV), and a trip point must lie 20 mV
  inside its sweep, or the bench stops.

#### DFE bench: no operating point of the loop at slow (open)
- Failed: every operating-point method fails on the loop deck at slow (100 C), while the
  clock deck alone, the trip deck and the loop with its DFE clock nets held at DC converge.
- Cause: narrowed to the clocked latches at a balanced clock (the AC-coupled bench clock at
  rest), not closed.
- Fix for now: the loop then runs from a 0.37 ns supply ramp, the clock from 1 ns and the data
  from 16 ns, with the clock's coupling capacitors charged to clk_rx's input common mode (left
  empty they gave 31868 SOA warnings on clk_rx's input pair). The figure loop_from_ramp says
  which start was used.

#### DFE bench: 20 CPU minutes a corner
- Fix: DE and DO are read directly behind the demultiplexer's first stage (its real load), 140
  bits, and the cheaper idacs: 5.7 CPU minutes at slow_cold, 9.1 at slow (the failed
  operating point and the ramp's 15 ns). The crossed-select fault still gives 33 errors in
  135 bits at both slow corners.

#### Offset over 20 samples misses 10 mV (run O2)
- Failed: with the offset bench of commit 825b5e9, 16 of 20 fixed-seed samples at typical
  ran; the worst slicer's residual exceeded 10 mV in 3 of them at 0 C (up to 12.4 mV) and in
  7 at 100 C (up to 14.4 mV). Four samples stopped on "timestep too small" (3 ps step) at the
  first clock edge in the error retime's tail.
- Cause: the residuals at 0 C and at 100 C have the same sign and a similar size for most
  slicers, which points to an error left at 25 C rather than to drift; the slicers' hysteresis in these ramps is 16 to 23 mV
  (self-heating memory of the latch, F9), and the search settles at one edge of that band
  while the residual is read at its middle. The drift over temperature adds a few mV.
- Fix: none yet. The slicer's memory has to come down (the master's devices heat during a
  held decision); the rows stay pending with these figures.

#### R8 step test stopped on its transient (run CI1)
- Failed: tests/review/r8_idac_step.py stopped on "timestep too small" at 0.4 ns in the
  slicer's input pair, after the idac was split per use.
- Cause: a numerical start of that deck's transient at a 20 ps maximum step, from the
  operating point after the dc sweep; gear integration or a 10 ps step both run through.
- Fix: a 10 ps maximum step. The test passes (largest one-code step 1.30 LSB, glitch 4.3 LSB).

#### Crossed corners, run X2
- Found: the CTLE's most boost stays at 12.1 and 13.0 dB at the first two crossings (as in X1).
  The mux-latch's select sinks no longer warn. The dfe_loop deck finds no operating point with
  fast devices and slow resistors at 0 C (it passed there in X1, before the resistor sinks).
  The DFE bench stops on the CK2 converter's time step at fast_hot_low, asks h1 code 72 for
  its fixed 169 mV h1 at slow_cold_fast_rc (the h1 DAC's 63 codes reach about 150 mV with
  fast resistors), and gives 2204 SOA warnings from its ramp start at fast_slow_rc with 0
  errors in 134 bits. The deser bench passes at all three, twice with its 5 ps second step.
- Fix: none yet for the DFE cases; they stand in signoff/pending as crossed_benches.
- Failed on the way: the dfe_loop deck read as failed at every crossing because the log
  check took its own `errors` vector for an ngspice Error line. Fix: the check matches the
  word Error alone (benches/spicelib.py failed_line, with known answers).

#### Lane bench: a 5 ps maximum step to cut the 24 ns start
- Failed: with a 5 ps maximum step in place of 2 ps, the typical lane run stopped on
  "timestep too small" at 27.6 ns in the CK2 converter's follower (xcv_ck.xqfn).
- Fix: none; the step stays 2 ps, and the lane run costs about 20 to 25 CPU minutes a corner.

### Slicer hysteresis and the offset trim

#### The latch's hysteresis is electrical, not thermal
- Failed: run O2 missed the offset rows with 16 to 23 mV of hysteresis in the offset bench's
  ramps, which had been put down to the latch's self-heating.
- Cause: a slow-ramp deck on the F9 test's bench (one slicer with its DACs and mux-latch
  load, 96 decisions from -30 to +30 mV and back, no mismatch) gave 15.2 mV at typical with
  the kit's self-heating and 12.0 mV with it turned off in every npn13G2. The waveforms near
  the trip point show a decision-dependent kick of about 10 mV on the preamp outputs during
  the track phase: the master's outputs swing 0.2 V as it leaves the held decision, and the
  track pair's Cbc carries that swing into its own bases. More preamp gain lowers it
  (half the load gave 20.8 mV), a smaller or faster master did not (Nx=1 pairs, 130 ohm
  loads: 17 to 18 mV).
- Fix: cross-coupled npn13G2 dummies (base and emitter on the preamp output, collector on
  the opposite master output) cancel the track pair's Cbc. Hysteresis at typical / slow /
  slow_cold / fast: 15.2 / 19.6 / 17.7 / 11.4 mV before, 6.9 / 8.2 / 2.5 / 8.8 mV with Nx=4.
  Nx=5 gave 0.0 mV at slow_cold and 9.5 mV at fast, and Nx=6 reversed the memory at
  slow_cold (-5.1 mV), so Nx=4 stays. The F9 test's memory at slow went from 4 to 2 mV and
  its sensitivity from 12 to 3 mV; the R1 test's loop timing at slow from 29.4 to 28.1 ps.
  The F9 test now also measures the ramps' hysteresis at slow (limit 10 mV).

#### The binary search stops at one edge of the band
- Failed: the trim's five-step search leaves the code wherever the latch's last decision
  held it inside its hysteresis band, so the residual read at the band's middle came out at
  up to half the band.
- Fix: after the search, the sequencer walks one code a step while the majority holds, to
  the band's far edge, then back to the near edge, and sets the middle of the two (a far
  edge beyond the trim range keeps the rail). A logic case with 16 mV of slicer memory in the
  model (calibration_hysteresis) lands every slicer within 0.65 LSB of its middle; the
  previous sequencer left two slicers 3.5 and 3.7 LSB off. The offset bench follows the walk
  from its trip points and a line through the search's simulated DAC readings.

#### Offset over 20 samples, run O3
- With both fixes (commit 7cb8888), the offset bench's 20 fixed-seed samples at typical met
  both rows in every sample: worst slicer 1.3 to 6.1 mV at 0 C and 2.7 to 8.6 mV at 100 C;
  the hysteresis in the bench's ramps is 2.8 to 10.7 mV. One sample stopped on its time step
  at 3 ps and ran through at 2 ps (the bench's second try); 100 CPU minutes in all.
- Still open: the idacs' sign-steering devices print SOA warnings at the trim steps that
  change a code's sign (0 to 306 a sample). A deck of one idac_ofs stepping from code 0 to
  +16 through 1 kohm shows a 1.93 V Vce peak at typical (static 1.47 V), from a gap of about
  50 ps in which both steering bases are low and the resistor tail's current stops.

#### idac sign steering over 1.6 V Vce at a sign change
- Failed: the offset bench printed SOA warnings on the idacs' sign-steering device XQgs at
  the trim steps (run O3: 0 to 306 a sample). A deck of one idac_ofs on a slicer's preamp
  outputs stepping from code 0 to +16 through 1 kohm gave 1.69 / 1.73 / 1.66 V peaks at
  typical / fast / slow_cold, 1.93 V at typical on the node voltages without the warning
  filter, against a static 1.47 to 1.53 V on the off device.
- Cause: the steering pair's emitters sit at the logic level less a Vbe (about 0.45 V) and
  its off collector at the sign level's top (VCC - 0.65 V), so the static margin was 70 to
  130 mV; in the 50 ps in which both bases are low (one inverter's delay between sneg and
  sbuf) the resistor tail's current stops and both collectors rise.
- Tried: skewed inverters (strong pull-up, weak pull-down, so the bases overlap high) and a
  74 fF MIM capacitor on the tail node cut the peak to 1.67 to 1.75 V, not under 1.6 V.
- Fix: an npn cascode above each steering device with its base at 0.7 VCC (an rhigh
  divider, 10 uA). The steering collectors sit near 1.0 V (base-collector 0.2 V forward when
  on), the cascodes carry the sign level's swing at 0.6 to 0.75 V Vce, and the deck prints no
  warning at typical, fast or slow_cold; from its node voltages the steering devices peak at
  1.45 / 1.50 / 1.33 V and the cascodes at about 1.0 V. The DAC output 1 ns after the step is
  the same within 0.1 mV.

#### idac start-up: the lane's 24 ns before the clock
- Failed: the lane bench started its clock 24 ns after the supply ramp, 14 ns of its 36.5 ns
  transient, because the error DAC came within 1 % of its current only 24.7 ns after a
  300 ps ramp at typical (h1 DAC 12.3 ns, offset DAC 6.4 ns).
- Cause: the nmos diode of eight units, fed 8 x ilsb, was the only charge for the gate line
  shared by up to 127 unit sinks (several pF).
- Fix: md diode units fed md x ilsb, 16 / 32 / 64 for the offset, h1 and error DACs (same
  unit current, LSB and mirror ratio; 213.47 against 213.43 uA at the error DAC's code). The
  error DAC settles in 5.6 / 8.4 / 7.1 / 7.2 ns at typical / slow / slow_cold / fast, so the
  lane's clock starts at 10 ns and the DFE bench's data 9 ns after its ramp; a lane run at
  typical went from 1000 to 760 CPU seconds with the same eye (232.3 against 232.0 mV), bits
  and codes, on the cell before the sign cascodes. The 1.2 V supply draws 0.65 mA more (lane
  energy 10.47 to 10.53 pJ/bit at typical).
- Failed on the way: md = 128 for the error DAC was slower at slow_cold (9.5 ns), because the
  larger pmos copy loads the reference's gate node; a 3 ns target would need about four times
  the diode current or a start-up boost.
- Seen: the error slicer's printed switching level moved with the clock's start (182.3 mV at
  10 ns, 164.0 mV at 16 and 24 ns, typical; 17.6 against 222.7 mV at slow_cold, where two
  splits tied), because the divider's phase at power-up picks which bits the run pairs and the
  slicer's memory of the previous bit blurs the split. Eyes and VDD current agreed within
  0.3 %.

#### Crossed corners, runs X3 and X3b
- Found: with the slicer's dummies and the idac's sign cascodes (X3, commit 306d931) and the
  idacs' larger diodes (X3b, dfe and dfe_loop again on commit 38a7615), the DFE bench passes at
  fast_hot_low (it stopped on the CK2 converter's time step in X2). At slow_cold_fast_rc it
  still asks h1 code 72 for its fixed 169 mV h1; at fast_slow_rc it decides 134 bits without
  error and prints 2060 SOA warnings after its supply ramp, most on the mux-latches' and the
  dividers' followers (their loads are slow, so high, resistors). The dfe_loop deck still
  finds no operating point at fast_slow_rc, and the CTLE's most boost is unchanged (12.1 and
  13.0 dB).
- Fix: none yet; the cases stand in signoff/pending (crossed_benches, crossed_ctle_boost).

#### idac sign cascodes: no operating point at slow_cold (run CI4)
- Failed: in CI4 the R1 test's loop deck found no operating point at slow_cold (gmin and
  source stepping failed, then the transient's own), and the DFE bench fell back to its
  supply-ramp start at slow_cold as well.
- Cause: the sign cascodes of commit 306d931. On the off side the node between the steering
  device and its cascode has no DC path while both are off; the same deck with the idac of
  commit 7cb8888, or with the larger diodes alone, converged.
- Fix: a keep-alive sink of ilsb/8 on each of those nodes (as on isum and idump). The deck
  converges, and the sign-step deck still prints no SOA warning at typical, fast or
  slow_cold, with the same DAC output within 0.1 mV.
- Failed again (run CI5): with the keep-alive sinks, the lane's DAC-threshold characterisation
  deck found no operating point at fast, so the lane and model benches stopped there.
- Fix for now: the sign cascodes and their sinks are taken out again (the idac's sign stage is
  that of commit 7cb8888, with the larger diodes kept); CI6 runs on that. The SOA of the sign
  steering at a sign change stays open (idac_sign_soa in signoff/pending): both tries at the
  cascode broke an operating point at one corner, and a cascode with a defined middle node
  that converges at every corner is still to be found.

#### Lane SOA at slow without the sign cascodes (run CI6)
- Failed: CI6 printed 46 SOA warnings with signal in the lane at slow, all on the h1 DACs'
  sign-steering devices (XQgb, 1.61 to 1.63 V Vce, at 16.9 ns).
- Cause: the lane bench steps H1 by one code while data flow (R8), and at slow the trained h1
  code is now -1, so the step to 0 changes the sign; CI4's cascodes had held those devices
  under 1.6 V, and in CI2 the slow code (-2) stepped without a sign change.
- Fix: none yet; the soa row stands on signoff/pending with idac_sign_soa.
