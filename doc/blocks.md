# polder-lane block interfaces

The lane is built from leaf cells in cells/, one subcircuit a file, joined by the generated
hierarchy in lane/. This page gives what you need to connect and check them: supplies, signal
levels, the bias line, each cell's ports and current, the timing conventions, the lane bench,
and a short note on each cell's design.

## Files

Each `cells/NAME.spice` holds `.subckt NAME <ports> <supplies>` and private subcircuits
prefixed `NAME_`. Devices are the kit's subcircuits (npn13G2, sg13_lv and sg13_hv MOS, rsil,
rppd, rhigh, cap_cmim, the 2 kV ESD diodes), with the reason for each size in a comment beside
it. A net longer than 20 um carries an ideal `Cw_<net>` of 0.15 fF/um to vss with its length in
the comment, and nets between cells get theirs in lane/. No ideal source, switch, delay or
amplifier sits inside a cell, and no net is named `eq`. A variant of a cell (for example
demux12_2g) is a subcircuit of its own in the same file, listed by name in signoff/lane.toml.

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

## Ports, supplies and currents

Supplies follow the ports in every cell. Currents are at typical, from the cells' own benches.

| cell | ports | supplies | current (typical) |
|---|---|---|---|
| esd_pad | pad core | vcc vss | leakage only |
| fe_darlington | inp inn outp outn t0 t1 t2 t3 vb | vcc vss | 16.1 mA (11.9 slow_cold, 19.7 fast) |
| ctle_stage | inp inn outp outn c0 c1 c2 c3 cal vb | vcc vss | 4.0 mA (two 2 mA tails) |
| slicer_buffer | inp inn outp outn vb | vcc vss | 4.0 mA (two 2 mA tails) |
| slicer | inp inn ckp ckn outp outn ofsp ofsn vb | vcc vss | 2.9 mA |
| mux_latch | ap an bp bn sp sn fa fb ckp ckn outp outn vb | vcc vdd vss | 2.0 mA, 0.8 mA more while a force is high |
| idac, idac_h1, idac_ofs | ofsp ofsn s u0 .. uN b0 b1 b2 vb | vcc vdd vss | VDD about 100 uA + md x ilsb + full scale; VCC about 135 uA (sign stage dividers and tail) |
| retime_ff | dp dn ckp ckn qp qn vb | vcc vss | 0.8 mA |
| clk_rx | inp inn outp outn vb | vcc vss | 1.1 mA |
| clk_buf | inp inn outp outn vb | vcc vss | 3.4 mA |
| clk_buf_m | inp inn outp outn vb | vcc vss | 2.4 mA |
| div2, div2_2g | ckp ckn ip in qp qn vb | vcc vss | 2.0 mA each |
| demux12 | dp dn ckp ckn q0p q0n q1p q1n vb | vcc vss | 1.5 mA |
| demux12_2g | dp dn ckp ckn q0p q0n q1p q1n vb | vcc vss | 0.8 mA |
| bias | iref vb | vcc vss | the 100 uA reference and its follower |
| level_shift | a y | vcc vdd vss | leakage only once settled |
| cml2cmos, cml2cmos_l | inp inn y | vcc vdd vss | 200 uA amplifier tail from VDD, plus the follower |
| cmos_demux12 | d ck q0 q1 | vdd vss | switching only |
| cmos_div2 | ck y | vdd vss | switching only |

The hierarchy in lane/ groups the supplies so that the lane bench can print each group's
current: vcc_fe (pads, front end), vcc_eq (CTLEs, slicer buffer), vcc_clk (clock path),
vcc_dmx (CML demultiplexer), vcc_aux (bias, level shifters), vdd12 (code levels) in rx_lane,
and vcc25 and vdd12 in rx_dfe. The ports of rx_lane and rx_logic are tabled in the README.

## Timing conventions

- UI = 62.5 ps. CK8 rising (ckp - ckn > 0 going up) clocks the E slicers and the E
  mux_latch; CKB (its falling edge) the O slicers and the O mux_latch.
- demux12: q0 takes the bit captured on the clock's rising edge, q1 the one on its falling
  edge; outputs change once per clock period.
