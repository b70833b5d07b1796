# polder-lane design notes

Each entry is one design failure: what failed, its cause, its fix, and the run or deck that
showed it. Figures are schematic figures from ngspice unless an entry calls them an estimate
or the model's. Runs with a name are defined in doc/runs.md; a deck and corner stand in for
a run that had none.

## Lane bench and integration

### Bias cell over 1.6 V Vce
The first bias line put 1.61 V on the reference's and the follower's Vce at typical (first
lane run, `.option warn=1`), because their collectors sat at two Vbe and at VCC. The reference
has 3 kohm in its collector, and the follower a diode-connected npn, because a resistor there
saturated it on a clock-edge current spike. A clamp diode on iref broke the DFE loop's
operating point and was dropped.

### Variants of a cell missing from the netlist
signoff's netlist of bench lane held demux12 but not demux12_2g, because signoff copies a
listed cell's subcircuit and what it instantiates, not the rest of its file. demux12_2g,
div2_2g and cml2cmos_l are now listed as cells with the same schematic file.

### No operating point for the whole lane
Newton found no operating point for the lane with its transmitter and channel (gmin stepping
ran 4 to over 15 minutes or never ended, typical). The front end biases its own input through
its feedback while the 100 nF coupling leaves that node floating, with about 600 self-heating
HBTs and a dozen bistable latches. Every lane run now powers up from 0 V (uic) with the supplies
ramped over 300 ps, and only the coupling capacitors start charged.

### 1 fs source steps stopped the lane
The lane stopped with "timestep too small" at the clock's first edge, whatever its time. The
bench sources stepped in 1 fs before their edge filter. Each source step is now a 1 ps ramp,
which moves the 20-80 % edges by under 0.1 ps.

### Half the bits compared wrong
The first lane runs compared 50 % of the bits wrong although S0..S7 carried every decision in
order. The reading instant was chosen from every transition, power-up glitches included, and the
latency search allowed one sign only. The instant now comes from transitions after settling, and
the latency is searched over both signs.

### Clock a quarter UI from the eye's centre (R2)
W1 placed the E decision 0.14 to 0.25 UI from the transistor eye's centre. The centre was the
phase of greatest height, which on a flat-topped eye can lie anywhere on the plateau. The centre
is now the middle of the open span around the highest point (model/pda.py).

### SOA warnings during power-up
The SOA count reached ngspice's warning cap at every corner. During the supply ramp the tails
are off and their collectors float up. The row counts warnings with signal from the clock's
start, the power-up count is printed apart, and the cap is raised so that reaching it stops
the bench.

### No expected VDD current at fast
The expected-VDD step (every 1.2 V cell in one operating point at the trained codes) found none
at fast, so the fast PRBS run never started. The ten idacs in one Newton solve from a cold start
fail, while each converges alone. Each 1.2 V cell is now solved alone with its own bias cell and
the currents are summed (0.01 % from the joint point at typical).

### DACs still turning on during the PRBS run
SE followed a threshold near 5 mV at typical where the trained code asked for 153 mV, and VDD
drew 2.50 against 2.79 mA. Every idac's unit sinks share one gate line, charged after power-up
by a small copy current. The clock was moved to 24 ns; later the md-unit diode (below) let it
start at 10 ns. Silicon is not affected, because its supplies ramp over microseconds.

### Bit comparison could drop bits
compare() accepted any latency that overlapped 127 bits, so a latency that left the worst bits
outside the overlap could win. Only full overlaps are searched now, and a stream shorter than
127 bits stops the bench (known-answer tests: correct, stuck, inverted, reordered, short).

### Pulse fits that explain nothing
With a window from a channel 1.5 ns too short, the fit returned a small noise pulse whose peak
still lay in the window. The fit now stops the bench when it explains less than 80 % of the
waveform's variance (F13 known-answer test). A window opening before the launch crashed the fit
after a 934 s run, and its rows now stop that many bits early.

### Transistor eye on the model's timing
An eye of 516 mV measured only 0.27 UI wide because its bit grid came from the model's pulse
peak. The grid now comes from the pulse fitted to the run itself (594 mV, 0.81 UI), and the
distance between the two peaks is printed (pulse_peak_error_ps).

### Words compared before the data arrived
In a synthetic run with a 40-bit latency the first words held no sent bit (77 errors in 168).
The words started 24 UI after the first bit whatever the channel's delay. They now start 24 UI
after the model's pulse peak.

### Sample position blind to the decision delay (F6, T7)
The clock was placed with t_dec and the sample reported as the edge plus t_dec, so the figure
did not move with t_dec. The clock crossings are now measured at the pins in the PRBS run and
the centre is the transistor eye's. The figure still rests on the characterised delay, which
the phase deck of T7 checks.

### Error threshold far from its code (open)
In L2 SE disagreed with the bench's check on 5 of 17 words, with the error slicer switching near
190 mV where code 103 should give 303 mV. The pairing with bit 8j+6 is right. The bench reads the
pairing at the best-splitting threshold and prints it beside its expected value. In CI6 the
switching level sits 7 to 21 % over the code's static threshold (the slicer's memory of the last
UI, which the trained code absorbs).

### DFE not deciding at typical (F2)
In L2 the eye without the DFE term was 312 mV against 2 abs(h1) = 94 mV, so a crossed DFE would
still pass. A short DFE bench with a closed eye without the DFE (h1 = 1.3 h0) now carries rows
dfe_errors and dfe_bits.

### Training saturated at slow_cold
In L3 dlev and eth ended at 127 and h1 at -61 with STATUS.saturated, and the conditioned eye
(329 mV) was smaller than the eye without the DFE (366 mV), with 42 SOA warnings. The gain plan
was 6 dB high (F3, under the front end and equaliser).

### Slicer-input wires in no netlist
The model's slicer buffer peaked 1.2 dB more than the block bench's at slow_cold. The generator
said the buffer carried the five 150 um slicer branches, and the cell never did. rx_afe now
carries 112.5 fF a side on sbp and sbn.

### SOA warnings at the clock's start at slow_cold
The lane at slow_cold counted 28 warnings with signal on the front end's output devices, all
within 11 ps of the clock's start at 1.5 ns, while the front end was still settling. The clock
now starts later (10 ns, after the DAC fix).

### A 5 ps maximum step
To shorten the run, a 5 ps maximum step was tried in place of 2 ps. The typical lane stopped on
"timestep too small" at 27.6 ns in the CK2 converter's follower. The step stays 2 ps (20 to 25
CPU minutes a corner).

