# polder-lane block interfaces

How the leaf cells in cells/ meet each other: port order, supplies, signal levels, the bias
line, codes and wire loads. The block list, budgets and review findings are those of the
architecture (sections "Blocks" and "Budgets") and the design review (R1 to R12); this page
fixes what the architecture leaves to the designers so that blocks drawn apart fit together.

## Files and style

- One leaf block a file: `cells/NAME.spice` holds `.subckt NAME <ports> <supplies>` and only
  that subcircuit (private sub-subcircuits may follow in the same file, prefixed `NAME_`).
- Kit devices as subcircuit instances: `XQ.. c b e vss npn13G2 Nx=.. [m=..]`,
  `XM.. d g s b sg13_lv_nmos w=.. l=.. [ng=..]` (sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos),
  `XR.. 1 2 vss rsil|rppd|rhigh w=.. l=..`, `XC.. plus minus cap_cmim w=.. l=..`,
  ESD: `XD.. vcc pad vss diodevdd_2kv` / `diodevss_2kv`. The substrate (bn) is vss.
- MOS devices carry junction areas and perimeters where the model takes them (`as ad ps pd`
  on sg13 devices are computed by the kit from w and ng; state ng).
- Beside each device, a short comment with the reason for its size.
- Wire loads: an ideal capacitor named `Cw_<net>` to vss on every net longer than 20 um,
  0.15 fF/um of the estimated length, with the length in the comment. Nets between blocks
  get theirs in lane/; a cell carries its internal ones.
- No ideal source, switch, delay or amplifier inside any cell. Resistors and capacitors
  that are designed (loads, degeneration, peaking, decoupling) are the kit's.
- Never name a net `eq`.

## Supplies and ground

Supplies come last in every port list, in this order: `vcc` (2.5 V, npn13G2 CML), `vdd`
(1.2 V, sg13_lv CMOS), `vss` (0 V, substrate). A cell lists only those it uses.
Corners: vcc 2.375 / 2.5 / 2.625 V, vdd 1.14 / 1.2 / 1.26 V, 0 to 100 C.
npn13G2: |Vce| <= 1.6 V and Vbe <= 1.6 V at every corner with signal (kit vce_max, vbe_max);
Vbe is about 0.79 V at 100 uA and 0.88 V at 1 mA for Nx=1 at 25 C, 30 mV more at 0 C.

## The bias line

`bias iref vb vcc vss` turns the bench's 100 uA into one line, vb (about 0.89 V at 25 C).
A tail of current I is N = I / 100 uA units of the reference: npn13G2 with Nx*m = N (Nx at
most 10) and an rsil emitter resistor of 1 kohm / N to vss. rsil is 7 ohm/sq plus
4.5 ohm.um/w per head (two heads): for N = 40, w = 4u, l = 13u gives 25 ohm and 4.07 mA
(typical, checked). Never put a tail on another resistor type: the ratio must track.
The tail's collector must stay at or above about 0.45 V at slow_cold (Vbc <= 0.45 V).

## Signal levels

| class | where | common mode (typical) | swing |
|---|---|---|---|
| analog | pad -> FE -> CTLE1 -> CTLE2 -> slicer_buffer -> slicer inputs | FE out 1.7 to 2.1 V; CTLE and buffer outputs VCC - 0.25 V +- 0.1 V | linear: 500 mVppd at CTLE out |
| H (CML logic) | slicer, mux_latch, demux12 and retime_ff data outputs; every data and select input | high = VCC, low = VCC - 0.3 V (CM VCC - 0.15 V) | 250 to 350 mV per side |
| L (clocks) | every ckp/ckn input: CK8 from clk_buf, 4 and 2 GHz I/Q from div2 | H shifted down by one emitter follower: about 1.45 V typical, 1.3 V slow_cold | >= 200 mV per side |
| hv code | FE t0..t3, CTLE c0..c3 and cal (hv gates) | 0 or VCC, from level_shift | static |
| lv code | idac sign and bits, mux_latch fa / fb | 0 or VDD, from the logic | static (H1 and thresholds step while data flows, R8) |