- Bit grouping, as in the architecture's block diagram: word bit 8j+k comes from Sk, sample j; DE
  carries the even UIs, DO the odd ones (UI 2i+1 follows DE's UI 2i). All eight S outputs
  change together after a 2 GHz I rising edge (every demux12_2g runs on 2 GHz I), S0 the
  oldest UI of the eight.
- The error stream (second review, case 1): the error slicer samples on CK rising like E; a
  retime_ff on 4 GHz I takes its output at the instant DE's first demux takes DE (so it keeps
  the UIs that reach S2 and S6), a second retime_ff on 2 GHz I at the instant the 2 GHz
  demuxes take theirs (keeping S6's). SE word j is therefore the error decision on the UI
  that S6 carries in word j: E[j] pairs with D[8j+6]. The lane bench checks this pairing at
  every corner with the error threshold at code 0, where SE word j must equal received bit
  8j+6 exactly (se_stretch_errors).

## Lane bench

benches/lane.py is one script for two signoff benches. As bench `model` (`python3
benches/lane.py --part model`) it characterises the blocks at the corner and runs the model,
prints the model's figures and stops. As bench `lane` (`python3 benches/lane.py --channel
long`) it goes on to the transistor lane. Benches lane_short and lane_20db run the same script
on the short channel (the logic in short mode, trained on that channel's model) and on the
20 dB channel (long mode, trained on its own model). Under signoff the script reads
`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and works in `$SIGNOFF_DIR`. Outside signoff you give
`--corner`, and it writes the same header and netlist into build/lane/CORNER_CHANNEL.
`--jobs N` sets how many ngspice runs characterisation starts at once (2 by default).
Nothing is shared between benches or runs, and nothing is cached.

The model's voltage budget carries the trimmed offset at the specification's 10 mV bound, and
the slicer preamp's own .noise in quadrature with the front end's noise carried to the slicer.
Bench `model` prints each term at each channel's best code (fe_noise_CH_mv,
slicer_noise_CH_mv, sigma_noise_CH_mv, noise_CH_mv, offset_CH_mv, fe_offset_CH_mv,
sensitivity_CH_mv, quantisation_CH_mv), and the long channel's again without the channel in
the name.

| step | what runs | where the result goes |
|---|---|---|
| characterise | model/characterise.py on the smallest circuit for each figure | blocks.npz, blocks.json |
| model analysis | model/analysis.py: pulses per code, peak distortion, budget, bathtub | model_params.json, model_pulses.npz |
| train | benches/train.py: the RTL in Icarus on the model of the bench's channel in its mode, with the trim code found at characterisation. The 20 dB channel trains on its own model in long mode | codes.json |
| listing guard | the PRBS deck's `listing e` | stops on any `{` in the expanded netlist |
| expected VDD current | each 1.2 V cell of lane/ alone at its trained codes, with its own bias cell and operating point, summed | i_vdd_expected_ma, vdd/cells.txt |
| phase deck | benches/phase.py in a thread of its own, beside the PRBS run | phase/, the phase_ figures |
| PRBS run | the whole lane from power-up, 168 UI of data, the only whole-lane deck of a corner | prbs.dat, prbs.log |
| comparison | bits, SE, eyes, pulse fit, currents, guards | figures.txt, lane_result.npz |

Each step prints its start and its end with the elapsed seconds on stderr, and a long
ngspice run prints a line every two minutes. Under `signoff sim` that stderr goes to the run
folder's command.log (build/signoff/lane.sim.lane/spec/lane/CORNER/ for `make lane`), which
`make lane` and `make model` show on the terminal as it is written. The model's files are in
the folder's model/ and the comparison's at its top, where `make plots` reads them.

The PRBS deck is built as follows.

- Every code net is driven through 1 kohm from 0 or VDD, with force 0 and cal 0. A code bit
  that changes during the run takes a 40 ps edge.
- The converters of the deserialiser load S0..S7, SE and CK2, on their own supplies.
- The bench clock is placed so that a CK8 pin edge falls at the model's eye centre less the
  characterised CK8-to-decision delay (R2).
- The coupling capacitors start charged to the front end's input common mode from
  characterisation (F7).
- Every supply ramps from zero over 300 ps. The clock starts at 7 ns and data follow 0.5 ns
  later, so that the idacs' unit-sink gate lines and the bias line have settled (the h1 DAC is
  within 1 % at 6.96 ns at slow, and the error DAC stays at code 0 until UI 90). The power-up
  before the clock is simulated but not written to prbs.dat.