### Whole lane from an operating point (CI time, open)
The PRBS run and each phase run simulated their own 7 ns power-up before the clock. An
operating point of the whole lane under the default solver failed at typical: Newton,
dynamic and true gmin stepping and source stepping in 3 CPU minutes, then ngspice's own
transient operating point ran past 5 CPU minutes and was stopped. That transient operating
point at 10 ps steps over 8 ns found a point in 110 CPU s, but with the 100 nF and 100 pF
couplings uncharged (the front end's input at 0.63 V, 4 SOA warnings at 2.49 V). With 1 pF
couplings in its deck the front end settled, but clk_rx's common mode, on 0.9 pF through its
5 kohm divider, reached 0.83 of 1.79 V and left 2 warnings of 1.66 V at t = 0. Holding the
couplings by sources, and the phase pair's circuit even without them, drove a self-heating
npn13G2 to a NaN temperature and the transient operating point stopped.

A run started with uic from a power-up's node voltages stopped on its first time step (the
devices' inner nodes at 0), and under KLU an .ic on a node that only the kit's compiled
resistors reach has no matrix element (the run stops out of memory), so each .ic node now
carries 1e-21 F. Without uic, ngspice holds every node at its .ic through the transient's
operating point and solves only the inner nodes: the phase pair's circuit converges under
KLU, and both phase runs now start from one shared power-up: the pair took 369 CPU s at
typical (80 for the power-up, 144 and 145 for the runs) against 431 before, with the same
figures (runs L5 and L6). For the whole lane that held point had not converged after 2.5 CPU
minutes and was stopped, so the PRBS run keeps its own power-up and its clock at 7.2 ns
(476 CPU s at typical against 514 before, for a deck 0.2 ns longer: no saving is claimed
there).

### Fixed run length on a board channel (B12)
The PRBS run was 168 UI whatever the channel, so a channel of 1.35 ns more delay left 120
bits at S0..S7. The run's length and its code phases now follow the model pulse's peak:
past 8 UI they move by the rest, and the run always leaves room for 16 words after the
first the data can reach. The phase runs grow alike (known-answer test: the long channel
delayed by 1 and 2 ns gives 136 bits compared, and 131 in the phase pair).

## Channels and sources

### Negative mutual capacitance
Designing the even mode to 62 ohm and 3.8 ps a section left Cm below zero, because the dielectric
branches carry about 30 fF of the odd mode's 80 fF leg to leg. The plain C is now designed from
the odd mode and split Cg : 2 Cm = 85 : 15, which gives an even mode of 75 ohm and 3.16 ps.

### Even-mode check off by 2.5 dB
The modal model referred the even mode to 25 ohm per leg, where each leg sees 50 ohm. With
50 ohm the model and ngspice agree to 1e-6 dB (SCC21 -5.80 dB on ch_long). The netlists did not
change.

### Source edges and PWL points
The transmitter's edges were 21.9 ps at the pins, because the pad's 5 ps pole adds to the filter.
The filter is now 17.9 ps (19.96 ps at the pins). PWL times printed to 6 digits lost the 1 fs
steps, so they are printed to 12 and the source test fails on any ngspice warning. A 10 pF clock
coupling tilted each half period by 6 %, and 100 pF per leg gives 597.5 mVppd.

## Front end, pad and level shifter

### Trim switches in the feedback resistor
The plan switched segments of RF, which sits at the input common mode (1.95 V). An hv nmos with
its gate at VCC never turns on there, and an hv pmos needed about 80 um for the MSB leg. The trim
is in the emitter feedback instead: four binary rppd legs bridge the output devices' emitters,
with each hv nmos mid-leg (1.43 V overdrive at slow_cold) and no DC in the bridge.

### Termination drift with rsil
rsil degeneration (+3100 ppm/K) would move Rin by about 20 % from 25 to 100 C (estimate). RE, RF,
RL and the bridge are rppd, and the trimmed drift is -1.3 to +5 % (benches/term.sp).

### No room for tails under the Darlington
Q2's emitter sits 0.15 to 0.25 V above ground, under the 0.45 V a tail needs. Q2 is self-biased
by RE to vss, so its current follows VCC - 2 Vbe (front end 11.9 / 16.1 / 19.7 mA at slow_cold /
typical / fast, benches/fe_ac.sp).

### Cascode bias over vce_max and off track
The cascode base taken from a tail through 2 kohm put 1.96 V on that tail, and VCC - 0.4 V did not
track the signal levels (Vbc 0.37 V at fast). vcas is now a replica of two diode-connected npn
over 1.37 kohm: largest Vbc 0.25 V, largest Vce 1.46 V (tests/review/r6_fe_vce.py).

### Large-signal compression at slow_cold (open)
At 800 mVppd the feedback carries 4 mA peak a leg and Q2 has about 5 mA at slow_cold, so the
settled gain compresses 2.7 dB (0.67 dB typical, benches/fe_lin.sp). Lowering RL + RE toward the
14 mA budget makes it worse, so the front end stays at 16.1 mA. More current or a passive part of
the termination would cure it.

### Bench pitfalls
A `meas ac ... when` at a level outside the sweep fails, so the front end's sweep runs to 300 GHz
(fast reaches 101 GHz). ngspice's `let` results live in the plot of their analysis, so each
figure is printed before the next analysis. ngspice's stdout and stderr interleave, so each deck
prints its figures with echo after its last analysis.

## CTLE stages and slicer buffer

### Switch in RS ruled out (R9)
An hv nmos across RS would sit at the emitter potential, with 0.27 V of overdrive at slow_cold.
RS is fixed and the code switches only the CS legs, whose hv nmos have their source at vss (1.65 V
overdrive, benches/ctle.sp).

### Code map (F4)
The first binary weights left the short channel codes 0 to 3, and weights 1, 2, 4, 23 then left
a 7.7 dB hole between codes 7 and 8. Boost in dB saturates with CS. Weights 1, 2, 4, 7.5 on a
26 fF unit give 1.8 / 9.7 / 10.1 / 14.7 dB at codes 0 / 7 / 8 / 15 (typical), with the largest
adjacent step 1.58 dB (benches/ctle.sp).

### cal shunt switch (R12)
An hv pmos shorting CTLE1's inputs took only 1.7 dB off a live front end, whose output impedance
is about 30 ohm a leg. cal now steers CTLE1's tails to a second pair whose bases are lifted to
VCC, so the input pair turns off and everything after it keeps its bias (rejection 56 to 60 dB at
100 MHz, benches/ctle_cal.sp).

### CTLE1 tails over 1.6 V in cal (F8)
With the steering pair on, the tails reached 1.69 V Vce at fast. A 77 ohm resistor in the tails
raised code 0's boost to 2.7 dB at slow_cold, so the 77 ohm sits in each steering emitter and
carries current only in cal (1.55 V in cal at fast).

### Gain plan 6 dB high (F3)
The long channel's main cursor at the slicer was about 360 mV at code 8 (estimate), beyond the
error DAC. RS went to 264 ohm (-2 dB a stage) and the buffer's RS to 245 ohm rhigh with 77 fF, so
h0 over the long codes is 128 to 205 mV and h0 + abs(h1) at most 245 mV
(tests/review/f3_f4_gain_plan.py).

### Slicer buffer tails at 900 mVppd
The buffer's emitters follow its input, so 900 mVppd at fast put the tails at 1.64 V. A 77 ohm
rppd between each emitter and its tail gives 1.50 V (benches/sbuf.sp).

### Short channel over the slicer's range (open, T11)
The worst-pattern slicer input of the short channel reaches 872 mVppd at code 7 at slow_cold
against the 600 mVppd range, because codes 3 to 7 over-equalise a 5 dB channel. The gain cannot
drop without losing the long channel, so the CTLE search must stop at h1's zero crossing (T11).

### CTLE code 15 at the crossed corners (open)
The most boost is 12.15 dB at fast_hot_low and 12.97 dB at slow_cold_fast_rc (X1 to X3). Any leg
made stronger for code 15 also lifts code 8 at slow_cold, where the long channel already
equalises, so h1 no longer changes sign in 8 to 15. A wider long-code span is needed.

### Bench mechanics
ngspice's control language has no min(a, b) and no indirect variable names, so figures are carried
in `set` variables and lists. `>` in a control command is a redirection, so the offset bench uses
gt and lt.

## DFE: slicers, mux-latches, DACs, retime

### idac local reference saturated
The reference unit's collector sat on a small pmos diode, 0.54 V forward on its base-collector
junction at typical, and 0.41 V at slow_cold after a first widening. The pmos diode is now W/L
160 (0.35 V).

### mux_latch force on a follower output
Pulling current from the select follower's emitter only raised its Vbe. A 1 kohm rppd between
the follower and the select base lets the force current (0.6 to 1.0 mA) drop 0.6 V or more.

### Slicer sampling before its clock crossing
tests/review/r1_dfe_loop.py at slow first gave 19 wrong decisions in 72, because the slicer
samples about 21 ps before its clock crosses. The bench centres each UI on the measured sampling
instant, and the lane places its clock with the characterised delay (R2).

### idac carry glitch of 33 LSB (R8)
Stepping h1 from 31 to 32 swung the threshold by 33 LSB for 100 ps, because an off unit's drain
fell to 0 V and recharged from the slicer's load. Every unit is now always on and steered to isum
or to a dump node at the same level (tests/review/r8_idac_step.py, largest one-code step
1.30 LSB).

### idac sweeps that did not converge
With the units steered, isum at code 0 and idump at full scale floated. ilsb/8 keep-alive sinks
hold both nodes. A bench B source `floor(x) >= 15` was false at 15.01, so codes are compared
with half-integers.

### Error threshold range (F3)
The preamp's 0.3 mA tails could not balance the error DAC's current. 0.5 mA tails with 1.3 kohm
degeneration and an LSB of 3.7 uA (h1, error) and 2.1 uA (offset) reach 340 to 385 mV.

### DFE bench timing
The first DFE runs gave 25 errors in 163 bits at typical with the data centred on a guessed
delay, 28 to 38 ps early. The bench now runs rx_clk alone first and centres each UI 25 ps before
the slicers' measured clock crossing.

### DFE bench at slow_cold
21 errors in 166 bits, all in the first 54, came from the h1 DAC still turning on after the bench's
0.3 ns supply ramp. The loop now starts from an operating point with every code at its value
(0 errors in 136 bits).

### DFE bench at slow: h1 beyond the DAC (C2)
The trip run's h1 LSB read about 1.3 mV, so the bench asked code 131. The held latches resolved
at once and stopped the transient, and the fallback ramp swept before the idacs had settled. The
latches now start decided, a code waits 18 ns after a ramp, the first code is swept twice, and a
trip point must lie 20 mV inside its sweep.

### DFE loop without operating point at slow (open)
Every operating-point method fails on the loop deck at slow (100 C), narrowed to the clocked
latches at a balanced clock. The loop then starts from a supply ramp with the clock's coupling
capacitors charged, and loop_from_ramp says which start was used.

### DFE bench time
About 20 CPU minutes a corner came mostly from the loop transient. DE and DO are read behind the
first demultiplexer stage with 140 bits, so slow_cold takes 5.7 and slow 9.1 CPU minutes. The
crossed-select fault still gives 33 errors.

### R8 static sweeps and test steps
The DC sweep across every code stopped at -117 with no operating point, so the codes are held in
turn in a slow transient. Codes within two of zero settle slowly and are held 3 ns. In CI1 the
step test stopped on "timestep too small" at a 20 ps maximum step, fixed by 10 ps.

### Slicer memory and hysteresis (F9)
O2 missed the offset rows with 16 to 23 mV of hysteresis in the ramps, first put down to
self-heating. A slow-ramp deck gave 15.2 mV with self-heating and 12.0 mV without: the track
pair's Cbc kicks the held decision into the preamp outputs. Cross-coupled Nx=4 dummies cut it to
2.5 to 8.8 mV over the corners, and the F9 test's memory at slow from 4 to 2 mV.

### Trim at one edge of the hysteresis band
The five-step search leaves the code wherever the latch's last decision held it, up to half the
band from its middle. The sequencer now walks to the band's far edge and back and sets the
middle (logic case calibration_hysteresis, within 0.65 LSB). O3 then met both offset rows in
20 of 20 samples.

### idac sign steering over 1.6 V Vce (T1)
The steering pair's bases switch rail to rail, and in the 50 ps when both are low the off
collector rises (1.93 V peak at typical in O3's trim steps). npn cascodes held it (X3) but broke
operating points at slow_cold (CI4) and, with keep-alive sinks, at fast (CI5), so they were taken
out and CI6 missed row soa at slow. T1's redesign fixes the npn bases and steers in CMOS.

### idac start-up before the clock
The error DAC took 24.7 ns to come within 1 % after a 300 ps ramp at typical, because one diode of
eight units charged a gate line shared by up to 127 sinks. With diodes of 16, 32 and 64 units the
lane's clock starts at 10 ns (1000 to 760 CPU seconds a lane run at typical, the same eye and
codes). md = 128 was slower at slow_cold.

### Slicer preamp tails at fast (open)
The preamp tails reach 1.62 to 1.65 V Vce with 786 to 900 mVppd at the slicer at fast. A 150 ohm
rsil between emitter node and tail gave 1.54 V but stopped R8's transient, and was reverted.
slicer_tcq.sp prints tail_vce_700.

### Mux-latch select sinks at 1.6 V
With fast devices and slow resistors at 0 C (X1) the npn sink under the select follower reached
1.603 V. 15 kohm rhigh sinks replace it, with the same clock-to-output times.

### Latch operating points (open)
With static clocks the latches' balanced cross-coupled pairs have three DC solutions, and ngspice
fails at typical and fast. Clocked decks converge, so every DFE deck runs with its clock.

## Clock path, dividers and demultiplexer

### One 2 GHz phase for every second stage (R3)
The plan clocked DO's 2 GHz demuxes on 2 GHz Q from one divider, which puts them on the 25 % line
at every corner, and a third divider could start in either state. One 2 GHz phase between the DE
and DO first-stage transitions clocks all four demux12_2g. Sized latches and followers give
0.35 to 0.42 of the bit at every corner (tests/review/r3_demux_timing.py).

### Error retime on 2 GHz I (second review, case 1)
Every 2 GHz edge falls within 6 to 31 ps of CK8 rising, on the error slicer's transitions. The
error stream is retimed on 4 GHz I first, then on 2 GHz I, so E[j] pairs with D[8j+6].

### clk_buf over its current budget
Two clk_buf with 2 mA followers drew 11.5 mA against 7 mA. clk_rx at 1.0 mA and followers of 1.2 mA
(slicers) and 0.7 mA (mux-latches, div2) give 6.66 mA with 258 and 292 mV per side
(benches/clk_path.sp).

### demux12_2g output swing
S0..S7 swung 190 mV per side, because the output loads were 1.57 kohm instead of 3 kohm (a wrong
width). rppd 0.5 x 5.5 um gives 300 mV (benches/demux.sp).

### Clock bench pitfalls
A PULSE source stored its first value in the 100 nF coupling, so the bench clock is a PWL starting
at its mean. A 1 ns supply ramp with AC coupling pulled clk_rx's input low, so the start-up bench
follows clk_rx's input CM. The divider bench judged from 3 ns while the bias line settles in 2 to
5 ns, and now judges from 6 ns. A load equivalent biased at VCC + 0.15 V was a sign slip.

## Converters and CMOS deserialiser

### cml2cmos first cut
A two-Vbe shift into a complementary amplifier left its input CM moving 0.55 to 0.9 V over the
corners, and at slow_cold it did not switch. One Vbe with a 0.52 divider feeds an nmos pair with a
mirror load. The L-level clock converter is AC coupled (100 fF, 10 kohm to 0.67 VDD).

### Deserialiser bench time
63 cmos_demux12 of 50 devices each made the bench 40 CPU minutes a corner, and source breakpoints
later cut the step to 0.4 ps. Latches with a weak keeper (36 devices a cell), sources without
breakpoints and a 10 ps maximum step bring it to 4.3 to 4.8 CPU minutes a corner.

### First divider edge on the S transitions
cmos_div2's output follows its clock by 0.29 ns, which put the 1 GHz edges on the S transitions.
CK2 enters its converter inverted in lane/rx_deser.spice.

### Deserialiser start at slow_cold
The whole deck found no operating point at slow_cold, so it now powers up from zero like the lane.
Its first compared word then held the CMOS trees' start-up state (36 errors), because the clock
converter toggles steadily only 5 ns after the clock starts. The first word now starts 10.5 ns
after the clock, and the bench stops unless CK2 toggles steadily a word before. The dividers'
first CK250 period is irregular, so the second edge is used.

## Model and characterisation

### S-parameters read as -198 dB
wrdata writes the frequency column before every vector, and the reader took two columns a vector.
Three columns a vector match benches/channel.py's transient within 0.01 %.

### Clamp error counted twice
A short-channel code with h1 beyond the DAC showed an open eye with a timing margin of 0, because
the bathtub took the tap's clamp error twice. The bathtub now takes only the one-LSB LMS dither.

### Best code chosen by noise
Codes 11 to 15 of the long channel lie within 0.007 UI of each other, so the best code flipped
between runs. Margins within 0.01 UI count as equal and the voltage margin decides. The model
also chooses only codes whose h1 and dLev + abs(h1) fit the DACs, and prints eth_headroom.

### Model and logic chose different codes
The logic scores the DFE-conditioned vertical eye, while the model ranked codes by timing
margin. The model's best code is now the trainable code with the largest conditioned eye.

### The whole DFE as a load
Loading the slicer buffer with all of rx_dfe made a 4 ns transient take 130 s, mostly in the ten
idacs. Each characterisation deck takes only the instances that set its figure (17 s).

### Renamed supply ports
Every trim code gave 40.2 ohm because the deck mapped only a port named vdd, and rx_afe's is
vdd12. Supplies are mapped by prefix, and the instance refuses any port that is not driven.

### Thresholds from the parts
Joint DC sweeps of slicer and DACs found their operating point or not by the path Newton took
("trouble with xbias.xqref" at fast), and a power-up check did not settle at slow_cold. The
slicer alone now gives its preamp current over its input, the DACs alone give their current
per code, and the trip point is where the two are equal (0.1 % from the earlier servo sweep).

### Noise weight that did not converge
Noise weighted by the preamp's response grew with the top of the grid, because the response
flattens above 30 GHz. The noise is integrated up to the preamp's -3 dB frequency.

### Operating-point gain against in-band gain
The cascade's 125 MHz gain missed two operating points 10 mV apart by 7.6 %, because an
operating point includes the HBTs' static self-heating. The test reads the gain 0.3 ns after a
10 mV step.

### Fine decision scan missed the boundary at fast
Every probe of the fine scan decided 0 at fast, because the boundary moves by 2 to 3 ps with the
probe's place in the sequence. The fine scan covers +-9 ps and runs again beyond its last probe
up to twice.

### Characterisation time
The fine decision scan and the sensitivity sequence ran in one 9.5 ns deck with the dividers
(290 s at slow_cold under load). The timing decks leave out the dividers and the threshold deck
keeps only the DACs it measures (223 s).

## Logic

### Reserved port name
The port `force` would not compile, because it is a SystemVerilog keyword. It is force_mux, and
the cal override is FORCE[4].

### Threshold sums and windows
Three quarters of dLev could wrap in a 9-bit sum, so the sum is 10 bits. The LMS stopped when
LMS_CFG was shortened during a window, because the counters counted up to the old mask. They now
count down and reload.

### Samples at the old threshold
The threshold reaches the slicer about three words after the LMS changes it, and dropping one
word let old samples count under the new phase. In the logic bench with the deserialiser's
latency the LMS ran away (h1 at +63). Four words are dropped after every such event, in RTL and
model.

### Recalibration at the wrong code
Offset recalibration ran at the last CTLE code tried (train_short_channel). The search now ends
by setting the chosen code. cal_fail of the first calibration also survived the recalibration
(T5), and each slicer's bit is now cleared when its calibration starts.

### Step timer expired at once
After a long step the next could time out in its first cycle, because the timer clears one
cycle after its restart. Expiry is masked while the restart is pending.

### PRBS checker locked on zeros
All-zero words satisfy both recurrences. A zero word never counts as clean, and a locked checker
that sees zeros counts 128 errors a word and unlocks.

### Lane domain timing (T4)
The lane domain missed 250 MHz by far (18 to 40 ns paths, unbuffered STA at the slow corner).
The LMS now runs in five stages, the PRBS generator is one XOR tree a bit, and ones are counted by
adder trees. rx_lms stage 1 still missed by 1.11 ns (T4).

### CTLE score
Counting misses below three quarters of dLev chose code 7 on the short channel, because every code
scores no miss on an open eye. The floor of the ones, one for each phase, measures the inner eye
edge, and within two codes of the best the smaller h1 wins. The score still tracks the vertical
eye, which grows with boost on the short channel, so the search now stops at h1's zero crossing
(T11).

### Testbench speed and hangs
cocotb's clocks cost a Python callback an edge, so tests/logic/tb_rx_logic.sv makes both clocks in
Verilog. Icarus spent 7 ms a word in the PRBS generator's part-selects, and one mask constant a bit
cut the logic bench from 953 s to 160 s. A timed-out training left vvp running, so the benches
kill the process group, and they stop on STATUS.timeout as well as done.

### LMS sign fault not caught
The planted LMS sign fault left the short channel error-free with h1 at +63. The training cases
also hold dLev and h1 within two codes of the model's cursors.

### LMS test passing on a failure
cocotb's runner returns normally when a test fails, so the LMS equality test reads the results
file and fails unless its comparison passed.

## Offset bench

### Offset bench cost
One mismatch sample first cost about 40 CPU minutes, mostly in the unused unary units of one
15-unit idac serving every use. idac_ofs (3 units), idac_h1 (7) and idac (15) share one core.
The bench now computes the trim code from trip points and the DAC's measured step (75 of 75 steps
matched), about 5 CPU minutes a sample (O3).