Every data input of a latch cell is at H; every clock input at L. A cell whose internals need
another level shifts inside (mux_latch's select, for example).

## Ports of each leaf cell (supplies follow)

| cell | ports | supplies |
|---|---|---|
| esd_pad | pad core | vcc vss |
| fe_darlington | inp inn outp outn t0 t1 t2 t3 vb | vcc vss |
| ctle_stage | inp inn outp outn c0 c1 c2 c3 cal vb | vcc vss |
| slicer_buffer | inp inn outp outn vb | vcc vss |
| slicer | inp inn ckp ckn outp outn ofsp ofsn vb | vcc vss |
| mux_latch | ap an bp bn sp sn fa fb ckp ckn outp outn vb | vcc vdd vss |
| idac, idac_h1, idac_ofs | ofsp ofsn s u0 .. uN b0 b1 b2 vb (N per use; see below) | vcc vdd vss |
| clk_rx | inp inn outp outn vb | vcc vss |
| clk_buf | inp inn outp outn vb | vcc vss |
| div2 | ckp ckn ip in qp qn vb | vcc vss |
| demux12 | dp dn ckp ckn q0p q0n q1p q1n vb | vcc vss |
| retime_ff | dp dn ckp ckn qp qn vb | vcc vss |
| bias | iref vb | vcc vss |
| level_shift | a y | vcc vdd vss |
| cml2cmos | inp inn y | vcc vdd vss |
| cmos_demux12 | d ck q0 q1 | vdd vss |
| cmos_div2 | ck y | vdd vss |

A cell that needs several variants (idac widths, demux12 at 4 and 2 GHz currents) takes
subcircuit parameters with defaults, or is written as one cell per variant named
`NAME_variant` in the same file, each listed by name in signoff/lane.toml.

## Timing conventions

- UI = 62.5 ps. CK8 rising (ckp - ckn > 0 going up) clocks the E slicers and the E
  mux_latch; CKB (its falling edge) the O slicers and the O mux_latch.
- demux12: q0 takes the bit captured on the clock's rising edge, q1 the one on its falling
  edge (state which edge in the cell's header); outputs change once per clock period.
- Bit grouping (architecture, "Block diagram"): word bit 8j+k comes from Sk, sample j; DE
  carries the even UIs, DO the odd ones (UI 2i+1 follows DE's UI 2i). All eight S outputs
  change together after a 2 GHz I rising edge (every demux12_2g runs on 2 GHz I), S0 the
  oldest UI of the eight.
- The error stream (second review, case 1): the error slicer samples on CK rising like E; a
  retime_ff on 4 GHz I takes its output at the instant DE's first demux takes DE (so it keeps
  the UIs that reach S2 and S6), a second retime_ff on 2 GHz I at the instant the 2 GHz
  demuxes take theirs (keeping S6's). SE word j is therefore the error decision on the UI
  that S6 carries in word j: E[j] pairs with D[8j+6]. The lane bench checks this pairing at
  every corner with the error threshold at code 0 (se_pairing_errors).

## Benches of a block

A block bench drives the block through a real source impedance with real edges (no ideal
step straight into a base), loads it with its next stage (the real cell where it exists,
else a stated equivalent), and runs at typical plus the corner that limits it (slow_cold
for headroom and speed, fast for Vce), 0 and 100 C reached. Block benches are plain ngspice
decks under benches/ (deck per file), runnable by `python3 benches/run_block.py DECK CORNER`
or through `signoff sim`.

## Clock, demultiplexer and bias cells

### bias

The bench's 100 uA reference (iref, from VCC through its own 1 Mohm source) runs through the
unit tail, an npn13G2 Nx=1 over 1 kohm of rsil, and vb is that device's base. Every tail in
the lane is N units in parallel (Nx x m = N, emitter resistor 1 kohm / N, the same rsil), so
it carries N x 100 uA at equal current density and equal Vbe. The ratio is set by device and
resistor, and the level tracks the reference across corners and temperature. A plain
beta-helper mirror would put two Vbe (about 1.6 V) on the reference's collector, so 3 kohm
in that collector drops 0.3 V of it, and a diode takes one Vbe off the follower's collector.

### clk_rx

The CK8 receiver terminates the clock in 100 ohm to a biased common-mode node (the bench
clock is AC coupled, so this cell sets the input common mode) and drives one CML pair to H
level (high VCC, low VCC - 0.3 V) for the two clock buffers. The input common mode is
0.72 VCC: the pair's emitters then sit near VCC - 1.42 V, so the off device's Vce stays at
or below 1.5 V at fast and the tail collector at or above 0.85 V at slow_cold. It draws
1.1 mA at typical.

### clk_buf and clk_buf_m

Each buffer is a CML pair on clk_rx's H-level output and two emitter followers that shift
its output one Vbe down to L level (common mode about VCC - 1.0 V) for the latch clock pairs
of its branch. The two variants differ only in the followers' current:

| variant | drives | followers | total |
|---|---|---|---|
| clk_buf | five slicers: ten latch clock pairs and five 150 um branches (about 0.35 pF a side) | 1.2 mA each | 3.4 mA |
| clk_buf_m | two mux-latches and the first div2: four clock pairs, three 150 um branches (about 0.15 pF a side) | 0.7 mA each | 2.4 mA |

### div2 and div2_2g

A CML master-slave toggle divider with I and Q outputs 90 degrees apart (R3). The master is
transparent while ckp is low and the slave while ckp is high. I is the master's output and
changes after each falling edge of ckp - ckn, and Q is the slave's, changing after each
rising edge. Four emitter followers shift the H-level latch outputs to L level. There is no
reset, because a clocked toggle loop has no stable state and divides from power-up
(benches/div2.sp).

| variant | use | currents |
|---|---|---|
| div2 | 8 to 4 GHz. I drives the DE demux12 and div2_2g, Q the DO demux12 (150 um each) | latches 0.4 mA, followers 0.3 mA, 2.0 mA in all |
| div2_2g | 4 to 2 GHz on the first divider's I. I drives the four demux12_2g, the retime flip-flop and the clock converter | latches 0.3 mA, I followers 0.5 mA, Q followers 0.2 mA, 2.0 mA in all |

The delay of div2_2g places the 2 GHz edges between the DE and DO first-stage transitions.

### demux12 and demux12_2g

A CML 1:2 demultiplexer, master-slave-slave: one path is a master-slave flip-flop and the
other a master-slave-slave, so both outputs change together, shortly after the clock's
rising edge. q0 takes the bit captured on the rising edge (latch B1 closes on it, B2 passes
it while the clock is high). q1 takes the bit captured on the falling edge before (A1 closes
on the falling edge, A2 holds it from the rising edge, A3 passes it). After each rising
edge q1 holds the older of the two bits and q0 the newer.

In the lane, DE goes to a demux12 on 4 GHz I and DO to one on 4 GHz Q. All four demux12_2g
run on 2 GHz I, whose edges fall between the DE and DO first stages' transitions (62.5 ps
apart). With b the DE bit taken by the last 4 GHz I rising edge before a 2 GHz I rising
edge, the word after that edge is S0..S7 = UI 2(b-3), 2(b-3)+1, ..., 2b, 2b+1:

| first stage | output | second stage q1 | second stage q0 |
|---|---|---|---|
| E | q1 | S0 | S4 |
| E | q0 | S2 | S6 |
| O | q1 | S1 | S5 |
| O | q0 | S3 | S7 |

demux12 (4 GHz) has five latches at 0.3 mA (1.5 mA) with 1 kohm loads. demux12_2g (2 GHz)
has sampling latches A1, B1 and A2 at 0.2 mA and output latches A3 and B2 at 0.1 mA (0.8 mA).

## Lane bench

benches/lane.py is one script for two signoff benches. As bench `model` (`python3
benches/lane.py --part model`) it characterises the blocks at the corner and runs the model,
prints the model's figures and stops. As bench `lane` (`python3 benches/lane.py --channel
long`) it goes on to the transistor lane. Under signoff it reads `$SIGNOFF_HEADER`,
`$SIGNOFF_NETLIST` and works in `$SIGNOFF_DIR`. Outside signoff you give `--corner`, and it
writes the same header and netlist into build/lane/CORNER_CHANNEL. Nothing is shared between
benches or runs, and nothing is cached.

| step | what runs | where the result goes |
|---|---|---|
| characterise | model/characterise.py on the smallest circuit for each figure | blocks.npz, blocks.json |
| model analysis | model/analysis.py: pulses per code, peak distortion, budget, bathtub | model_params.json, model_pulses.npz |
| train | benches/train.py: the RTL in Icarus on the model, long channel, the trim code found at characterisation | codes.json |
| listing guard | the PRBS deck's `listing e` | stops on any `{` in the expanded netlist |
| expected VDD current | each 1.2 V cell of lane/ alone at its trained codes, with its own bias cell and operating point, summed | i_vdd_expected_ma, vdd/cells.txt |
| PRBS run | the whole lane, about 200 UI from power-up, the only whole-lane deck of a corner | prbs.dat, prbs.log |
| comparison | bits, eyes, pulse fit, currents | figures.txt, lane_result.npz |

Each step prints its start and its end with the elapsed seconds on stderr, and a long
ngspice run prints a line every two minutes, so that you can follow a 20-minute run.

The PRBS deck is built as follows.

- The trained codes drive the lane through 1 kohm from 0 or VDD, with force 0 and cal 0.
- The converters of the deserialiser load S0..S7, SE and CK2, on their own supplies.
- The bench clock is placed so that a CK8 pin edge falls at the model's eye centre less the
  characterised CK8-to-decision delay (R2).
- The coupling capacitors start charged to the front end's input common mode from
  characterisation (F7).
- Every supply ramps from zero over 300 ps. The clock starts at 10 ns and data follow 0.5 ns
  later, so that the idacs' unit-sink gate lines and the bias line have settled (the error
  DAC is within 1 % of its current after 8.4 ns at slow). The power-up before the clock is
  simulated but not written to prbs.dat.
- H1 steps across the binary-to-unary carry nearest the trained code halfway through the
  run (R8). The run ends on the code of that pair nearer the trained one.
- `.option warn=1` makes ngspice print the npn13G2 safe-operating-area warnings.

The bench prints these figures.

| figure | meaning |
|---|---|
| bit_errors, bits_compared, latency_bits | S0..S7 against the bits sent. Word bit 8j+k comes from Sk, all eight taken at one instant a 2 GHz period. Words count from the first the data can reach, 24 UI after the model's pulse peak. Every received bit is compared and only the fixed latency is searched |
| se_pairing_errors, se_pairing_compared, se_threshold_mv, se_threshold_expected_mv | SE word j against the slicer input on the UI of bit 8j+6, at the threshold that best splits them, and that threshold beside the trained code times the characterised LSB |
| pulse_peak_ps, pulse_peak_error_ps | the peak of the pulse fitted to the run, after launch, and its distance from the model's peak |
| eye_height_mv, eye_width_ui | DFE-conditioned eye at the slicer input over the second half of the run, on the bit grid of the fitted pulse |
| eye_height_no_dfe_mv, dfe_decides | the same eye with no DFE term, and 1 when it is below 2 abs(h1) (F2) |
| model_pattern_eye_mv, eye_height_error_pct | the model's pattern eye from its own pulse at the trained codes (F5), and its difference from the transistor eye |
| sample_offset_ui, slicer_pin_to_decision_ps | the slicers' clock crossings in the PRBS run plus the slicer's own delay from its clock pins to its decision, against the transistor eye's centre (R2, F6). That delay is the characterised CK8-to-decision delay less the characterised CK8-to-slicer-clock delay |
| soa_violations, soa_powerup_warnings | SOA warnings from the clock's start on, and before it |
| i_vcc_GROUP_ma, i_vcc_ref_ma, i_vdd_ma, i_vdd_expected_ma, energy_pj_per_bit | mean supply currents over whole 2 GHz periods after 24 UI, the cells' expected VDD sum (F1) and the energy |
| vb_drift_mv | the bias line's change from 24 UI after the data's start to the end of the run |
| code_trim, code_ctle, code_h1, code_dlev, code_eth, code_offset_N, h1_before_code, h1_after_code | the codes used |
| input_cm_v, ck_delay_ps, ck8_to_decision_ps | the coupling charge and the clock placement |

The bench stops with an error, and exits non-zero, in each of these cases.

- A simulation fails, or a figure it needs is missing.
- The expanded netlist carries a `{` (F1).
- The lane draws less than half the expected VDD current.
- The pulse fitted to the PRBS run peaks outside its window, or the window explains under
  80 % of the waveform (F13). The window comes from the model's pulse, never from an assumed
  channel delay.
- Bits pass while the transistor eye or the model's pattern eye is closed (F13).

The transistor pulse is a least-squares fit of the slicer-input waveform on the bits sent,
within a window around the model's pulse. It gives the bit grid of the transistor eye and
the plots (`python3 benches/plot_lane.py --run NAME`), never the model's eye.

### Bench helpers

benches/sources.py gives the bench parts as ngspice text. The transmitter sends 800 mVppd
into 100 ohm with 20 ps edges from 50 ohm a leg, 200 fF a pad and 100 nF coupling. The
clock is 8 GHz, 600 mVppd, 15 ps edges and 100 pF coupling, and `clock_first_rise` gives
its first rising zero crossing. The reference is 100 uA with 1 Mohm. `prbs7` gives the
x^7 + x^6 + 1 sequence. `python3 benches/sources.py --test` checks them in ngspice.

benches/spicelib.py writes a corner's kit sections from the locked limits file and runs
ngspice with one thread in its own folder. A failed run raises.

`python3 benches/run_block.py benches/DECK.sp CORNER [FOLDER]` runs a plain block deck at a
corner outside signoff and prints its `name = value` lines.

### Known-answer tests

tests/unit/ checks the bench's measurement code on inputs whose answer is known: the bit
comparison on correct, stuck, inverted and reordered streams and a short one, the
conditioned eye of a synthetic waveform, the pulse fit on a synthetic linear channel and
the same channel 1.5 ns later, the sample position under a shifted decision delay, and the
guards. `make test` runs them before the review tests. The review tests read only the last
`make signoff` run under build/signoff/lane and fail when it is missing. A listed miss is
printed as a miss and is never counted as a pass.

## DFE cells

### slicer

`slicer inp inn ckp ckn outp outn ofsp ofsn vb vcc vss` is one slicer of the half-rate
loop-unrolled DFE (E+, E-, O+, O- and the error slicer). An npn13G2 preamp with split tails
and degeneration loads the threshold nodes ofsp / ofsn, and a CML master-slave flip-flop
follows it. The decision is taken at the rising edge of ckp - ckn, and the output holds for
the whole clock period (2 UI).

| port | level | note |
|---|---|---|
| inp, inn | CM VCC - 0.25 V, up to 600 mVppd | from the slicer buffer, about 150 ohm a leg |
| ckp, ckn | L level | CK8 (E and error slicers) or CKB (O slicers) |
| outp, outn | H level | into one mux_latch data pair and 60 um of wire |
| ofsp, ofsn | about VCC - 0.3 V | the preamp's collectors; idac outputs sink current here |

A current drawn from ofsp moves the threshold up (positive inp - inn), a current drawn from
ofsn moves it down. The preamp's transconductance is about 1 / 700 ohm (1.3 kohm of rppd
between the split tails), so 1 uA moves the threshold by about 0.7 mV. Each tail carries
0.5 mA, which keeps the preamp linear up to the error slicer's full-scale threshold of
about 350 mV (F3): at that threshold its slope is still 95 % or more of its slope at zero.
The master's track and hold pairs are Nx=2, so a decision held for a long run of equal bits
heats its device half as much as an Nx=1 device would (F9). Two npn13G2 dummies (Nx=4, base
and emitter on a preamp output, collector on the opposite master output) cancel the track
pair's Cbc, which otherwise carries the master's swing out of a held decision back into the
preamp outputs as a memory of that decision: the latch's hysteresis on slow ramps is 6.9 / 8.2
/ 2.5 / 8.8 mV at typical / slow / slow_cold / fast, against 15.2 / 19.6 / 17.7 / 11.4 mV
without them (schematic, a slow-ramp deck on the F9 test's bench, no mismatch; the F9 test
repeats the slow corner in CI). It draws 1.0 mA in the preamp,
1.0 mA in the master and 0.9 mA in the slave, 2.9 mA from VCC at typical.

### idac

`idac ofsp ofsn s u0..u14 b0..b2 vb vcc vdd vss ilsb=` is the signed threshold DAC. It comes
in three widths, one for each use, on a shared core (`idac_core`: reference, dump, cascode
and sign steering) and a shared unit (`idac_unit`: one steered sink of mu LSBs).

| use | cell | code | ilsb | unary units | diode units (md) | threshold LSB at the slicer input |
|---|---|---|---|---|---|---|
| offset trim (x5) | idac_ofs | sign + 5 | 2.1 uA | 3 | 16 | about 1.7 to 1.9 mV |
| h1 (x4) | idac_h1 | sign + 6 | 3.7 uA | 7 | 32 | about 2.7 to 2.9 mV |
| error threshold (x1) | idac | sign + 7 | 3.7 uA (the h1 LSB, R7) | 15 | 64 | about 2.7 to 2.9 mV |

The code is 8 x (u0 + ... + uN) + 4 b2 + 2 b1 + b0 LSB. The logic drives the upper units
as a thermometer, so a one-code step switches at most one 8-LSB unit against the three
binary bits (R8). With s = 1 the current is drawn from ofsp (threshold up), with s = 0 from
ofsn. Every unit's current always flows, steered either into the output or into a dump
node held at the same voltage, so no sink drain collapses and recharges at a code step.

A local reference (one bias unit, 100 uA) feeds a pmos mirror on VDD that copies md x ilsb
into an nmos diode of md unit devices. An npn cascode with its base on VDD holds the
switches under 0.5 V, and the sign pair steers the sum to ofsp or ofsn. The sign levels
(VCC - 0.65 V on, VCC - 1.0 V off) keep every npn13G2 under 1.6 V of Vce at fast while the
sign holds, and its base-collector junction at 0.35 V or less at slow_cold; a step that
changes the sign takes the off steering device to about 1.7 V for tens of picoseconds (see
the design notes). Static current is about 100 uA plus md x ilsb
plus the full scale (31, 63 or 127 x ilsb) from VDD, and 25 uA from VCC. The code current
itself comes from VCC through the slicer's load.

The diode is the only source of charge for the gate line that every unit shares, so md
grows with the number of units it drives. After a 300 ps supply ramp, with a slicer's
preamp on ofsp and ofsn, each DAC's current comes within 1 % of its final value in these
times (schematic, a settling deck run once at each corner at commit 5f5643a with this diode;
the deck is not in the repository).

| use | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| offset trim, code 5 (within 0.5 LSB) | 3.8 ns | 5.6 ns | 4.9 ns | 4.5 ns |
| h1, code 40 | 5.6 ns | 7.1 ns | 6.2 ns | 6.6 ns |
| error threshold, code 55 | 5.6 ns | 8.4 ns | 7.1 ns | 7.2 ns |

The first 1.5 to 2 ns go to the bias line and the reference mirror, which start only as vb
rises (vb overshoots to about 1.05 V at 1 ns and rings for several ns). The rest is the gate
line, charged by md x ilsb and then settling with the diode's gm.

### mux_latch

`mux_latch ap an bp bn sp sn fa fb ckp ckn outp outn vb vcc vdd vss` is the speculation
2:1 CML mux followed by a CML latch on its own phase (R1). The output follows a when
sp > sn and b otherwise, passes while ckp > ckn and holds while ckp < ckn. In the lane,
mux_latch E takes a = E+ (threshold +h1) and b = E- (-h1) with select DO on CK8, and
mux_latch O takes O+ and O- with select DE on CKB. A previous bit of 1 selects the +h1
slicer.

| port | level | note |
|---|---|---|
| ap an bp bn | H level | from two slicers (333 ohm source) |
| sp sn | H level | the other mux_latch's output, shifted down inside by a follower |
| fa, fb | 0 or VDD | fa forces a, fb forces b, both low in normal use (R4) |
| outp, outn | H level | into the other mux_latch's select, one demux12 and 200 um of wire |

It draws 0.7 mA in the mux, 1.1 mA in the latch and 2 x 0.1 mA in the select followers,
2.0 mA from VCC at typical. The select followers sink into 15 kohm resistors rather than npn
current sinks, which sat at 1.6 V of Vce with fast devices at 0 C. A force input adds about 0.8 mA while it is high.

### retime_ff

`retime_ff dp dn ckp ckn qp qn vb vcc vss` is a CML master-slave flip-flop that captures on
the rising edge of ckp - ckn. Two of them retime the error slicer's output, first on the
4 GHz I phase and then on the 2 GHz I phase, so SE keeps one error decision in four. It
draws 0.8 mA from VCC and drives one converter input and 100 um of wire.

## Front end and equaliser cells

Figures in this section are schematic (transistor) figures from plain ngspice runs of the
benches named, at the corners named.

### esd_pad

One receiver pad. `pad` is the bond pad where the channel lands, and `core` is what the front
end sees. The kit's 2 kV diodes go from the pad to VCC and to VSS. They stay reverse biased
because the pad sits at the front end's own common mode, 0.3 to 0.6 V below VCC, with at most
0.2 V of swing. The kit's bondpad model is empty, so the pad plate is a labelled 128 fF
capacitor. With the diodes (about 57 fF at the operating point) and 15 fF of wire to the front
end, a leg carries the lane's 200 fF budget (benches/fe_ac.sp prints pad_c_ff). A 1.9 ohm
rsil strap joins pad and core, so no ideal element sits between them.

### fe_darlington

The receiver front end is two Darlington shunt-feedback amplifiers, one a leg
(pseudo-differential). Each has a follower Q1, an output device Q2 degenerated by RE, a
cascode Q3 and a feedback resistor RF from its output back to its own input, which makes the
50 ohm termination. Leg P runs from inp to outn and leg N from inn to outp, so outp - outn
follows inp - inn.

| quantity | small-signal form | value (typical) |
|---|---|---|
| gain, pad to output | Av = (1 - Gm RF) RL' / (RF + RL') | -0.8 dB trimmed |
| input resistance | Rin = RF / (1 - Av), about (1 + RF/RL') / Gm | 50 ohm a leg trimmed |
| current | Ic2 = (VCC - Vbe1 - Vbe2) / (RL + RE) a leg, plus the followers | 16.1 mA |

Gm = 1 / (RE_eff + 1/gm2) and RL' = RL in parallel with the load. Because Rin is trimmed to
50 ohm, the gain is 1 - RF/Rin and follows RF's process corner: -3.0 dB from the pads at fast
(trim code 2) and +0.5 dB at slow_cold (code 10), benches/fe_ac.sp. The spread of the main
cursor at the slicer between corners comes mostly from here.

Termination trim. t0..t3 (hv levels from level_shift, t3 the MSB) switch four binary resistor
legs that bridge the two output devices' emitters, each through an hv nmos in its middle.
Differentially a leg sits across 2 RE, so a higher code lowers RE_eff, raises Gm and lowers
Rin (code 0 gives the highest Rin, 1.1 to 2.2 ohm a step near 50 ohm). No DC flows in the
bridge, so the code moves neither the operating point nor the common mode. The switches are
in the emitter feedback, not in RF, because RF sits at the input common mode (1.95 V): an hv
nmos with its gate at VCC has about 0.4 V of Vgs there, and an hv pmos strong enough would put
over 100 fF on the input. The bridge switches sit at 0.15 to 0.25 V and have over 1.2 V of
overdrive at slow_cold.

Headroom (R6). Uncascoded, Q2 would carry Vbe1 + Vbe2, about 1.8 V, plus the swing. Q3's
base vcas is a replica of the input level (two diode-connected npn13G2 over RR, fed by RT from
VCC), 0.035 V above the input at slow_cold and 0.1 V at fast, so Vce2 is about 1.0 V and Vce3
about 0.75 V at typical (tests/review/r6_fe_vce.py). Q2 has no tail: its emitter sits at 0.15
to 0.25 V, below what a tail needs, so its current follows VCC - 2 Vbe (5 mA a leg at
slow_cold, 8.5 mA at fast).

| port | level |
|---|---|
| inp, inn | from esd_pad core, AC coupled at the far end; CM is the FE's own, about 1.95 V |
| outp, outn | to CTLE1; CM 1.87 V slow to 2.03 V fast |
| t0..t3 | hv code, 0 or VCC; 1 switches its bridge leg on |

### level_shift

Turns a 1.2 V CMOS level (a, 0 / VDD) into a 0 / VCC level (y) for sg13_hv gates: the FE
trim, the CTLE codes and cal. a = 1 gives y = VCC. It is a cross-coupled hv pmos latch pulled
by hv nmos whose gates see only VDD (about 0.35 V over threshold at slow_cold), so the
pull-downs are eight times stronger than the pull-ups. An output inverter on VCC drives up to
about 100 fF of switch gates and wire. Once settled no DC current flows.

### ctle_stage

One continuous-time linear equaliser stage; CTLE1 and CTLE2 are this cell with the same code.
It is an npn13G2 pair with split tails (2 mA each from the bias line), a fixed degeneration RS
between the emitters and four weighted CS legs from each emitter to its own bottom plate, which
a grounded hv nmos shorts to vss when its code bit is high.

| quantity | form |
|---|---|
| DC gain | RL / (re + RS/2), -2 dB a stage, the same at every code |
| zero | 1 / (2 pi (RS/2) CS), CS a side = 26 fF x (c0 + 2 c1 + 4 c2 + 7.5 c3) |
| pole | zero x (1 + RS/(2 re)), then the output pole RL x C_load |

The code map (findings F3 and F4). The MSB weight 7.5 is just over 1 + 2 + 4, so code 8
follows code 7 with no hole and the long channel's codes 8 to 15 continue where the short
channel's end. benches/ctle.sp gives for both stages, from CTLE1's input to CTLE2's output:

| corner | DC gain | code 0 | code 7 | code 8 | code 15 | largest step |
|---|---|---|---|---|---|---|
| typical | -4.0 dB | 1.8 dB | 9.7 dB | 10.1 dB | 14.7 dB | 1.4 dB |
| slow | -4.4 dB | 2.2 dB | 9.2 dB | 9.6 dB | 13.5 dB | 1.3 dB |
| slow_cold | -3.9 dB | 2.2 dB | 10.8 dB | 11.2 dB | 15.8 dB | 1.6 dB |

RS (264 ohm) sets the DC gain at -2 dB a stage. The slicer buffer's degeneration sets the rest
of the gain plan (see slicer_buffer). The boost's spread
between corners is the RS x CS product's (about plus and minus 20 %), which the trained code
takes up: the long channel is equalised near code 9 at slow_cold and near code 13 at fast.

RS is not switched (R9): a switch in RS would sit at the emitter potential (1.2 V at
slow_cold), where an hv nmos with its gate at VCC has 0.27 V of overdrive. The code moves only
CS, whose switches have their source at vss and 1.65 V of overdrive. Each leg has its own
bottom plate a side: a shared plate would join e1 and e2 through the off leg.

cal (CTLE1 only; tie to vss on CTLE2) steers the tails from the input pair to a second pair
(Qc1, Qc2) whose bases are joined at k and lifted to VCC by an hv inverter. The input pair is
then off, the stage's differential input is zero whatever the front end drives, and the loads,
RS, CS, tails and everything after keep the bias they have in use, so offset calibration trims
all of it except the input pair's own Vbe mismatch. Out of cal k sits at kl = VCC/4, so the
off steering pair has about 1 V of reverse Vbe. A 77 ohm resistor in each steering emitter
carries the tail current in cal only: its 0.15 V keeps the tails at 1.55 V Vce at fast with
k at VCC (finding F8), and out of cal it carries nothing (benches/ctle_cal.sp).

| port | level |
|---|---|
| inp, inn | CM 1.85 to 2.125 V (front-end output or CTLE1's output) |
| outp, outn | CM VCC - 0.25 V, linear to at least 500 mVppd; follows the input's sign |
| c0..c3 | hv code, 0 or VCC, from level_shift; c3 is the MSB |
| cal | hv, 0 or VCC; 1 calibrates |

### slicer_buffer

Drives the five slicer inputs (E+, E-, O+, O-, error) from CTLE2. A split-tail npn13G2 pair,
2 mA a side, with a fixed RS in parallel with CS between the emitters. The loads (124 ohm
rppd) see five slicer preamp bases and five 150 um branches of wire, a pole near 6 GHz on its
own, and the emitter zero 1/(2 pi (RS/2) CS) puts it back. There are no emitter followers,
because the output CM must be VCC - 0.25 V, above where a follower could sit. The emitters
follow the input, so a 77 ohm resistor between each emitter and its tail keeps the tails at
1.5 V Vce at fast with 900 mVppd in (finding F3).

Gain plan (finding F3). RS is a 245 ohm rhigh resistor, so the buffer's gain RL / (re + RS/2)
is a ratio of two resistor types. rhigh spreads by about 25 % over the resistor corners and
falls by 2300 ppm/K, while the rppd loads spread by 10 %. The buffer therefore gives least
where the front end gives most (slow_cold, where the front end's gain 1 - RF/Rin is highest)
and most at fast, which narrows the main cursor's spread between corners by about 1.8 dB. The
zero moves with RS, so CS (77 fF a side) puts it near 17 GHz at typical and near 12 GHz at
slow_cold, where an earlier zero would over-equalise the long channel at code 8.

| corner | DC gain | gain at 8 GHz over DC | -3 dB | out, 900 mVppd in |
|---|---|---|---|---|
| typical | -1.6 dB | -0.5 dB | 23.6 GHz | 737 mVppd |
| slow | -1.3 dB | -0.7 dB | 19.5 GHz | 755 mVppd |
| slow_cold | -2.8 dB | +0.5 dB | 30.4 GHz | 648 mVppd |
| fast | -0.7 dB | -0.9 dB | 20.0 GHz | 786 mVppd |

These are schematic figures from benches/sbuf.sp (`python3 benches/run_block.py
benches/sbuf.sp CORNER`) at each corner.

The long channel's main cursor h0 at the slicer over codes 8 to 15 is then 128 to 183 mV at
slow and 137 to 205 mV at slow_cold, and h0 + abs(h1) stays at or under 245 mV, 72 % of the
error DAC's full scale (tests/review/f3_f4_gain_plan.py, schematic AC cascade, small signal).

Bench. benches/sbuf.sp drives the buffer from a stand-in of CTLE2's output (a bench source
behind 124 ohm a leg, CTLE2's load resistance, at VCC - 0.25 V) and 50 um of wire, and loads
it with the five real slicer cells (clock held at L level) behind 150 um of wire each (22.5 fF
a branch, lumped). It prints cm_out_v, i_sbuf_ma, dc_gain_db, g8_db and g12_db (gain at 8 and
12 GHz over DC), peak_db (largest gain over DC) and bw3_ghz (-3 dB from DC). From a 1 GHz sine
of 900 mVppd in, more than the short channel gives it at fast at any code (581 mVppd at code
7), it prints out_pp_mv and compression_db against a 90 mVppd run, vce_max_v and vbc_max_v
(input pair), and vce_tail_max_v and vbc_tail_max_v (tails). Run it by hand with
`python3 benches/run_block.py benches/sbuf.sp CORNER`.

## Block benches

Each block bench is a plain ngspice deck in benches/, run by `signoff sim` or by
`python3 benches/run_block.py DECK CORNER`. What each deck drives, loads and prints:

### clk_path

clk_path: CK8 pin -> clk_rx -> clk_buf (A, five slicers) and clk_buf_m (B, mux-latches, div2) Bench clock: 8 GHz, 600 mVppd into the matched 100 ohm (1.2 Vppd open circuit), 15 ps 20-80 % edges (linear 25 ps ramps), 50 ohm per leg, 100 nF AC coupling, 100 fF pin load. Loads: each slicer = two latch clock pairs (Nx 2, 1.25 mA each, 2.5 mA in all) whose collectors see the emitters of a data pair (cascode npn, bases at H-level CM), as in the slicer's latches; each mux-latch = one such pair at 1.5 mA; div2 is the real cell with its real loads (the two demux12 and div2_2g). Wires 150 um per branch (22.5 fF per side each). Prints: swing, CM, 20-80 % edge, CK8 pin -> output delay, currents (schematic figures).

### ctle

ctle: CTLE1 and CTLE2 in cascade, every code, boost at 8 GHz over DC, switch overdrive Signoff bench `ctle` (rows ctle_boost_least, ctle_boost_most at slow and slow_cold). Run by hand: python3 benches/run_block.py benches/ctle.sp CORNER Chain: bench source (ac 1 differential behind 50 ohm a leg, 100 nF coupling) -> the real fe_darlington (trim code 5) -> CTLE1 -> CTLE2 -> slicer_buffer -> five slicers, with the lane's estimated wires between blocks. Codes come from four level_shift cells (0 / VDD in, 0 / VCC out) that feed both stages; cal from a fifth on CTLE1, CTLE2's cal tied to vss. Gains are taken from the FE's output (CTLE1's input) to CTLE2's output, so the source and the FE do not enter the boost. Prints: dc_gain_db_cN and boost_db_cN (N = 0..15), boost_min_db, boost_max_db, boost_step_max_db (largest boost step between adjacent codes: a hole in the map), switch_overdrive_min_v (least Vgs - Vth of any switch that is on: the 16 CS switches at code 15, the cal level switches in and out of cal, read from the devices' operating point, body effect included), cs_switch_overdrive_min_v, cal_off_switch_overdrive_v, cal_switch_overdrive_v, cal_rejection_db and cal_rejection_4g_db (how far cal = 1 lowers the gain to CTLE2's outputs, at 100 MHz and 4 GHz), the common modes and the supply currents. Every figure is printed at the end, after the last analysis.

### ctle_cal

ctle_cal: CTLE1's cal steering with the real front end driving (findings R12, F8) Run by hand: python3 benches/run_block.py benches/ctle_cal.sp CORNER (fast for Vce, slow_cold for saturation) Source: ac 1 differential behind 50 ohm a leg and 100 nF of AC coupling (bench parts) into fe_darlington (trim code 5), whose outputs drive CTLE1 (code 0) loaded by CTLE2 and the lane's estimated wires. cal comes from a level_shift cell (0 / VDD in). Prints: cm_cal_off_v, cm_cal_on_v (CTLE1's input CM), out_cm_cal_off_v, out_cm_cal_on_v (CTLE1's output CM), fe_diff_off_db (the FE's differential at CTLE1's input, 100 MHz), cal_rejection_db (how far cal = 1 lowers CTLE1's differential output at 100 MHz), cal_rejection_4g_db (the same at 4 GHz), cal_switch_overdrive_v, and for each state (cal0, cal1) over the twelve npn13G2 of both stages at the operating point: vce_max_calN_v, vbc_max_calN_v (forward base-collector voltage, saturation) and soa_devices_calN (devices over 1.6 V |Vce|). The lines `soa_phase cal0` and `soa_phase cal1` mark where each state's `.option warn=1` warnings start in the log (tests/review/r9_ctle_overdrive.py counts them).

### ctle_lin

ctle_lin: CTLE1 + CTLE2 + slicer_buffer with swing: compression and HBT voltages Run by hand: python3 benches/run_block.py benches/ctle_lin.sp CORNER (fast for Vce, slow_cold for saturation). The chain and loads of benches/ctle.sp, driven by the FE. Each case drives the real front end with a sine at a small and at a full amplitude and compares the gains: lo: code 0 (least boost), 500 MHz, about 650 mVppd at CTLE1's input at full amplitude hi: code 15 (most boost), 4 GHz, about 140 mVppd at CTLE1's input (the boosted band) Prints, per case, in_pp_mv (CTLE1 input, the FE's output), out_pp_mv (CTLE2 output), sbuf_pp_mv (slicer_buffer output), all differential, and compression_db (gain from CTLE1's input to CTLE2's output, small amplitude over full amplitude: the two CTLE stages alone), and over every run vce_max_v (largest Vce of the six signal HBTs and the six tails of the three cells), vbc_max_v (largest base-collector forward voltage: saturation), vbe_max_v, vbe_reverse_max_v (largest reverse Vbe of the off cal steering pairs), trim_code.

### demux

demux: the CML 1:4 from DE/DO (bench CML drivers at the lane's times, typical) generated by tests/review/r3_demux_timing.py --write-deck at typical, delay 30 ps bench CK8: linear 25 ps ramps (15 ps 20-80 %), centred at t = 0, 50 ohm, 100 nF

### deser_cmos

deser_cmos: the deserialiser's clock chain (three cmos_div2) starts by itself and divides A 2 GHz L-level clock (bench: H-level square behind 375 ohm, 25 ps edges, through a bench npn13G2 follower) enters the real cml2cmos_l; its output clocks two copies of the chain 2 GHz -> 1 GHz -> 500 MHz -> 250 MHz. Copy a starts from the solver's operating point; copy b from every latch node of every divider forced to vdd/2 (.ic), the worst start. Each divider output carries its lane load: one real cmos_demux12 plus the other N-1 cells' clock inputs as one inverter N-1 times as wide (N = 9, 18, 36), and the wire. Prints each output's period over its last cycles (must be 1, 2, 4 ns) for both copies. Schematic (transistor) figures; run at every corner.

### deser_conv

deser_conv: cml2cmos (H level, 2 Gb/s 1010 = 1 GHz) and cml2cmos_l (L level, 2 GHz clock), duty and delay Bench sources: an ideal square behind the CML driver's own impedance (375 ohm: 0.8 mA into 0.3 V per side) and an RC edge filter, at H level (high = vcc, low = vcc - 0.3 V) shifted by dcm. The L-level clock is the H-level clock through a bench npn13G2 follower (1 mA), so that its level tracks the corner as the div2 outputs do. dcm moves both inputs' common mode (run with dcm = -0.1 and +0.1 for the input range). Loads: each converter drives the real next cell (cmos_demux12 d; cmos_div2 ck) and 40 um of wire (6 fF). Schematic (transistor) figures.

### dfe_loop

dfe_loop: half-rate loop-unrolled one-tap DFE, 16 Gb/s (schematic, one corner per run) Five slicers (E+, E-, O+, O- and the error slicer as the fifth input load), each with its real offset trim idac (ilsb 2.1u, code 0); the four speculative slicers with their real h1 idacs (ilsb 3.7u, code 40 = u0..u4, sign + on E+/O+, - on E-/O-); both mux_latches with crossed selects; the bench CK8 (15 ps edges, 50 ohm, npn followers to L level). DE/DO load: 200 um of wire plus a demux12 input equivalent (npn pair Nx=2, 1.5 mA). Input: a one-tap channel x_k = 60 mV d_k + 100 mV d_(k-1) (differential, +-1 symbols), CM VCC-0.25 V, 150 ohm a leg, 15 ps edges: 8 preamble bits, 24 alternating bits (every sample inside the +-h1 band), 48 PRBS7 bits (every transition inside the band). Each UI is centred 21.3 ps before its clock crossing, the slicer's sampling instant at slow. Prints: errors (DE/DO read 100 ps after their clock edges against the bits sent) and compared (72).

### div2

div2: start-up from power-up (no reset) and I/Q phase of both dividers VCC of every block (bias, clock path, dividers, loads) ramps from 0 to its corner value in 1 ns while the bench clock runs (8 GHz, 600 mVppd into 100 ohm, 15 ps 20-80 % edges, 50 ohm per leg). The bench's 100 nF coupling would take 10 us to charge in such a ramp, so here the source's CM follows clk_rx's own input CM (0.72 VCC): DC coupled, no termination current, as after the coupling has settled. The clock reaches the first div2 through clk_rx and clk_buf_m (whose other loads, the two mux-latches' clock pairs, are stated equivalents); div2 drives the two 4 GHz demux12 and div2_2g, div2_2g the four 2 GHz demux12_2g and the CK2 converter (cml2cmos_l), all real cells; the retime flip-flop's clock pair is an equivalent. The bias line itself takes 2 to 5 ns to come up after such a ramp (its 2 pF and the reference's 100 uA); the dividers are judged from 6 ns on. SOA warnings printed while the tails are still off (during the ramp, no collector current) are expected here; the steady-state SOA check is clk_path.sp and tests/review/r3_demux_timing.py. Printed (schematic figures): period of each output after the ramp (250 ps and 500 ps when dividing), Q's lag behind I in degrees of its own period, the first rising edge of each I output after VCC reaches 90 %, swing and CM of the outputs.

### fe_ac

fe_ac: front end, AC gain and -3 dB bandwidth from the pad to the FE output, CTLE load Run by hand: python3 benches/run_block.py benches/fe_ac.sp CORNER Chain: bench source (ideal AC source behind 50 ohm a leg, 100 nF coupling: a bench part) -> esd_pad (x2) -> fe_darlington at the corner's trim code (four level_shift cells from 0 / VDD sources, as in the lane; the code nearest 50 ohm a leg at 25 C at the corner's process and supply, found first as benches/term.sp does: finding F7) -> CTLE1 (the real ctle_stage, code 8, cal low) -> CTLE2 (code 8) as CTLE1's load, with the lane's estimated FE-to-CTLE wire (100 um, 15 fF a leg). A second, unloaded pad pair and a second front end are driven straight by ideal AC sources (no source resistance) to read the admittance they present: pad_c_ff (pad, ESD and wire per leg, at the FE's input common mode) and fe_cin_ff (the FE's own input per leg: Im(Y) / omega at 1 GHz, where the loop is still fast). Prints: fe_gain_db (at 100 MHz, pad to FE output differential), fe_bw_ghz (-3 dB from it), fe_peak_db (largest gain over fe_gain_db), fe_rin_ohm (per leg at 100 MHz), fe_icc_ma (the FE's VCC current), fe_in_cm_v, fe_out_cm_v, vcas_v, pad_c_ff, fe_cin_ff, fe_q1_cap_ff (Q1p's own junction capacitances at the input, cbe + cbc + cbep + cbcp from its operating point, with no credit for the follower's bootstrapping: the device part of the input capacitance), then with the trim code forced to 15 and to 0: trim_sw_overdrive_min_v (least Vgs - Vth of the four bridge switches when on, body effect included) and trim_sw_off_vgs_max_v (largest Vgs of a switch that is off).

### fe_level_shift

fe_level_shift: level_shift switching and static current, with the FE's largest trim gate as load Run by hand: python3 benches/run_block.py benches/fe_level_shift.sp CORNER a: a 0 / VDD step (100 ps edges) behind 1 kohm (bench source). y drives the gate of an hv nmos like the FE's MSB trim switch (64 um, 8 fingers, source and drain at 0.2 V) plus 30 fF of wire. Prints: ls_y_high_v, ls_y_low_v, ls_rise_ns, ls_fall_ns (a at VDD/2 to y at VCC/2), ls_icc_static_na and ls_idd_static_na (settled, a high and a low: static means leakage only).

### fe_lin

fe_lin: front-end gain at 800 mVppd against its small-signal gain (linear range) Run by hand: python3 benches/run_block.py benches/fe_lin.sp CORNER Two equal chains side by side, each: bench source (ideal PWL behind 50 ohm a leg, 30 ps edges, 100 nF coupling: bench parts) -> esd_pad (x2) -> fe_darlington at trim code `trim` (level_shift cells from 0 / VDD sources) -> CTLE1 (code 8) -> CTLE2. The trim code is the one written at test (finding F7): at the corner's process and supply every code is tried at 25 C on chain L's pads and the one nearest 50 ohm a leg kept, as benches/term.sp does; the transient then runs at the corner's own temperature. Chain L gets 1.6 Vppd open circuit (800 mVppd at matched pads), chain S 0.2 Vppd. A 500 MHz square wave: the flat tops show the settled large-signal gain, where the feedback carries its full Vin / Rin (4 mA peak a leg) and Q2 its largest current swing. Levels are averaged over the last 230 ps of each half period of the fourth cycle. Prints: fe_pad_vppd_large, fe_out_vppd_large, fe_gain_large_db, fe_gain_small_db, fe_compression_db (large over small; 0 is linear), fe_out_min_v (lowest single-ended output), trim_code.

### idac_step

idac_step: the h1 idac's worst carry (code 31 -> 32) on a clocked slicer (schematic) One slicer at 8 GHz (bench clock at L level) with its offset trim idac (ilsb 2.1u, code 0) and its h1 idac (ilsb 3.7u) on ofsp/ofsn; input at 0 (CM VCC-0.25 V, 150 ohm a leg). The h1 code goes from 31 (s, u0..u2, b0..b2) to 32 (s, u0..u3) at 400 ps: the three binary bits fall as u3 rises, 30 ps edges behind 500 ohm (the logic's flops, retimed together). The preamp gain comes from two operating points at +-5 mV. Prints: gain, vo_before / vo_after (preamp differential output, V), thr_before_mv / thr_after_mv / step_mv (threshold at the slicer input), vo_max / vo_min over the step. Threshold sign: s=1 draws current from ofsp -> threshold up (vo falls). SOA: a fourth slicer's error-threshold idac steps from 0 to +127 at 0.3 ns and flips sign (to -127) at 1.4 ns under 700 mVppd that reverses at 1.8 ns; with warn=1 the log lists every npn13G2 over its limits. Prints soa_idac_vce_max (V) over that idac's devices.

### retime_ff

retime_ff: the error path's retime flip-flop at 2 GHz (schematic, one corner per run) retime_ff clocked by a bench 2 GHz clock (H-level square wave, 15 ps edges, 50 ohm, npn followers to L level); data from a slicer-like source (H level, 333 ohm a leg, 15 ps edges) changing every 125 ps, as the error slicer's output does; the flip-flop keeps one value in four. Load: a cml2cmos input equivalent (10 fF a leg) and 100 um of wire. Data value k is held from 62.5 + 125 (k-1) ps to 62.5 + 125 k ps; the clock rises at about 30 + 500 j ps, in the middle of values 0, 4, 8, 12, 16 (1, 1, 0, 1, 1). Prints: tcq_ps (clock crossing to output crossing), q_1..q_5 (qp - qn 250 ps after each rising edge).

### rl

rl: differential return loss at the pads against 100 ohm, 100 MHz to 8 GHz Signoff bench `rl` (row return_loss). Run by hand: python3 benches/run_block.py benches/rl.sp CORNER Chain: bench source (ideal AC source behind 50 ohm a leg, 100 nF coupling: a bench part) -> esd_pad (x2) -> fe_darlington -> CTLE1 (the real ctle_stage, code 8) with CTLE2 as its load. The trim code reaches t0..t3 through four level_shift cells from 0 / VDD sources. The trim code is the one written at test (finding F7): at the corner's process and supply, every code 0..15 is tried at 25 C and the one whose Rin per leg at 50 MHz is nearest 50 ohm is kept, as benches/term.sp does. The return loss is then measured at the corner's own temperature with that code. The source is 1 V differential open circuit behind 2 x 50 ohm, so the differential reflection coefficient against 100 ohm is S11dd = 2 Vpad,diff - 1 (Vpad,diff = Zd / (Zd + 100)). Prints: trim_code, input_cm_v (the FE's input common mode at the corner's temperature), return_loss_db (least -20 log |S11dd| over the swept points, 100 MHz to 8 GHz inclusive), rl_at_1ghz_db, rl_at_8ghz_db, all at the end.

### sbuf

sbuf: slicer_buffer into five slicers

### slicer_tcq

slicer_tcq: slicer clk-to-q and sensitivity (schematic, one corner per run) One slicer with its two real idacs (offset trim ilsb=2.1u and h1 ilsb=3.7u, both at code 0) on ofsp/ofsn, clocked by the bench clock at 8 GHz, loaded by a real mux_latch's a input plus 60 um of wire. Input: a differential pattern at CM VCC-0.25 V through 150 ohm per leg (the slicer_buffer's output resistance), 15 ps edges, changing half-way between decisions and alternating in sign, so that every decision flips the latch. Groups of four decisions at 300, 100, 20, 10, 5, 3, 2, 1, 0.5 mV differential. Prints: tcq_300_ps, tcq_100_ps: clock crossing at the slicer pins to the output crossing od_K: outp - outn one UI (62.5 ps) after decision K (full swing about +-0.3 V) sens_mv: the least amplitude whose group, and every larger group, resolves: decisions 2 to 4 of the group reach >= 50 % of the swing with the right sign within the UI recover_mv: the same, counting also each group's first decision (it follows a group of larger amplitude, so it carries the preamp's settling and the latch's memory) tail_vce_700: the largest preamp tail Vce of a second slicer (master holding) under 700 mVppd that reverses at 2 ns

### term

term: front-end input termination, trimmed at 25 C, held at 0 C and 100 C Signoff bench `term` (rows termination_cold, termination_hot). Run by hand: python3 benches/run_block.py benches/term.sp CORNER Chain: bench source (ideal AC source behind 50 ohm a leg, 100 nF coupling: a bench part) -> esd_pad (x2) -> fe_darlington -> CTLE1 (the real ctle_stage, code 8) with CTLE2 as its load. The trim code reaches t0..t3 through four level_shift cells from 0 / VDD sources, as in the lane; the search alters those sources. Rin per leg = Re(differential input impedance at the pads) / 2 at 50 MHz (the low-frequency termination; pad and ESD included). At 25 C every code 0..15 is tried once (bounded: 16 runs) and the code nearest 50 ohm kept; that code is then held at 0 C and at 100 C. Prints: rin_codeN (ohm, each code N at 25 C), trim_code, rin_trim_ohm (25 C), rin_cold_ohm, rin_hot_ohm.

## Scripts

What each script and test does, moved from its own header.

### benches/channel.py

```
Command bench `channel`: the three board channels' loss and pulse check, in ngspice.

    python3 benches/channel.py           # prints loss_*_db and pulse_error_*_pct
    python3 benches/channel.py --plot    # the same, and writes doc/img/channel_loss.png

For each channel (channel/ch_short, ch_long, ch_20db), ladder alone between 50 ohm per leg:
  AC:    legs driven +1 / -1 behind 50 ohm, loaded by 50 ohm; SDD21 = v(outp) - v(outn)
         (the incident differential wave is half the 2 V open-circuit drive), on a grid of
         DF steps to F_AC_MAX. The loss is -20 log10 |SDD21| at 8 GHz.
  tran:  a one-UI (62.5 ps) pulse from the bench transmitter's edge filter (benches/sources.py)
         behind the same 50 ohm per leg into the same loads.
  check: the inverse FFT (numpy) of SDD21 (as a scikit-rf Network, extrapolated to DC) times
         the spectrum of the transient's own source pulse, against the transient's output;
         the largest difference in per cent of the transient's peak.
Runs in $SIGNOFF_DIR when set, else build/channel/. Exits non-zero when a run fails or a
figure is missing or not finite.
```

### benches/deser.py

```
The deserialiser bench (signoff bench `deser`, finding R5), transistors at one corner.

    python3 benches/deser.py [--corner NAME] [--words N]

Under signoff it reads $SIGNOFF_HEADER (the corner's kit sections) and $SIGNOFF_NETLIST
(the cells) and works in $SIGNOFF_DIR; otherwise it builds the header for $SIGNOFF_CORNER
(or --corner, default typical) from benches/spicelib.py, includes every cell, and works in
build/deser/CORNER. It always includes lane/rx_deser.spice.

The bench starts where the lane ends (R5): S0..S7, SE and CK2 come from real CML cells.
  - a 4 GHz bench clock at H level (20 ps edges behind 1 kohm, a 4 GHz demux12's load)
    through a bench npn13G2 follower to L level, into div2_2g: its I output is CK2 and
    clocks five demux12_2g (the lane's last CML stage) at their own current;
  - four 4 Gb/s PRBS7 streams at H level (25 ps ramps behind 1 kohm and the 9 fF wire that
    the lane's first-stage outputs see): stream m carries serial bit 4s+m in its slot s,
    the odd streams (the DO half) 62.5 ps after the even ones, as in the lane. Demux m
    gives S_m on q1 (older) and S_m+4 on q0 (newer), so after every 2 GHz rising edge
    S0..S7 hold serial bits 8j..8j+7 (oldest on S0);
  - SE is q1 of a fifth demux12_2g fed with stream 2's bits, so e(j) must equal d(8j+2);
    its q0 and the div2's Q drive the loads they see in the lane (a converter, wire).
  - iref 100 uA (1 Mohm Norton) into cells/bias.spice for the CML cells' vb.
The run powers up from zero as the lane bench does: supplies, reference and stream levels
ramp over 300 ps with uic, and the clock starts at 1.5 ns, once the bias line has settled.
The streams and the bench clock are sources without breakpoints (the same linear edges), so
the solver holds its 10 ps maximum step; at 15 ps the CK2 converter's followers fail to
converge while they saturate during start-up. Only the CK2 converter's bias nodes start at
2/3 VDD (.ic); the dividers start from zero. ngspice pauses at 6 ns, the bench finds when the
converted CK2 became steady (every period within 25 ps), and the first compared word starts
at the second CK250 edge after that; the run ends two words later. Fewer than four CK250
edges after that point, or a CK250 period more than 10 % off 4 ns, stops the bench.
Supplies: vccd (bias, div2_2g, demux12_2g: the drivers), vccc (the converters' VCC part),
vdd (the converters' CMOS and the CMOS deserialiser); the bench followers have their own.
Each D and E output is loaded by 2 fF (a logic flip-flop's D pin) besides its wire.

It samples D[63:0] and E[7:0] at each CK250 rising edge (the value held just before the
edge, as the logic's registers do), from the first word boundary above on, and
compares them with the bits sent: word bit 8j+k = Sk sample j, e(j) = SE sample j; only
the fixed latency (a serial-bit offset, one number for the run) is searched. Energy is
(P(vccc) + P(vdd)) / 16 Gb/s averaged over whole CK250 periods.

Prints bit_errors, bits_compared, energy_pj_per_bit, the supply currents, the latency, the
least distance of a D transition from the sampling edge, and the converted CK2's duty
cycle. Exits non-zero if ngspice fails, a figure is missing, or fewer bits were compared
than asked. Schematic (transistor) figures.
```

### benches/offset.py

```
Slicer offset trim and residual over temperature (signoff bench `offset`)

    python3 benches/offset.py [--corner NAME] [--ramp-clocks N] [--max-step T]

Under signoff it reads $SIGNOFF_HEADER (the corner's kit sections, with the sample's mismatch)
and $SIGNOFF_NETLIST (the cells) and works in $SIGNOFF_DIR; otherwise it builds the header
for $SIGNOFF_CORNER (or --corner) from benches/spicelib.py, includes every cell, and works in
build/offset/CORNER (no mismatch there).

The circuit is the lane's path from CTLE1 to the slicers' next stages, as lane/rx_afe.spice
and lane/rx_dfe.spice connect it. CTLE1 is in calibration (cal = 1), so its input pair is off
and its differential input is zero, as the logic sets it for offset calibration. Both CTLEs
take the mid code 8. The slicer buffer drives the five slicers, each with its offset idac
(sign + 5); the mux-latches and the retime flip-flop are the slicers' loads. The h1 and
error idacs sit at code 0 in calibration, so no unit reaches a threshold node: the bench
leaves them out and keeps their output collectors' capacitance (2.5 fF a node). The clock
comes from a bench source (600 mVppd into 100 ohm, 25 ps linear edges, 50 ohm a leg, DC at
the receiver's 0.72 VCC common mode) through clk_rx and both clock buffers, so that the
slicers see the lane's clock levels and edges. Codes come from the logic's drivers: 0 or VDD
through 1 kohm, tracking the ramped VDD.

One ngspice process runs the three transients in pipe mode, so the sample's mismatch holds
through all of them, and Python sets the codes between steps. Each temperature is one
power-up from zero (uic): supplies, reference and codes ramp over 300 ps, the clock starts at
1.5 ns, and every transient runs the same program at the same time after power-up, because
the latches' self-heating still settles over the first 5 ns: 40 clocks at zero input, then a
ramp of the injected differential from -64 to +64 mV and back (8 mV a clock), each ramp
preceded by a plateau 1.5 times its amplitude beyond its start, so every latch is reset.

  1. 25 C, codes at 0: the untrimmed trip points of each slicer, up and down. A trip point is
     bracketed by the decisions and placed inside the bracket by the master latch's
     differential just after the hold edge, while it is still linear.
  2. 25 C, the DAC's step: each code of the logic's binary search (16, 8, 4, 2, 1) is applied
     for 4 clocks (the DAC settles in 3) and the preamp's output is read on the 4th; the shift
     divided by the preamp's gain from the ramp is the code's threshold. The trim code is then
     computed as the logic's search would reach it: a majority of 1 at or above the up trip
     point, of 0 at or below the down trip point, and the latch's last decision in between.
     The logic then walks one code a step to the far edge of that band and back, and sets
     the middle of the two edges; the bench follows the walk with each code's threshold
     taken from a line through the search's simulated codes.
     The logic's own sequence is proven on the model by the logic bench and benches/train.py.
  3. 0 C and 100 C, codes held: the residual offset, from the same program.

The injection is a bench source of each polarity through 10 kohm into each slicer input net
(1.2 % of the slicer buffer's load). The added differential is read at the slicer inputs
themselves, so the figure is input-referred without a gain estimate. The offset is the mean
of the up and down trip points, less the input at zero injection. The decisions' bracket is
printed as the resolution; the latch's memory makes the up and down trip points differ,
and their spread is printed as hysteresis. A trip point beyond a ramp prints the ramp's full
64 mV, so a bound never reads as a small residual. The maximum step is 3 ps (at 4 ps the
solver stops on the first clock edge at 100 C); where a transient stops on its time step,
the sample runs again from the start at 2 ps, and max_step_ps says which step was used.

Prints, per run: residual_cold_mv and residual_hot_mv (largest |residual| of the five
slicers), untrimmed_offset_mv (largest |offset| before trim, 25 C), trim_code_SLICER,
residual_cold_SLICER_mv, residual_hot_SLICER_mv, untrimmed_SLICER_mv, hysteresis_mv,
resolution_mv, searches_out_of_range (ramps with no change of decision: their end stands as a bound, so
the figure is at least that far out), soa_warnings (SOA warnings with the clock running,
all three transients) and soa_powerup_warnings. Exits non-zero when ngspice fails or a
waveform or a trim code is missing.
```

### model/lms.py

```
Sign-sign LMS on dLev and h1, bit-equal to rtl/rx_lms.sv.

One error slicer serves both adaptations. Its threshold alternates in stretches of
2^S words between

    phase A:  T = dLev + h1,  keeping samples with d_k = 1, d_(k-1) = 1:  e_A = +1 above, -1 below
    phase B:  T = dLev - h1,  keeping samples with d_k = 1, d_(k-1) = 0:  e_B = +1 above, -1 below

Over 2^D words (the counts run down and reload, so a new D or S applies from the next window):

    dLev += sign(sum e_A + sum e_B)
    h1   += sign(sum e_A - sum e_B)

each clipped to its range (dLev and T to +-127, h1 to +-63) with the saturated flag set.
Sample k of word slot j is d_k = word[8j + 6], d_(k-1) = word[8j + 5], its error bit e[j].

The samples of the DROP_WORDS words after any event that can move T are dropped: the end
of a stretch or of a decimation, a change of mode or of an override. T reaches the slicer
that many words later at the earliest.

MEASURE scores a CTLE code: in phase A, T = floor A, in phase B, T = floor B. Each floor
starts at dLev +- h1 and moves down one code after a decimation window with any kept sample
of its phase below it, up one after a window without. They settle at a low quantile of the
level of a one after a one and after a zero; with the best h1 the DFE's eye for a one is
(floor A + floor B) / 2, whatever h1 the LMS left.
```

### model/pda.py

```
Peak-distortion and pattern eyes from a pulse response, with a one-tap DFE.

Notation (one UI = T; the pulse response p(t) is the slicer-input response to one
transmitted symbol of amplitude +A, i.e. half the transmitter's peak-to-peak swing):

    y(t0 + kT) = sum_n a_(k-n) p(t0 + nT),   a in {-1, +1}

    cursor h_n(t0)   = p(t0 + nT)                         (h_0 is the main cursor)
    DFE, one tap:      y_k - h1 * a_(k-1)                  (the loop-unrolled slicers
                                                            compare y_k with +-h1)
    worst-case eye:    H(t0) = 2 * (h0 - sum_(n != 0, 1) |h_n|) - 2 * |h1 - h1_dfe|
    pattern eye:       the same conditioned samples over a given bit sequence,
                       H = min_(a_k=+1) - max_(a_k=-1)

Widths are the span of sampling phases t0 over which the eye stays open (H > 0).
Everything here is linear superposition: it is the model, not the transistors.
```

### lane/gen_lane.py

```
Writes the lane's hierarchy netlists from the leaf cells' port lists.

    python3 lane/gen_lane.py        (make lane-netlists)

lane/rx_afe.spice    pads to slicer inputs: esd_pad x2, fe_darlington, ctle_stage x2,
                     slicer_buffer, level shifters for the hv codes
lane/rx_dfe.spice    five slicers, ten idacs, two mux_latches, retime_ff
lane/rx_clk.spice    clk_rx, clk_buf x2, div2 x2
lane/rx_demux.spice  the CML 1:4: demux12 x2 at 4 GHz, x4 at 2 GHz
lane/rx_lane.spice   bias, rx_afe, rx_clk and rx_demux: pad to S0..S7 and CK2

A bench places rx_lane and rx_dfe side by side (top_instances() writes both lines).

The files are generated (each says so) because the code buses are long and mechanical;
the block choices and the wire estimates are written here, once. Wire loads: 0.15 fF/um
over the floorplan's estimated lengths (core about 400 x 300 um: pads on the left edge,
front end and CTLE along the bottom, slicers in the middle, clocks entering from the top,
demultiplexer and deserialiser on the right).
```

### lane/gen_rx_deser.py

```
Writes lane/rx_deser.spice, the deserialiser hierarchy (make build).

The nine 1:8 trees and their buses are mechanical; the choices and wire estimates are
written here once.
```

### channel/gen_channel.py

```
Generate the project's three board channels as coupled differential RLGC ladders.

    python3 channel/gen_channel.py          # writes channel/ch_short.spice, ch_long.spice, ch_20db.spice

Each channel is N equal pi sections of a coupled pair (legs p and n over the reference `ref`):

  series, per leg:  R0 (DC) + L (coupled to the other leg's L by K) + skin branches
                    (parallel Rk || Lk in series; their sum approximates R ~ sqrt(f) and the
                    matching internal inductance)
  shunt:            Cg per leg to ref, Cm leg to leg, and dielectric branches across the line
                    (series Rk - Ck leg to leg; their conductance rises about as f)

The odd mode (the differential signal, 50 ohm per leg) and the even mode (common mode) see
different L and C, so the pair is coupled, not two lines. Design is done on the modes, which is
exact for a symmetric pair: SDD21 between 100 ohm ports is the odd-mode S21 at 50 ohm.

Per section the delay is TD_SECTION (4 ps odd mode), so the lumped ladder's own cut-off,
1 / (pi * 4 ps) = 80 GHz, lies well above 3 x 8 GHz. The loss per section at 8 GHz is about
0.5 dB, so the channels differ in length (section count) as boards do.

Targets at 8 GHz (SDD21, ladder alone, 100 ohm ports): 5.25, 16.25, 20.25 dB (the middles of
the limits 5..5.5, 16..16.5, 20..20.5 dB). benches/channel.py checks them in ngspice.
```

### tests/review/f1_netlists.py

```
F1: hierarchy netlists within ngspice's 100-node instance line, no detached nodes.

On an instance line of more than 100 nodes, ngspice 45 turns a node named like a .param
(the corner header's vdd, vcc) into a new, unconnected node {name}, with no warning.
Every subcircuit of cells/ and lane/ is read for its port count, and a deck that places
rx_lane, rx_dfe and rx_deser under the corner header is expanded by ngspice (listing e)
and searched for a node name with a brace. A wide test netlist written to a temporary
folder must trip both checks (known answer).
```

### tests/review/r1_dfe_loop.py

```
R1: the speculation loop follows the data, not itself (schematic, ngspice).

Four slicers (E+, E-, O+, O-) with their real idacs (offset trim at code 0, h1 at code
H1CODE with sign + for the +h1 slicers), both mux_latches with crossed selects, a bench
8 GHz clock (15 ps edges, 50 ohm, npn emitter followers to L level), and a 16 Gb/s input
built as a one-tap channel, x_k = A*d_k + H1*d_(k-1) with A < H1, through 150 ohm per leg.
After an 8-UI preamble (samples outside the band, which sets the loop), the bits alternate
for 24 UI: every sample then lies inside the +-h1 band, the speculative pair disagrees every
UI and each decision rests on the other phase's previous one. 48 PRBS7 bits follow, whose
every transition lies inside the band: there the selected slicer's output and the selects
change each UI, which runs the loop's timing path. 72 decisions are compared. DE and DO are read 100 ps
after their clock edges and compared with the bits sent.
Corners: slow and slow_cold. Figures: dfe_wrong_decisions (pass if 0), loop timing
(slicer clk-to-q + mux + latch setup, ps, against 62.5 ps).
```

### tests/review/r3_demux_timing.py

```
R3: demux timing. Each demux stage samples far enough from its input's transitions.

    python3 tests/review/r3_demux_timing.py [--delay-ps 30] [--corners slow_cold fast]
    python3 tests/review/r3_demux_timing.py --write-deck benches/demux.sp   (typical deck)

The clock tree is the lane's, transistors throughout: bench CK8 (8 GHz, 600 mVppd into
100 ohm, 15 ps 20-80 % edges, 50 ohm per leg, 100 nF AC coupling) -> clk_rx -> clk_buf
(A: slicer clocks, loaded by 0.25 pF a side) and clk_buf_m (B: two mux-latch clock-pair
equivalents and div2) -> div2 (4 GHz I, Q) -> div2_2g (2 GHz). DE and DO come from two CML
stages of this bench (npn13G2 pairs on the bias line, 300 mV per side at H level, 200 um
of wire plus a 10 fF select input each, as the mux-latches drive them), fed by PWL sources
with 15 ps ramps through 50 ohm. DE changes `delay` after each rising edge of CK8 at the
mux-latches' clock pins (clk_buf_m output), DO `delay` after each falling edge (DO's UI
2i+1 follows DE's UI 2i): a short first run finds those edges and the drivers' own delay,
the second run places the data there. Tree: demux12 on DE clocked by 4 GHz I, demux12 on
DO by 4 GHz Q, four demux12_2g on their outputs clocked by 2 GHz I; S0..S7 load the
input stage of the cml2cmos converter (its emitter followers and shift; the CMOS
amplifier behind it is left out for run time), CK2 that of cml2cmos_l. The 2 GHz I also
carries an equivalent of the retime flip-flop's clock pair. About 3 CPU minutes a corner.

Figures (schematic, per corner): for each stage, the least distance from a sampling
instant (a crossing of the clock at its ckp/ckn pins; both edges sample) to a crossing of
its data input, as a fraction of the input's bit period (125 ps for the 4 GHz stages,
250 ps for the 2 GHz ones) -> demux_sampling_margin_min, pass if >= 0.25. The same
distance as a fraction of the stage's clock period is printed too (..._clk: at most 0.25
for an ideal 1:2, since its input bit is half its clock period). Bits: S0..S7 sampled
once per 2 GHz period against the PRBS7 that was sent, after finding the one fixed
latency: word bit 8j+k = Sk, sample j.
Exits non-zero only if ngspice fails or a figure cannot be measured.
```

### tests/review/r8_idac_step.py

```
R8: one-code steps of the threshold DACs move the threshold by at most 1.5 LSB
(schematic, ngspice), and the transient glitch at the worst carry is printed.

Static: one slicer (master holding, so its track pair draws nothing from the threshold
nodes) with its h1 DAC (sign + 6, ilsb 3.7 uA) or error-threshold DAC (sign + 7, the same
ilsb) on ofsp/ofsn (the offset trim DAC, at code 0, is left out of the static sweep). Every signed code, held
in turn in a slow transient at zero input, gives the preamp's differential output V(code);
one dc sweep of the input at code 0 gives the preamp's transfer V0(vin). The threshold is the
input that nulls the output: V0(T) = -V(code) (the load is linear and the DAC is
cascoded, so the two add). The error DAC (sign + 7) is stepped over
its whole signed range too (one run; for |code| <= 63 its state is the h1 DAC's). Figures: the largest |T(c+1) - T(c)|,
in LSB, where the LSB is h1's mean step over the middle codes (-8..+8); the mV per LSB.
Transient: the slicer clocked at 8 GHz (bench clock, L level) with the input at 0; the h1
code steps 31 -> 32 (b0 b1 b2 u0..u2 -> u0..u3, the worst carry) with 30 ps edges behind
500 ohm; the glitch is the largest excursion of the threshold outside the span between
its old and new values, against a run with the same clock and no step.
Corner: typical for the static sweep (the ratio is by device); the transient at typical.
```

### tests/review/r6_fe_vce.py

```
Finding R6: every HBT of the front end stays under vce_max with full swing and out of saturation.

Runs plain ngspice (benches/spicelib.py, cells from cells/) at two corners:
  fast       (vcc 2.625 V, 0 C, fast devices): each HBT's largest |Vce|;
  slow_cold  (vcc 2.375 V, 0 C, slow devices): each HBT's least Vce and largest Vbc.
Stimulus: a seeded PRBS7 at 16 Gb/s (its 1010 runs are the 8 GHz tone) with 30 ps linear
edges (about 18 ps 20-80 %), 1.6 Vppd open circuit behind 50 ohm a leg, so 800 mVppd at
matched pads; 100 nF coupling. Chain: esd_pad -> fe_darlington -> CTLE1 -> CTLE2 (real cells,
CTLE code 8), the FE at the corner's own trim code, found first by benches/term.sp at that
corner. The SOA warnings of `.option warn=1` for the FE's devices are counted too.
Prints `figure NAME = VALUE` lines and `result: pass` or `result: miss ...`; exits non-zero
only when a run fails or a figure is missing.
```

### tests/review/r9_ctle_overdrive.py

```
Findings R9, F4 and F8: CTLE switches, boost range, code map and the cal state (schematic).

R9: hv switches on the CTLE emitter nodes had 0.1 to 0.45 V of overdrive at slow_cold, so at
code 15 the switch capped the boost, and wide switches lifted code 0's boost. The fix puts the
CS legs on bottom plates grounded by hv nmos with Vgs = VCC and leaves RS unswitched.

This runs benches/ctle.sp (both CTLE stages in cascade into slicer_buffer and five slicers,
codes through level_shift) with plain ngspice at slow_cold and slow, and holds:
  - the least overdrive (Vgs - Vth, body effect included, from the operating point) of any
    switch that is on, at slow_cold: >= 0.5 V;
  - boost at 8 GHz over DC of both stages: least <= 3 dB and most >= 13 dB at slow and
    slow_cold (the rows ctle_boost_least, ctle_boost_most);
  - the boost rises with the code (codes 0..7 short channel, 8..15 long) with no hole: no
    step between adjacent codes over 1.6 dB (F4 found 7.7 dB; the design aims at about 1.5);
  - F8: benches/ctle_cal.sp at fast (2.625 V, 0 C) with cal = 0 and cal = 1: no npn13G2 over
    1.6 V |Vce|, counted both from the deck's own figures and as the `.option warn=1` SOA
    warnings that ngspice prints after each state's marker; at slow_cold no base-collector
    junction forward by 0.4 V or more in either state.
Exits non-zero only when ngspice fails or a figure is missing.
```

## Converter and CMOS deserialiser cells

### cml2cmos

CML (npn13G2, 2.5 V) to CMOS (sg13_lv, 1.2 V) converter of the deserialiser. Ports: inp inn (CML in), y (CMOS out, in phase with inp - inn), vcc, vdd, vss. Two variants, same ports, same 1.2 V amplifier (cml2cmos_amp): cml2cmos H-level input (high = VCC, low = VCC - 0.3 V; S0..S7 and SE), DC coupled. An emitter follower takes it one Vbe down (about 1.55 V), then a divider (0.52) to the amplifier's range, about 0.8 V, with a capacitor across its upper leg so that an edge arrives at full swing and decays to 0.52 of it (160 ps): long runs keep their level, edges stay fast. cml2cmos_l L-level input (one follower below H: 1.45 V CM typical, 1.3 V slow_cold; the 2 GHz clock CK2), AC coupled. After its own follower the clock sits at 0.47 V (slow_cold) to 0.8 V (slow, 100 C): a DC shift can't hold that spread inside the amplifier's range, so a capacitor carries the clock and a resistor biases the amplifier's inputs at 0.67 VDD (corner 160 MHz). Every HBT keeps Vce <= 1.2 V at fast: the data follower's collector is on VCC with its base at H; the clock followers' collectors sit one diode below VCC.

### cmos_demux12

static CMOS 1:2 demultiplexer (sg13_lv, 1.2 V) for the deserialiser's 1:8 trees. Ports: d (data in, CMOS), ck (clock in, CMOS), q0 q1 (data out, same sense as d), vdd, vss. q0 takes the bit captured on ck's RISING edge (master-slave: latch open while ck low, then latch open while ck high); q1 the bit captured on ck's FALLING edge (master-slave-slave: open high, open low, open high). Both outputs change together, just after ck rises, so at each rising edge q1 carries the OLDER bit (sampled half a period before) and q0 the newer. Each latch is a transmission gate into an inverter, held by a weak (long, narrow) inverter that the gate overrides: static, so the 250 MHz stage holds its word for any time, with six devices a latch (the deserialiser has 63 of these cells). Load: ck 3 um of gate, d two transmission gates.

### cmos_div2

static CMOS toggle flip-flop, divide by two (sg13_lv, 1.2 V), the deserialiser's clock tree (2 GHz -> 1 GHz -> 500 MHz -> 250 MHz). Ports: ck (clock in, CMOS), y (ck / 2 out, CMOS), vdd, vss. It toggles on ck's FALLING edge: the 1:2 stages it clocks sample their input, which changes just after the parent clock rises, half a parent period away from its transitions. No reset: every state of the two latches is a state of the count, so it starts by itself (checked at every corner by benches/deser_cmos.sp from the solver's operating point and from every internal node forced to vdd/2). The output stage drives 36 cmos_demux12 clock inputs (3 um of gate each) and about 400 um of tree wire (60 fF): about 170 fF.