- `.option warn=1` makes ngspice print the npn13G2 safe-operating-area warnings.

The run's first half holds the carry step (R8) and the SE stretch, and from UI 100 (counted
from the data's start) every code is the trained one. The step never changes a sign. When a
code of the binary-to-unary carry pair nearest the trained h1 lies within 3 codes of it, h1
steps across that carry at UI 50, from the pair's farther code to its nearer one. Otherwise
h1 holds its trained code and the error threshold (ETH) steps across its own carry at UI 95.
ETH sits at code 0, with its trained sign kept, up to UI 90. These UIs are those of the
default 200-UI run, and the phases are fixed fractions of `--bits`.

| from UI | h1 (h1 step) | ETH (h1 step) | h1 (ETH step) | ETH (ETH step) |
|---|---|---|---|---|
| 0 | farther code of the pair | 0 | trained | 0 |
| 50 | nearer code of the pair | 0 | trained | 0 |
| 90 | nearer code of the pair | trained | trained | farther code of the pair |
| 95 | nearer code of the pair | trained | trained | nearer code of the pair |
| 100 | trained | trained | trained | trained |

The SE stretch is the part of the run before UI 90. There, with the error threshold at zero,
SE word j must equal received bit 8j+6 exactly. The eye, the SE pairing at the trained
threshold, the model comparison, the currents and the energy come from the second half.

The bench prints these figures.

| figure | meaning |
|---|---|
| bit_errors, bits_compared, latency_bits | S0..S7 against the bits sent. Word bit 8j+k comes from Sk, all eight taken at one instant a 2 GHz period. Words count from the first the data can reach, 24 UI after the model's pulse peak. Every received bit is compared and only the fixed latency is searched |
| se_stretch_compared, se_stretch_errors | words of the SE stretch (bit 8j+6 sent from UI 24 on and at the slicer before UI 90), and those where SE differs from received bit 8j+6 (T6) |
| se_stretch_least_shown | the fewest stretch words in which bit 8j+6 differs from bit 8j+6+k, over k = -8, -4, -2, -1, 1, 2, 4, 8, so the number of words that would show SE taken from a neighbour bit |
| se_pairing_errors, se_pairing_compared, se_threshold_mv, se_threshold_expected_mv | SE word j against the slicer input on the UI of bit 8j+6 over the second half, at the threshold that best splits them, and that threshold beside the trained code times the characterised LSB |
| pulse_peak_ps, pulse_peak_error_ps | the peak of the pulse fitted to the run, after launch, and its distance from the model's peak |
| eye_height_mv, eye_width_ui | DFE-conditioned eye at the slicer input over the second half, on the bit grid of the fitted pulse |
| eye_height_no_dfe_mv, dfe_decides | the same eye with no DFE term, and 1 when it is below 2 abs(h1) (F2) |
| model_pattern_eye_mv, eye_height_error_pct | the model's pattern eye from its own pulse at the trained codes (F5), and its difference from the transistor eye |
| sample_offset_ui, slicer_pin_to_decision_ps | the slicers' clock crossings in the PRBS run plus the slicer's own delay from its clock pins to its decision, against the transistor eye's centre (R2, F6). That delay is the characterised CK8-to-decision delay less the characterised CK8-to-slicer-clock delay |
| soa_violations, soa_powerup_warnings | SOA warnings from the clock's start on, and before it |
| i_vcc_GROUP_ma, i_vcc_ref_ma, i_vdd_ma, i_vdd_expected_ma, energy_pj_per_bit | mean supply currents over whole 2 GHz periods from UI 104, the cells' expected VDD sum (F1) and the energy |
| i_vdd_error_pct, i_vdd_least_dac_pct | the VDD current against the expected sum, and the share of that sum drawn by the idac that draws least |
| level_shifters_checked, level_shifter_faults | the 13 level shifters' outputs after 24 UI against the rails their code bits ask for (T10) |
| vb_drift_mv | the bias line's change from 24 UI after the data's start to the end of the run |
| code_trim, code_ctle, code_h1, code_dlev, code_eth, code_offset_N | the trained codes |
| step_on_eth, step_before_code, step_after_code, step_ui | the carry step: 1 when ETH takes it, its two codes and its UI |
| h1_before_code, eth_before_code, h1_after_code, eth_after_code | h1 and ETH at the run's start and from UI 100 |
| input_cm_v, ck_delay_ps, ck8_to_decision_ps | the coupling charge and the clock placement |
| phase_early_errors, phase_late_errors, phase_bits_compared | the phase deck's errors early and late and the fewer bits compared of the two runs (rows phase_early, phase_late, phase_bits) |
| phase_offset_ui, phase_model_eye_width_ui, phase_load_tau_ps, phase_read_skew_ui, phase_cpu_s | the phase deck's clock offset, the model eye width it comes from, the slicer load's pole, the read instants' skew against twice the offset, and the deck's own CPU seconds |