### Stale idac LSBs
The bench wrote its own idac parameters and missed the lane's new LSBs. It now takes IDAC_USE
from lane/gen_lane.py.

### Residual ramps that never reset the latch
In O1 the error slicer read 15.0 mV at 100 C, a bound, because the ramp's low end lay above the
slicer's down threshold. The ramps now start from plateaus beyond their ends.

### Trim and residual at different heating states
With a short lead two slicers read beyond 20 mV, because the latches' self-heating settles over the
first 5 ns and the trim ran at another time than the ramps. Every transient runs the same program
after 40 clocks at zero.

### SOA in calibration at fast
At fast CTLE1's tails reached 1.62 V and the mux-latches' XQE3 and XQE4 1.69 and 1.71 V in the
trim transient with cal set. No fix is recorded, and the offset bench has run only at typical
since.

### Operating point in place of the lead (CI time)
An operating point of the bench's deck at full supplies took 116 CPU s (true gmin stepping, after
dynamic gmin stepping failed) from nodesets of a 3 ns settling run, and failed after 340 CPU s
from zero, where the 4 ns lead costs about 40. A settling run with the clock held at zero
differential stopped on "timestep too small" at 40 and 100 ps steps, and at 20 ps at 0 C, so a
static state settled over 25 ns costs more than the lead. Starting every node from the settling
run's last state failed at the first time point. The bench keeps its lead.

