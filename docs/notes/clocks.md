# Design notes: clock path, dividers, CML 1:4 (clocks)

Short entries: what failed, its cause, its fix. Figures are schematic (transistor) figures
from the deck and corner named.

## 1. The second demux stage cannot share the plan's I/Q split (R3, design)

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

## 6. The error path's retime flip-flop cannot sample on 2 GHz I (architecture, open)

- Found: every 2 GHz edge (either div2_2g phase) falls 21 ps (typical), 31 ps (slow_cold),
  6 ps (fast) after CK8 rising at the mux-latches, modulo 125 ps (r3_demux_timing.py
  data). The error slicer's output changes about 30 ps after CK8 rising, like DE: a
  flip-flop on 2 GHz I sampling it directly sits on its transitions.
- Cause: the 2 GHz edges are 4 GHz I edges plus div2_2g's delay (about 50 ps), chosen
  for the second demux stage, whose input has already been retimed by 4 GHz I.
- Fix proposed to the lead (not my cell): retime the error stream as DE is, a demux12 on
  4 GHz I first (one output kept), then the retime flip-flop on 2 GHz I, which then sees
  the same 0.39 to 0.42 margin as DE's second stage.

## 2. Bench clock started off centre (bench)

- Failed: benches/clk_path.sp, first run: the pins swung 1.79 to 2.09 V and back, the
  clock was a unipolar pulse, clk_rx's output half-switched.
- Cause: ngspice takes the operating point at a PULSE source's first value (-0.3 V), so
  the 100 nF coupling capacitors stored that offset; they take 10 us to recentre.
- Fix: the bench source is a PWL that starts at its mean (0 V) and repeats (r=0).

## 3. clk_buf over its current budget (design)

- Failed: clk_buf with 2 mA followers a side (sized for the five slicers' 0.35 pF),
  instantiated twice as the lane netlist does: 1.5 + 2 x 5.0 = 11.5 mA against 7 mA for
  the 8 GHz path (clk_path.sp, typical: 298 mV per side, 21 ps edge: more than needed).
- Cause: the mux-latch/div2 branch has less than half the slicer branch's load, and the
  clk_rx stage only drives two clk_buf inputs.
- Fix: clk_rx at 1.0 mA (300 ohm), clk_buf pairs at 1.0 mA, followers 1.2 mA (clk_buf, A,
  slicers) and 0.7 mA (clk_buf_m, B, mux-latches and div2): 6.66 mA at typical, 258 and
  292 mV per side, 30 and 26 ps 20-80 % edges (clk_path.sp, typical).

## 4. Power-up bench with an AC-coupled clock (bench)

- Failed: benches/div2.sp with the supply ramped in 1 ns and the 100 nF coupled clock:
  clk_rx's termination pulled its CM node to ground (the coupling capacitors charge in
  10 us), its pair sat at Vce > 1.6 V and no clock reached the divider.
- Cause: a 1 ns ramp is far faster than the coupling time constant.
- Fix: in the start-up bench only, the source's CM follows clk_rx's own input CM
  (0.72 VCC), i.e. DC coupled as after the coupling has settled; clk_path.sp keeps the
  100 nF coupling with a settled supply.

## 5. Bench load biased above VCC (bench)

- Failed: r3_demux_timing.py at slow_cold stopped on "singular matrix" in the operating
  point.
- Cause: the clock-pair load equivalent's cascode base was written VCC + 0.15 V (sign of
  the series source), saturating it.
- Fix: VCC - 0.15 V (the H-level CM) as intended.

## 7. Start-up bench judged too early (bench)

- Failed: benches/div2.sp measured from 3 ns after a 1 ns ramp: 240 ps and 489 ps
  "periods", 530 mV swings and half the current at slow_cold.
- Cause: the bias line (cells/bias.spice: 2 pF on vb, charged through the reference's
  follower) takes 2 to 5 ns to settle after a 1 ns supply ramp; the tails were still
  coming up.
- Fix: run to 8 ns and judge from 6 ns. All four corners then divide: 250.0 to 250.2 ps
  and 500.1 to 501.0 ps, Q lagging I by 78 to 82 degrees (4 GHz) and 72 to 79 degrees
  (2 GHz; I is the more loaded phase).
- For the lead: cells/bias.spice's follower XQf sits at Vce = VCC - vb = 1.61 V at
  typical (kit warning in every bench that includes it), more at fast.

## 8. Operating point at slow (bench)

- Failed: clk_path.sp at slow stopped on "singular matrix" during gmin stepping (it then
  found the point by true gmin stepping); disabling gmin stepping left source stepping,
  which failed.
- Cause: the bench's clock-pair load equivalents (cascode collectors on ideal resistors).
- Fix: `.options rshunt=1e12` (2 pA at most per node) in that bench.

## 9. demux12_2g output swing 190 mV (design)

- Failed: benches/demux.sp (typical): S0..S7 swung 2.51 to 2.32 V, about 190 mV per side
  against 250 to 350 mV for H level.
- Cause: the 0.1 mA output latches' loads were sized at 0.5 um width with the length of a
  1 um wide resistor: 1.57 k instead of 3 k (the heads, 70 ohm.um, also double at 0.5 um).
- Fix: rppd 0.5 x 5.5 um = 3 k. demux.sp (typical): S0 2.50 / 2.20 V settled (2.525 / 2.179
  V peak with about 50 mV of clock feedthrough), CM 2.35 V.