The bench stops with an error, and exits non-zero, in each of these cases. The comparison
raises its stops only after every figure is in.

- A simulation fails, or a figure it needs is missing.
- The expanded netlist carries a `{` (F1).
- The VDD current lies outside +-3 % of the cells' expected sum, or the idac that draws least
  takes under 3 % of that sum, so that the guard could not see it unpowered (F1, T10).
- A level shifter's output leaves the rail its code bit asks for by more than 10 % of VCC.
- SE differs from bit 8j+6 in any word of the stretch, or the stretch cannot tell bit 8j+6
  from one of its neighbours (T6).
- The pulse fitted to the PRBS run peaks outside its window, or the window explains under
  80 % of the waveform (F13). The window comes from the model's pulse, never from an assumed
  channel delay.
- Bits pass while the transistor eye or the model's pattern eye is closed (F13).
- The phase deck fails (below).

The transistor pulse is a least-squares fit of the slicer-input waveform on the bits sent,
within a window around the model's pulse. It gives the bit grid of the transistor eye and
the plots (`python3 benches/plot_lane.py --run NAME`), never the model's eye.

### Phase deck

benches/phase.py checks the placed sampling phase on transistors (T7). It drives rx_clk,
rx_dfe and the two first-stage demux12 with the model's slicer-input waveform at the trained
codes for the first 136 bits of the PRBS, each leg through the slicer buffer's own load
resistor. That source is pre-emphasised by the single pole of the slicer load, fitted from
an AC run of the five slicers and their wires, so that the slicer input carries the model's
waveform. A run stops when the delivered input lags the model's waveform by more than
0.05 UI. Two runs are clocked at the placed phase plus and minus (half the model eye
width - 0.1 UI). DE and DO are read once a period, and both runs are compared with the bits
sent at one pair of latencies tied by their read instants, so that a run reading its
neighbour bit counts errors. The deck finds no operating point, so it starts from the supply ramp,
3 ns sooner than the lane, at a 4 ps largest step. A finished lane run's folder can be
rerun with `python3 benches/phase.py FOLDER --plot PNG`.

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
switches under 0.5 V, and the sign pair (QP on ofsp, QN on ofsn) steers the sum to one
output. The sign pair's bases come from a small stage of their own. Two CMOS inverters
buffer s, so the logic's net sees one small gate, and set the bases of an npn steering pair
through 10 kohm dividers from VCC: each base sits at 0.51 VCC plus 0.17 of its inverter's
level, so the bases swing 0.1 V either side of 0.55 VCC and never rail to rail (T1). The pair's
33 kohm rhigh tail carries about 22 uA, and its emitter ge stays one Vbe under the bases
(0.6 to 0.8 V). Its collectors are gp and gn, each on 14 kohm from a node that 26 kohm drops
from VCC, which puts the conducting side of the sign pair at VCC - 0.6 V and the other at
VCC - 0.9 V. With s = 1 the steering pair pulls gn down, so QP conducts. A sign change settles
within 2 % in about 0.5 ns. Bench idac_step (under Block benches) holds every npn of the h1
and error idacs under 1.6 V Vce through one-code and full-scale sign steps. Static current is
about 100 uA plus md x ilsb plus the full scale (31, 63 or 127 x ilsb) from VDD, and about
135 uA from VCC (dividers and tail). The code current itself comes from VCC through the slicer's load.

The diode is the only source of charge for the gate line that every unit shares, so md
grows with the number of units it drives. The lane bench's clock starts at 7 ns after the
supply ramp to leave the DACs time to settle. No committed deck measures that settling time.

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
current sinks, which sat at 1.6 V of Vce with fast devices at 0 C. A force input adds about 0.8
mA while it is high.

### retime_ff