### Thermal nodes started hot (CI time)
Thermal nodes started from an extrapolation of a 3 ns settling run, with an 8-clock lead, gave
sample 1's op slicer -15.8 mV at 100 C (against -9.3 mV) and down trip points above the up ones:
the static state misses the clocked heating by up to 20 %, and the rest still settles in the
ramps. Not kept.

### Residual at a settled lead (open)
An 80-clock lead (heating about 89 % settled) moved sample 1's op slicer from trim code 18 to 17
and its 100 C residual from -9.3 to -11.2 mV, over the 10 mV limit, while the untrimmed offsets
moved by 0.7 mV at most. The offset rows are met at the bench's 32-clock lead, where the heating
is about 65 % settled, and not yet in a settled state.

### One DAC reading in place of the search (CI time)
The trim code computed on a line through code 0 and one reading at the search's first code
matched 13 of the 15 codes of three samples. At code 16 the two unary units give 2.1 mV a code
against 2.0 mV at codes 18 to 24 (sample 1, op), which moves a code whose band edge lies near a
code, so the bench still reads the DAC at the five codes of the search.

### Clock edges as breakpoints (CI time)
The PULSE clock cut the time step at each of its four corners a period. The clock and the
injection programs are now B sources with pwl(), which set no breakpoints: 3713 points against
4506 in the untrimmed ramps and 2796 against 3362 at 0 C, about a fifth less CPU a transient.
Samples 1 to 3 keep their trim codes, their untrimmed offsets within 0.05 mV and their residuals
within 0.17 mV, and all 20 samples meet both rows (run O7). Four of the 20 retried a 100 C run
at 2 ps. A 4 ps step ran through at 0 C but turned om's hysteresis from +4.8 to -3.4 mV for 9 %
less CPU, so the step stays at 3 ps. The bench still costs about 5.6 CPU minutes a sample on a
busy machine, far from the 1-minute aim, because the lead, which no tried start replaces, and the
ramps set its length.

