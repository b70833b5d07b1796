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
  "the temperature limiting function received NaN" (lead runs in build/lead, typical). The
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