`retime_ff dp dn ckp ckn qp qn vb vcc vss` is a CML master-slave flip-flop that captures on
the rising edge of ckp - ckn. Two of them retime the error slicer's output, first on the
4 GHz I phase and then on the 2 GHz I phase, so SE keeps one error decision in four. It
draws 0.8 mA from VCC and drives one converter input and 100 um of wire.

## Front end and equaliser cells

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

Layout. layout/fe_darlington.py draws the cell with the kit's PCells (npn13G2, rppd, rsil,
cap_cmim, sg13_hv_nmos) and hand-placed wires; `make layout` writes the GDS to build/layout.
The cell is 10,402 um^2 (about 128 x 81 um, signoff's area figure in run CI11).

| part | where | how |
|---|---|---|
| Q2, Q3, RE, RL | core, four columns p n n p | each device of a leg is two halves (npn13G2 Nx=4, rppd at half width) in the outer or inner columns, so both legs share one centroid; a column stacks RL, Q3, Q2, RE from the vcc rail down to the vss rail, and its DC current runs straight down it on Metal2 |
| straps | Metal3, 1 um, between the rows | outn outp over Q3; c2p c2n vcas between Q3 and Q2; e1n e1p e2n e2p under Q2; vb over the vss rail |
| Q1, RF, Qt1, Rt1 | one block beside the core for each leg, mirror images | RF above the follower Q1, inp on Metal2 from RF's lower bar down to Q1's base and on to the port at the cell's edge; the Nx=8 tail below Q1 and its rsil turned under it |
| trim bridge | right of the right-hand block, between the e2 straps | e2p's strap turns 6.3 um down to the bus under the bridge and e2n's 6.3 um up to the bus over it; each leg is rppd, hv nmos, rppd in a column, sources and drains joined by Metal2 combs, gates by a contacted poly strap, t0..t3 on Metal2 to the bottom edge |
| C1, Cc, R1, replica | under the vss rail | the two cap_cmim with their Metal5 plates on a bottom vss rail; c1 on TopMetal1 from both followers' collectors to C1 and R1; vcc and vcas come down on Metal4 |
| substrate | every npn13G2's own ring, contacted on its bottom bar and tied to vss; the rails; a ring of substrate contacts round the bridge | the substrate under the output pair and cascodes carries their collectors' displacement current, which each device's own ring takes to vss |

Ports are labelled on metal at the cell's edges: inp and inn (Metal2, left and right), outp
and outn (Metal4, top), vcc and vss (Metal3 rails), vb (Metal3, left), t0..t3 (Metal2,
bottom). The extracted netlist (capacitance only) carries 354 fF of wiring in all (run CI11);
on the signal nodes (run EX1):

| net | inp, inn | e1p, e1n | c2p, c2n | e2p, e2n | outp, outn | vcas | vb | c1 |
|---|---|---|---|---|---|---|---|---|
| extracted wiring (fF) | 4.7, 4.9 | 18.5, 17.8 | 21.1, 23.9 | 33.9, 35.9 | 28.1, 27.4 | 31.3 | 19.1 | 24.2 |
| schematic's estimate (fF) | - | - | - | 4.5 | 4.5 | 9 | 9 | - |

The long output and emitter straps put about six times the estimate on outp, outn and the
emitters. With the trim code unchanged, the front end's bandwidth falls and its gain and
input resistance stay within 0.01 dB and 0.01 ohm (benches/fe_ac.sp, run FA1):

| corner | trim code | gain (dB) | Rin at 100 MHz (ohm) | bandwidth, schematic / extracted (GHz) |
|---|---|---|---|---|
| typical | 6 | -0.83 | 49.1 | 58.5 / 37.9 |
| slow | 10 | -0.29 | 52.8 | 41.6 / 28.7 |
| slow_cold | 10 | +0.53 | 49.5 | 42.0 / 28.6 |
| fast | 2 | -2.98 | 49.6 | 101.2 / 64.5 |

The input admittance at 1 GHz, written as a capacitance, is inductive in both (-104 fF in the
schematic, -128 fF extracted, at typical): the shunt feedback's loop gain falls with frequency,
so the input resistance rises, and the slower extracted loop makes it rise sooner. The pad
leg's own 200 fF is unchanged.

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

## Converter and CMOS deserialiser cells

### cml2cmos and cml2cmos_l

These convert the CML streams and CK2 to 1.2 V CMOS for the deserialiser, with y in phase with
inp - inn. Both share one nmos-pair amplifier with a mirror load and a 200 uA tail from its own
VDD reference, whose input window is 0.65 to 1.0 V. cml2cmos takes H-level data (S0..S7, SE),
DC coupled: one emitter follower, then a 0.52 divider with a speed-up capacitor across its
upper leg, so that long runs keep their level and edges stay fast. cml2cmos_l takes the
L-level CK2. After its follower the clock's level spreads from 0.47 V (slow_cold) to 0.8 V
(slow, 100 C), too wide for a DC shift, so it is AC coupled (100 fF, 10 kohm to 0.67 VDD,
corner 160 MHz), which a 50 % clock allows. Every HBT stays at or under 1.2 V of Vce at fast.

### cmos_demux12

A static CMOS 1:2 demultiplexer for the 1:8 trees. q0 takes the bit captured on ck's rising
edge (master-slave) and q1 the bit captured on the falling edge before (master-slave-slave), so
both change together just after ck rises, q1 holding the older bit. Each latch is a
transmission gate into an inverter, held by a weak long-channel inverter that the gate
overrides, six devices a latch, so the 250 MHz stage holds its word for any time. The
deserialiser has 63 of these cells. ck presents 3 um of gate.

### cmos_div2

A static CMOS toggle flip-flop that divides by two in the deserialiser's clock tree (2 GHz to
1 GHz, 500 MHz and 250 MHz). It toggles on ck's falling edge, so the 1:2 stages it clocks sample
half a parent period away from their input's transitions. It has no reset, because every state
of its two latches is a state of the count (benches/deser_cmos.sp checks the start at every
corner). The output stage drives 36 cmos_demux12 clock inputs and about 400 um of wire, about
170 fF.