## Crossed corners

### Runs X1 to X3b
X1 found the mux-latch select sinks at 1.6 V. In X2 the dfe_loop deck lost its operating point at
fast_slow_rc and the log check read the bench's own `errors` vector as an ngspice error (the check
now matches the word Error alone). In X3 and X3b the DFE bench passes at fast_hot_low, asks h1 code
72 at slow_cold_fast_rc and prints 2060 SOA warnings from its ramp at fast_slow_rc, and the CTLE's
most boost is 12.1 and 13.0 dB.

## Trained lane repairs

### Lane logic late at 250 MHz (T4)
The lane domain missed 250 MHz at slow by 1.1 ns after the flow's buffering: rx_lms stage 1
counted, accumulated and subtracted in one CK250 cycle, and the PRBS error count was one 32-bit
saturating adder. Every word-rate register now loads with word_valid and is timed as a two-cycle
path (rtl/timing_word_rate.sdc), above and below are summed apart, the ones counter is a
carry-save tree and the error count is two registered halves. `make timing`: +0.210 ns setup at
slow, +0.008 ns hold at fast (estimate before place and route).

### First timing estimate meaningless
The first Yosys and OpenSTA estimate gave -28 ns of reset recovery and a 12.2 ns path, because ABC
buffered only its own gates, so one register drove 1,048 reset pins. ABC now buffers register
outputs (`buffer -p`); the reset tree is left to the flow.

### Word-rate LMS still late
Per-phase sums needed two 21-bit additions before the compare (-1.28 ns at slow), and the fold's
counts and the PRBS clear stayed single-cycle (-1.23 to -0.08 ns). The level and tap sums are now
accumulated directly, stage 1 only registers the sample bits, the fold's counts join a fold-edge
group and the clear has its own word-rate register.

### h1's sign flipped in tracking (T3)
LMS clipped h1 only at +-63 and code 0 maps to sign 1, so tracking dithered across zero (59 sign-pin
changes in the logic bench's case). In tracking the sign is now held and the magnitude stops at 0
with STATUS bit 14; 0 changes in 16,000 words.

### cal_fail kept through the recalibration (T5)
The bits were cleared only by TRAIN, and the model's offsets did not move with the CTLE code, so no
case could see it. Each slicer's bit is cleared as its calibration starts, and the model has a
CTLE offset per code. A first version of the case read -0.99 LSB because E- sat exactly on a trim
code and the walk's middle rounds down; E- now sits half an LSB off a code.

### Long channel trained over-equalised (T11)
The floor score kept rising with h0 past h1's zero crossing, so the search ran to code 15. It now
stops at the first code with h1 at or below zero and keeps the one of that code and the one before
with the smaller h1 (code 12 at typical, crossing at 11.9).

### Search wrapped on a mode change
The trial counter was compared for equality with a last code that moved under it. The search
records its mode and restarts once the command in flight has answered.

### OFS -32 drove -24 LSB
Negating -32 in six bits gives 32, which lights three unary units. The most negative code now
drives the largest magnitude (-31).

### LMS fault caught by a lock time-out
The LMS codes were checked only after DONE, so the planted sign fault failed on PRBS lock. h1 and
dLev are now checked against the model as the LMS step ends.

### Short channel over the slicer's range (T11)
Codes 3 to 7 drove up to 872 mVppd into the slicers at slow_cold. The short mode now searches codes
0 to 3 (at most 541 mVppd at slow_cold).

### Phase deck blind to a whole-UI slip (T7)
With each run's latency searched on its own, a sample 0.3 to 0.7 UI off read its neighbour bit
cleanly, and a 20 ps delay error passed. Both runs are now compared at one pair of latencies tied
by their read instants (66 errors in 132 bits for that error at typical).

### Slicer load's pole counted twice
The model's waveform already holds the slicer load's pole, so driving it through the buffer's
resistor into the same load added 15 to 18 ps. The source is pre-emphasised by the pole fitted from
an AC run of the load, and each run checks the delivered lag (0.1 to 0.3 ps).

### Phase deck time
At a 2 ps largest step one run took 555 s at typical, a 10 ps step stopped in the supply ramp, and
no operating point is found. The deck runs 136 bits at a 4 ps step from the supply ramp, from
the lane's own start.

### Offset bench cost (T8)
At 5 CPU minutes a sample the 20 samples could not run in CI. A per-transient retry at 2 ps, a
32-clock lead and ramps of +-24 mV bring it to about 3.8. A 20-clock lead moved om's residual at
100 C from -4.9 to -12.0 mV (self-heating still settling), three clocks a trim step read the DAC's
sign step 8 to 16 mV early, and a 4 or 5 ps step stopped at the first clock edge.

### No warning counted in idac_step (T2)
The bench's clock tails used up ngspice's five warnings before the idac's printed, and the crossed
runs masked every warning before 2 ns although the deck starts from an operating point. The deck
lifts the cap and carries no npn of its own, the count is shared in benches/spicelib.py with known
answers, and a deck that starts from an operating point masks nothing.

### idac_step with every DAC
Four idacs and two slicers found no operating point at any corner, and a 300 ps ramp start stopped
at fast in the bias reference. The bench steps the h1 and error idacs alone at a 1 ps step.

### idac sign steering over 1.6 V, third and fourth tries (T1)
The npn steering pair XQgs/XQgb reaches 1.80 to 2.03 V Vce on every sign change at every corner
(bench idac_step). Fixed bases on the output pair with an npn cascode a side and the sign
switched by lv nmos at the summing node met 1.22 to 1.30 V with no warning, and an sg13_hv_nmos
steering pair gated 0 to vcc through an hv level shifter met 1.39 to 1.52 V at every corner with
R8, F3 and F9 passing. Both lost the operating point of the R1 deck at slow (and the second the
DAC-threshold deck at fast): the kit's npn self-heating node reads NaN on the first Newton step,
and no keep-alive, nodeset or switch arrangement tried made every deck converge. The committed
cell stays, and the lane changes no code's sign while data flow.

### Gate edges of an hv nmos steering pair
Gated from vdd, the hv nmos pair needed 0.83 to 0.96 V of Vgs at 25 uA, so ge sat at 0.24 to
0.5 V and the off side stood 1.5 V above it; when both gates crossed low both sides rose toward
vcc. Gating from vcc through a level shifter fixed that, but the shifter's outputs are briefly
both low and ge collapsed until a 100 fF cmim held it. A .nodeset also acts as the initial
condition of a uic transient, so nodesets broke the power-up decks.

### Lane step across a sign (T3)
The lane's R8 step took h1 from -1 to 0 at slow (46 SOA warnings in CI6), ran the second half off
the trained code at typical and stepped 0 to 0 at fast, from a fallback to one code less and a
mid-run step. The step now keeps the trained sign, moves to ETH when h1 is within three codes of
zero, and sits in the first half only.

### Warning cap left in place in nine decks (T2)
Nine block decks and the deserialiser bench set warn=1 without lifting ngspice's cap, so the
crossed-corner runner and the deserialiser's own count read at most five warnings (deser
printed 5 at every crossing). Every such deck now lifts the cap. The deserialiser bench then
printed 133 warnings at typical, all within the first nanosecond of its supply ramp (the 4 GHz
divider's followers and the bias reference, up to 1.83 V); splitting power-up from signal there
is open (signoff/pending).

### KLU as the solver (CI time)
KLU saved 15 % of the phase deck's CPU with the same waveforms, but ngspice 45 aborted the model's
noise analyses under it and the offset bench's operating point failed in the npn13G2 thermal
limiting. Every deck is back on ngspice's default solver, as the tool notes advise; the model's
noise decks keep an explicit `option sparse`.

### Logic bench on the faults stage's path (CI time)
The 14 cases ran one after another in one Icarus process, 7.7 minutes wall, in the spec stage and
again for the planted LMS fault. Each case now runs in its own child, four at once (2.0 minutes);
the planted fault still fails five cases.

### PRBS run cost (CI time)
A third of the PRBS run's 756 CPU seconds at typical went to the 9 ns before the clock, where the
dividers ran free at 4.6 Newton iterations a 2 ps step. The clock now starts at 7 ns (the h1 DAC
is within 1 % at 6.96 ns at slow), the run is 168 UI and its largest step 3 ps. A 4 ps step cost
1.3 mV of eye at typical (model agreement 1.43 to 2.04 %), 3 ps costs 0.5 mV (1.67 %).

### Operating points in characterisation (CI time)
Every characterisation operating point failed ngspice's first Newton run before gmin stepping
found it. `option noopiter` skips that run (slow AC deck 48.7 to 32.3 CPU s, responses within
1e-4).

### Default solver in the uic decks (CI time)
The phase pair cost 575 CPU s at typical on the default solver against 410 under KLU, with the
same figures. The PRBS run and the phase decks start with uic and run no operating point or
noise analysis, the two cases where KLU fails, so those decks alone set KLU.

### Offset bench cost, second look (CI time)
A 16-clock lead moved sample 1's hot residual from 5.3 to 12.8 mV, because the latch pairs'
self-heating (time constant about 5 ns) is still settling. Steps of 4 ps and more stop on "timestep
too small" early in the run, `option temp` with `resume` applies no new temperature in ngspice 45,
and no operating point is found under KLU or quickly under Sparse. The bench stays at 32 clocks of
lead and a 3 ps step (about 4.5 CPU minutes a sample). Removing the CTLE code level shifters
moved every slicer's offset by tens of mV, a new mismatch draw, so any bench change must keep
the devices' order and count.

### idac sign steering over 1.6 V, fixed (T1)
The steering pair's bases swung rail to rail, so ge sat near 0.45 V and fell further while both
bases were low, and the off collector reached 1.80 to 2.03 V. Each base now sits on a 10 kohm
VCC divider that adds a sixth of the logic level, so the bases swing 0.1 V either side of
0.55 VCC. Bench idac_step reads 1.36 to 1.52 V with no warning at every corner and crossing.

### One fixed base over a resistor tail (T1)
With one steering base fixed, ge followed the higher base, so the tail carried 24 uA with s high
and 18.5 uA with s low, and the off device stood at up to 1.44 V. Both bases now move in opposite
directions, so ge is the same for either sign.

### An npn tail on vb (T1)
An npn tail's 6.3 kohm emitter drop ran from 0.11 V (fast, 0 C) to 0.18 V (slow, 100 C), so the
sign pair reached 1.52 V at slow and the steering device 1.50 V at fast. The tail is a resistor.

### 30 kohm base dividers (T1)
A sign change took 0.73 ns to settle within 2 % (0.46 to 0.52 ns for the old stage), and the
offset bench read 52.8 mV of unsettled trim step. 10 kohm dividers settle in 0.48 ns, at 115 uA
more from VCC an idac.

### The fourth stage's NaN (T1)
The NaN came from the first linear solve, not from one device's bias: every node read NaN in the
first gmin step even with noopiter, and the npn's self-heating limiter was only the first model
to read it. One idac at slow reproduced it only with the cmim on ge (55 mohm of series resistance
on a node otherwise held by 58 kohm). The fifth stage has no capacitor and no nodeset.

### R1 deck without an operating point (T1)
With the new stage the R1 deck found no operating point at slow_cold. It now retries from a supply
ramp and checks that the h1 idac's gate line drifts less than 1 mV from the data's start to the
end.

### DFE bench from a transient operating point (CI time)
Newton, gmin and source stepping find no operating point of the DFE loop at either slow corner,
and ngspice's default optran (100 ns steps) fails at once. The bench now starts from optran at
10 ps steps over 9 ns with clock and data held (239 and 293 CPU s at slow and slow_cold, from
399 and 435), and falls back to its supply ramp where that fails, as on the crossed-select
fault's circuit. ngspice 45's optran ramp argument fails above 0, so the supplies step on.

### B sources running away after the last bit (CI time)
Clock and data as `pwl(time, ...)` B sources set no breakpoints, where every PWL corner cut the
step to 0.1 ps. But pwl() extrapolates its last segment, and the data source ran to -15 V after
the last bit (1 error and 2593 SOA warnings at slow). A held point past the run's end fixed it.

### Deserialiser power-up warnings (T2)
Split at the clock's start, the deserialiser bench prints 0 SOA warnings with the clock at every
corner and 91 to 640 before it (peak 1.74 to 1.88 V). The divider's followers warn only under
the bench's 300 ps supply ramp, because the bias line's 2 pF lags it (none with a 3 ns ramp).
The bias reference warns because the bench's ideal 100 uA source lifts its node 0.1 V above VCC,
which a reference fed from VCC cannot do. A 12.5 ps largest step stops in the CK2 converter's
followers at slow and fast, so the bench stays at 10 ps. ngspice wrote its pause message into a
warning line, so such messages are removed before the warnings are read.

### B-source edges moved by half a step (CI time)
A B source feeding the two-pole RC edge filter ramps across a whole time step when an edge falls
between two points, so the clock's crossing moved by up to half a step (30 mV at a 3 ps step,
48 mV at 4 ps, against 3 mV for the PWL). ngspice's truncation check misses it because the filter
capacitors' few fC are under chgtol. The filter's output is now solved in closed form and given to
the B source (sources.two_pole_points), in the lane's PRBS run, its phase decks and the DFE bench.