## Block benches

Each block bench is a plain ngspice deck in benches/. signoff runs those that carry rows
(term, rl, ctle, idac_step), and you can run any deck at a corner with
`python3 benches/run_block.py benches/DECK.sp CORNER`, which prints its `name = value` lines.
Every deck drives its block through a real source impedance with real edges and loads it with
its next stage (the real cell, or a stated equivalent).

| deck | what it checks |
|---|---|
| clk_path.sp | CK8 pin through clk_rx to both clock buffers: swing, edges, current |
| ctle.sp | both CTLE stages, every code: boost at 8 GHz, switch overdrive (rows ctle_boost_least, ctle_boost_most) |
| ctle_cal.sp | CTLE1's cal steering behind the real front end: rejection, Vce in cal |
| ctle_lin.sp | CTLEs and slicer buffer with swing: compression and HBT voltages |
| demux.sp | the CML 1:4 from DE and DO: output levels and order |
| deser_cmos.sp | the CMOS divider chain starts by itself and divides, from an operating point and from every node at vdd/2 |
| deser_conv.sp | cml2cmos and cml2cmos_l: duty cycle and delay |
| dfe_loop.sp | the half-rate loop-unrolled DFE at 16 Gb/s |
| div2.sp | both dividers from power-up without reset, I/Q phase |
| fe_ac.sp | front end AC gain, bandwidth, input resistance, pad capacitance, trim switches' gate voltages on and off |
| fe_level_shift.sp | level_shift switching and static current into the largest trim gate |
| fe_lin.sp | front-end compression at 800 mVppd |
| idac_step.sp | h1 and error idac sign steps under the slicers' preamps: largest idac Vce, SOA warnings (rows idac_sign_vce, idac_sign_warnings) |
| retime_ff.sp | the error retime flip-flop at 2 GHz |
| rl.sp | differential return loss at the pads, 0.1 to 8 GHz (row return_loss) |
| sbuf.sp | slicer buffer into five slicers: gain, bandwidth, compression, tail Vce |
| slicer_tcq.sp | slicer clock-to-output and sensitivity with its idacs, preamp tail Vce |
| term.sp | termination trimmed at 25 C, held at 0 and 100 C (rows termination_cold, termination_hot) |

### idac_step