### CI over its 30 minutes (CI time, open)
CI took 60.8 minutes in run CI8 and 47.1 in run CI9 (325 CPU minutes) after this round's cuts:
the lane's clock at 7 ns and its 3 ps step, B sources without breakpoints, the DFE bench from a
transient operating point, the logic bench's cases in parallel. What CI must run is still about
215 CPU minutes (the offset bench's 20 samples about 100, the lane's four corners about 80,
`make test` about 40), so 30 minutes on 8 cores is out of reach without cutting what CI runs;
the row stays on signoff/pending.

### CI over 240 CPU minutes (CI time, open)
Run CI14, the first with the flow inside the sign-off, took 449 CPU minutes (92.7 minutes on 8
cores), about 225 minutes on two cores against CI's 120. This round's cuts (the phase pair off
the short and 20 dB lanes, the ramp at three corners, the offset bench's B sources, shorter
review decks, the flow's routing adjustment and jemalloc) did not offset the flow. The offset
bench's 20 samples (126 CPU minutes) are the largest part, and no start tried for it or for the
lane's PRBS run held the figures (sections above). On signoff/pending as ci_time.

## Front end drawn

### Cascode nodes split by the common centroid
The first complete layout did not match its schematic (signoff extract): 14 npn13G2 against 10.
Each leg's output device and cascode are drawn as two Nx=4 halves in columns p n n p, and each
column's c2 node ran straight up from Q2's collector to Q3's emitter, so the two halves of a leg
had separate c2 nodes and LVS found four devices it could not merge. Two Metal3 straps, c2p and
c2n, now join the columns between the Q2 and Q3 rows; the rows above moved up 3.2 um for them.

### Tail resistor's far end beyond the rail
In the same run the right-hand rsil tail resistor's vss end was open: its Metal1 drop reached
y 3.5 at x 47.5 to 48.2, where the vss rail ended at x 47.0. The rail now runs to x 48.5.

### Rule errors of the first draw
The kit's deck (run_drc.py, maximal rules) found: a 0.05 um Metal1 gap where a column's ring tie
ended short of the next ring's strip (M1.b); tie cuts under the vss rail that overlapped the
rail's own Via1 arrays (V1.b); contact arrays overlapping at the corners of the bridge's guard
ring (CntB); and thick-oxide boxes of neighbouring trim switches 0.7 um apart (TGO.e, 0.86 um).
The ties end on the next strip, the rail's own cuts alone join the tie Metal2 to the rail, the
ring's sides stop at its bars, and one thick-oxide box covers the four switches.

## Temperature ramp

### Timing decks stopped on their time step away from the corner's temperature
The ramp's characterisation at 25 to 100 C stopped in the fine decision deck ("Timestep too
small", after "temperature limiting function received NaN") in mux-latch O's Nx=1 tail unit,
at typical from 50 C up and at fast from 25 C up; at fast and 75 C it stopped at 3 ps too. The
device's voltages are ordinary in a 2 ps run, so this is a numerical stop of the npn's
self-heating node at the timing decks' 4 ps largest step. The timing decks now step down to 3
and then 2 ps when a run stops on its time step, and say so; a deck that runs through at 4 ps
is unchanged (4 ps moves the CK8-to-decision delay by about 0.06 ps against 2 ps).

### Fine decision scan moved by its own probes
The first typical ramp gave a CK8-to-decision delay of 7.83 ps at 25 C where the model bench's
full characterisation gives 6.96 ps. The reduced runs started their fine scan at the 0 C
boundary instead of a coarse scan of their own, and a fine scan's result depends on its probe
set by about a picosecond, which made a false 0.014 UI step between 0 C and the rest. The fine
scan at 25 to 100 C now repeats the 0 C stimulus exactly, and gives 6.96 ps at 25 C.

## Short channel

### CTLE2's tail at 1.6 V at fast (open)
The short channel's lane at fast printed two SOA warnings, 1.6001 and 1.6002 V Vce on CTLE2's
tail Qt2, 0.24 ns after the data start (run SF1). CTLE2's emitters follow CTLE1's output, so
the short channel's larger swing at CTLE2's input carries its tails over. A short deck of the
front end, both stages, the buffer and the slicers on the short channel at fast reads 1.582 V
at codes 0 and 3 and 1.615 V at code 15 (run CTD).

A 77 ohm rppd in each tail's collector, bypassed by 1 pF of cap_cmim, drops 0.15 V and holds
CTLE2's tails at 1.445 V (code 3) and 1.472 V (code 15). Every code's boost stays within 0.1 dB
(2.3 / 13.6 dB at slow, 2.4 / 16.0 dB at slow_cold, run CT5), and the lane passes on both
channels (runs CT6, CT8, CT15). It is not in the circuit yet, because the offset bench draws its
mismatch in device order: the eight new devices move every later device's draw, and sample 1
then gives slicer O+ 58.6 mV untrimmed, beyond the trim's reach, and 24 mV at 100 C (run CT11).
The old circuit with eight dummy devices of the same kinds draws the same (run CT14). The
trim's range must first cover that spread. The lane bench's clock and data start 0.2 ns later
with the new run plan (7.2 and 7.7 ns), and with it the short channel at fast printed no warning (run L7),
so the row is met with a thin margin (CI11's warnings were 0.1 and 0.2 mV over 1.6 V).

## Sign-off runs

### Time-outs on a loaded machine (run CI10)
Run CI10 failed only where five of the offset bench's samples passed signoff's 20-minute bench
time-out and the R1 test passed the test runner's 30 minutes, while other simulations kept the
machine's load between 20 and 31. Each sample takes about 6 CPU minutes; the bench's time-out
is now 40 minutes and the runner's an hour, both only guards against a hang. Run CI11 passed.

### The flow beside CI
The logic's stock flow closes (run FL1) but costs about 95 CPU minutes, 52 minutes on two
cores, most of it in detailed routing's pin access and repair passes (4,519 violations at the
first pass, 0 after the fourth). CI took 86 minutes without it (run CI11), so the flow ran
outside CI until CI's time was cut. It is now the bench flow of the lane configuration.

## Logic flow

### Placement density and routing time (runs FL3, FL4)
A lower utilisation and density were meant to leave the router room. At 30 % and 0.45 (FL3)
the first detailed-routing pass still left 4,308 violations (4,519 at 45 % and 0.60), while
global routing filled only 26 % of Metal2 and 22 % of Metal3, so these violations do not come
from congestion. FL3 then failed after routing. The longer wires gave one antenna net, and its
diode found no free site because the fill is placed before detailed routing (DPL-0036). At
55 % and 0.70 (FL4) the first pass took 27 CPU minutes against 17 at 0.45, and the run was
stopped there. In FL5 (45 %, 0.60) the first four passes took 21.6, 16.5, 15.8 and 5.1 CPU
minutes for 4,519, 1,879, 1,725 and 44 violations left, so the second and third passes cost
nearly as much as the first whatever the count. The density stays at 45 % and 0.60, and the
flow costs about 80 CPU minutes on a loaded machine (FL5), 65 of them in detailed routing.

### Pin access in malloc (runs FL4, FL5)
Pin access runs twice, in global and in detailed routing, at 7 to 9 CPU minutes each. perf
showed about 40 % of its time in glibc's malloc and free. flow/run.sh now preloads jemalloc
where the machine has it, which cut pin access to 4.3 and 5.2 CPU minutes (FL5) with the same
routing and slack as FL1.

### Metal2 shorts beside the pins (run FL6)
The first detailed-routing pass left 4,519 violations, 1,652 shorts and 1,338 spacing faults of
them on Metal2, while global routing had filled Metal2 and Metal3 to 34 and 29 % and Metal4 and
Metal5 to 3 and 0.7 %. The congestion that mattered was beside the pins, which the global
router does not see. Metal2 and Metal3 now keep 55 % of their tracks from it (30 % before):
the first pass leaves 2,865 violations, the passes take 12.7, 11.7, 10.3 and 2.9 CPU minutes,
0 are left after the fourth, and detailed routing costs 43 CPU minutes against 65 (FL5). Setup
slack at slow is +0.172 ns and hold slack at fast +0.045 ns. Metal2 alone at 50 % left 981
violations after the third pass and was stopped.

### The flow on one thread in the sign-off (run CI14)
In CI14 the flow's detailed routing ran on one thread and the lane's spec stage took 86 minutes.
signoff sets OMP_NUM_THREADS to 1 for a bench, and nproc honours it, so flow/run.sh asked for
one core. It now asks nproc without that variable: the bench then took 15 minutes on 8 threads
with the same routing and slack (run FL7). One thread cost 47 CPU minutes against 61 on eight.

### No room for antenna diodes after routing (open)
The fill placed before detailed routing takes every free site, so the stock antenna repair
after routing can't place a diode and stops the flow. The logic at 45 % and 0.60 has no
antenna net after routing, but a change to the logic may bring one.

## Review tests

### A bench's deck simulated again
The R9 test ran benches/ctle.sp at slow and slow_cold, as bench ctle does in every sign-off
run. Its figures are now rows of that bench (r9_switch_overdrive, r9_boost_rises and
f4_boost_hole), with the code map's steps read from the deck's log by benches/ctle_post.py. The
test keeps that script's known answers and the calibration deck, which no bench runs, and went
from 55 to 3 CPU seconds (runs TR1b and TR15).

### Review decks cut to their case
The R1 deck at slow_cold finds no operating point, so it started from a supply ramp 9 ns ahead
of its 5 ns of data. It now starts from ngspice's transient operating point, as the dfe bench's
loop does, and from the ramp only where that fails too. The R1 and R3 decks sat at their 2 ps
largest step for about three fifths of their steps, so they now take the dfe bench's 3 ps. The
R8 sweep held every code for 0.6 ns on its way up to code 127, though none of them is read.
Passed at 0.1 ns all the way, code 127 read 0.3 mV low, so the last 24 codes below it still
hold 0.6 ns. The F5 test's late decision scan starts from the characterisation's coarse scan
moved by the known skew. Each figure of these tests stayed within 0.3 ps or 0.1 mV of its
earlier value (runs TR2, TR3, TR8, TR11, TR12, TR14 and TR15). The F3 threshold sweeps cover a
third of their span at the same slope, and read each full scale 0.2 to 0.7 mV (0.2 %) higher
than before (run TR5). In all, `make test` went from about 40 to 29 CPU minutes (runs TR1, TR1b
and TR15), far over the 8 it aims at: the rest is in decks that no bench runs.

Four attempts moved their figures and were undone (runs TR7, TR9, TR10, TR13 and TR16). A 100
MHz grid in the F3 and F4 gain-plan test kept every cursor within 0.1 mV but read the
worst-pattern swings 6 to 7 mV low, because its 10 ns window cuts the pulse's tail, and a sweep to 32
GHz in place of 40 moved those swings by up to 5 mV. A 3 or a 4 ps largest step raised F9's
hysteresis at slow from 8.8 to 9.5 mV, and 4 ps moved R6's extremes by up to 2 mV for little
time saved.