idac_step.sp steps an idac_h1 and the error idac through zero and full scale from their
operating point, each on a clocked slicer whose preamp sees 600 mVppd of data. h1 runs -1,
0, -1, +63, -63 and the error threshold 0, -1, 0, -127, +127, one step every 1.5 ns, and
every code bit comes from the logic's 1 kohm driver with 40 ps edges. ngspice's warning cap
is lifted, no warning is masked and the time step is 1 ps. The deck prints
soa_idac_vce_max, the largest |Vce| of any npn13G2 in the two idacs, and
benches/idac_step_post.py counts the SOA warnings in its log (soa_idac_warnings). Row
idac_sign_vce allows 1.6 V and row idac_sign_warnings none. The offset idacs are left out,
because with them beside these two no joint operating point is found at slow or fast.

### Offset bench

benches/offset.py is bench offset of signoff/lane.toml, run on 20 mismatch samples (rows
offset_cold and offset_hot), and `make offset` runs it alone at typical. One deck holds the
five slicers with their offset idacs and loads, the slicer buffer, both CTLE stages at code 8
with cal set, and the clock path. A bench source injects the input at the slicer inputs
through 10 kohm.

| phase | what happens |
|---|---|
| lead | 32 clocks at zero input, so that the devices' self-heating has settled |
| untrimmed ramps, 25 C | each slicer's trip points over +-64 mV ramps of 16 clocks (8 mV a clock), each ramp after a preset beyond its start |
| trim, 25 C | the logic's five-step search on the simulated DAC, 4 clocks a trim step. Its decisions and the walk to the middle of the hysteresis band come from the trip points |
| residual ramps, 0 and 100 C | the codes held, +-24 mV ramps of 6 clocks (8 mV a clock) after the same lead; a trip point beyond the ramp prints as 24 mV |

A trim step is read in its fourth clock, because a sign step of the DAC is not settled
after three. Each transient runs at a 3 ps largest step and is repeated at 2 ps only
when it stops on its time step. The bench prints residual_cold_mv and residual_hot_mv (worst
of the five slicers), each slicer's trim code, untrimmed offset and residuals,
hysteresis_mv, resolution_mv, dac_settle_mv (the trim reading's change over its last clock),
searches_out_of_range, max_step_ps (the finest step a transient needed), cpu_s,
soa_warnings and soa_powerup_warnings.

## Scripts

| script | what it does |
|---|---|
| benches/lane.py | bench model (characterisation and model) and bench lane (the transistor lane) |
| benches/channel.py | channel loss and pulse check against an inverse FFT of S21; `--plot` writes the loss plot |
| benches/deser.py | converters and CMOS deserialiser with PRBS7 at CML levels (bench deser); npn SOA warnings counted with the clock (soa_violations) and before it (soa_powerup_warnings, soa_powerup_peak_v) |
| benches/dfe.py | the DFE deciding a closed eye (bench dfe), started from ngspice's transient operating point (optran) or, where that fails, from a supply ramp (loop_from_ramp) |
| benches/offset.py | offset trim at 25 C and residual at 0 and 100 C over 20 mismatch samples (bench offset) |
| benches/idac_step_post.py | the SOA warning count of bench idac_step |
| benches/logic.py | rx_logic in Icarus around the model file tests/cases/model_params_typical.json (bench logic, `make logic`), each case in its own Icarus run, four at once. A case listed in tests/listed_misses.txt that fails prints as a miss, and one that passes counts as a failure until it is taken off the list |
| benches/train.py | trains rx_logic on the model and writes the codes |
| benches/phase.py | the phase deck at the placed phase plus and minus (half the model eye width - 0.1 UI), beside the lane bench's PRBS run or from a finished run's folder (T7) |
| benches/crossed.py | each block's shortest bench at the crossed corners |
| benches/plot_lane.py, plot_training.py | the eye, pulse and training plots |
| benches/sources.py | transmitter, clock and reference sources; `--test` checks them in ngspice |
| benches/spicelib.py | corner headers from the locked limits file, ngspice runs with one thread, the shared SOA warning count |
| model/ | characterisation, pulses, peak distortion, budget and bathtub, the SS-LMS |
| lane/gen_lane.py, gen_rx_deser.py | the hierarchy netlists |
| channel/gen_channel.py | the RLGC ladders |
| tests/unit/ | known-answer tests of the measurement code |
| tests/review/ | one test a review finding, each reading only its own runs |
| tests/run/ | tests that read the last whole signoff run (`make test-run`) |
| rtl/timing.sh | the logic's timing estimate (`make timing`) |
