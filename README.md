# polder-lane

polder-lane is a 16 Gb/s NRZ receiver lane, from the pad to a 128-bit word, as hard IP on
IHP SG13G2. Everything that runs at 8, 4 and 2 GHz is npn13G2 CML at 2.5 V. The converters,
the deserialiser and the logic are sg13_lv CMOS at 1.2 V. It is a pre-silicon design: every
circuit is a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice 45.

The front end is a differential Darlington with resistive shunt feedback. The feedback
network also sets the 50 ohm input termination, so no separate terminating resistor loads
the pad. The termination is trimmed by a 4-bit code (t[3:0]) through sg13_hv switches in the
feedback network, and the code is written to a register at test. Two emitter-degenerated
CTLE stages with a 4-bit boost code follow. A half-rate loop-unrolled one-tap DFE with CML
latches and one error slicer decides the data. A CML 1:4 demultiplexer makes eight 2 Gb/s
streams, and CML-to-CMOS converters with a CMOS 1:8 deserialiser give a 64-bit word at
250 MHz. The logic folds it to 128 bits at 125 MHz.

The SystemVerilog logic (rx_logic) trains the lane: slicer offset calibration, a CTLE
search, and sign-sign LMS on h1 and the data level dLev. It also checks PRBS7 and PRBS31 and
holds the registers. A Python model characterises the blocks in ngspice at each corner and
runs peak-distortion analysis with a voltage and timing budget. The lane serves a short
channel (5 dB at 8 GHz) and a long one (16 dB), selected by register.

The front end is drawn: layout/fe_darlington.py, a klayout.db script, places the kit's
devices and wires them, and every row that names the front end runs on the netlist extracted
from that layout. The other blocks are schematics. The model also runs the long channel
through a 0 to 100 C ramp with the adaptation tracking (bench ramp), and the lane bench runs
the short and 20 dB channels as well as the long one. The logic goes through the kit's stock
OpenROAD flow by flow/run.sh (`make flow`), and every `signoff run signoff/lane.toml` runs
that flow as its bench flow. signoff/pending lists everything that is open. The datasheet
(doc/datasheet.md) gives you the supplies, ports, registers, modes and every sign-off row's
figure in one place.

## Block diagram

```
 bench TX 800 mVppd, 20 ps edges, 2 x 50 ohm --100 nF-- channel RLGC (5 / 16 / 20 dB at 8 GHz)
   --> esd_pad (kit ESD + pad, 200 fF) --> fe_darlington (shunt RF, cascode; trim t[3:0], hv switches)
   --> ctle_stage 1 (cal) --> ctle_stage 2 --> slicer_buffer --+        rx_lane (52 ports)
        (CS legs on hv-grounded plates, code c[3:0])            |
   +------------------------------------------------------------+
   +-> slicer E+ (+h1), E- (-h1)  on CK  --> mux_latch E (select DO) --> DE     rx_dfe (89 ports)
   +-> slicer O+ (+h1), O- (-h1)  on CKB --> mux_latch O (select DE) --> DO
   +-> slicer error (dLev +- h1)  on CK  --> retime_ff (4 GHz I) --> retime_ff (2 GHz I) --> SE
        every slicer: offset idac + h1 or threshold idac (sign, unary upper bits, 3 binary)
 CK8 (bench, 50 ohm per leg, AC) --> clk_rx (100 ohm) --> clk_buf (slicers), clk_buf_m (mux-latches)
   --> div2 (4 GHz I, Q) --> div2_2g (2 GHz I = CK2)
 DE --> demux12 (4 GHz I) --> 2 x demux12_2g (2 GHz I) --> S0 S2 S4 S6
 DO --> demux12 (4 GHz Q) --> 2 x demux12_2g (2 GHz I) --> S1 S3 S5 S7
 S0..S7, SE, CK2 --> 10 cml2cmos --> 9 CMOS 1:8 (cmos_demux12, cmos_div2) --> D[63:0], E[7:0], CK250
 D, E, CK250 --> rx_logic (fold to 128 bits, PRBS, calibration, LMS; registers on clk_host) --> codes
 iref 100 uA (bench, 1 Mohm) --> bias --> one line vb to every tail; level_shift 1.2 V -> 2.5 V
```

Word bit 8j+k comes from Sk, sample j, and E[j] is the error decision on the UI of D[8j+6].
No subcircuit has more than 100 ports, so the bench places rx_dfe beside rx_lane. Block
interfaces, levels and the cells' notes are in doc/blocks.md.

## Ports

### rx_lane

rx_lane (lane/rx_lane.spice) holds the pads, front end, CTLEs, clock path and CML
demultiplexer. The DFE (rx_dfe) connects to it through the slicer-buffer output, the clocks
and DE/DO.

| port | direction | width | domain | meaning |
|---|---|---|---|---|
| rxp, rxn | in | 2 | pad | channel input, AC coupled at the bench |
| ck8p, ck8n | in | 2 | 8 GHz CML | half-rate clock from the bench, 50 ohm per leg, AC coupled by 100 pF per leg |
| iref | in | 1 | DC | 100 uA reference current |
| t0..t3 | in | 4 | static, 0 or VDD | termination trim code (TERM_TRIM) |
| c0..c3 | in | 4 | static, 0 or VDD | CTLE boost code |
| cal | in | 1 | static, 0 or VDD | CTLE input steered off for offset calibration |
| s0p/s0n..s7p/s7n | out | 16 | 2 GHz CML | the eight demultiplexed streams S0..S7 |
| ck2p, ck2n | out | 2 | 2 GHz CML | CK2, the 2 GHz I phase for the deserialiser |
| sbp, sbn | out | 2 | analog | slicer-buffer output to rx_dfe |
| cksp, cksn | out | 2 | 8 GHz CML | slicer clock to rx_dfe |
| ckmp, ckmn | out | 2 | 8 GHz CML | mux-latch clock to rx_dfe |
| c4ip, c4in | out | 2 | 4 GHz CML | 4 GHz I phase to the error retime |
| dep, den, dop, don | in | 4 | 8 Gb/s CML | DE and DO from rx_dfe |
| vb | out | 1 | DC | bias line to rx_dfe's tails |
| vcc_fe, vcc_eq, vcc_clk, vcc_dmx, vcc_aux | supply | 5 | 2.5 V | front end, equaliser, clock, demultiplexer, bias and level shifters |
| vdd12 | supply | 1 | 1.2 V | code levels |
| vss | supply | 1 | 0 V | ground and substrate |

### rx_logic

rx_logic (rtl/rx_logic.sv) has two clock domains: clk_host (125 MHz) for the registers and
the sequencer, and CK250 from the deserialiser for the lane side. The lane side advances once
a 128-bit word. Its registers load on CK250 only with word_valid, so their paths have two
CK250 cycles (rtl/timing_word_rate.sdc). Every code output is registered, at 0 or VDD.

| port | direction | width | domain | meaning |
|---|---|---|---|---|
| clk_host | in | 1 | - | register and sequencer clock, 125 MHz |
| rst_n | in | 1 | async | reset, synchronised into each domain |
| bus_wr, bus_rd | in | 1 each | clk_host | register write and read strobes |
| bus_addr | in | 5 | clk_host | register address |
| bus_wdata | in | 16 | clk_host | write data |
| bus_rdata | out | 16 | clk_host | read data, one cycle after bus_rd |
| ck250 | in | 1 | - | deserialiser word clock, 250 MHz |
| d | in | 64 | ck250 | data word D[63:0] |
| e | in | 8 | ck250 | error decisions E[7:0] |
| term_trim | out | 4 | clk_host | termination trim to t[3:0] |
| ctle_code | out | 4 | clk_host | CTLE code to c[3:0] |
| cal | out | 1 | clk_host | CTLE calibration steering |
| force_mux | out | 4 | clk_host | mux-latch forces {O b, O a, E b, E a} |
| ofs_s, ofs_u, ofs_b | out | 5, 15, 15 | clk_host | offset DAC of each slicer: sign, 3 unary, 3 binary bits |
| h1_s, h1_u, h1_b | out | 1, 7, 3 | ck250 | h1 DAC: sign, 7 unary, 3 binary bits |
| eth_s, eth_u, eth_b | out | 1, 15, 3 | ck250 | error threshold DAC: sign, 15 unary, 3 binary bits |
| prbs_lock | out | 1 | ck250 | PRBS checker locked |
| prbs_err | out | 1 | ck250 | 1 for a word with a PRBS error, held for the word's two CK250 cycles |
| word_valid | out | 1 | ck250 | 128-bit word valid (every second CK250 cycle); the lane side loads only with it |
| word | out | 128 | ck250 | received word |

## Registers

Registers are 16 bits wide on clk_host. A read returns the code in use, which is the
sequencer's or, where OVERRIDE selects it, the written value. Codes are two's complement. The
most negative code of H1, DLEV, ETH and OFS has no magnitude in its DAC's range and drives the
largest magnitude instead. An OFS of -32 drives -31 and reads back -32. H1, DLEV and ETH read
back the code they drive and set saturated.

| address | register | field | bits | reset | access | meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | enable | 0 | 0 | rw | lane logic enabled; 0 returns the sequencer to IDLE |
| | | mode_long | 1 | 0 | rw | long channel (CTLE search over codes 8 to 15; short: 0 to 3) |
| | | train | 2 | 0 | w, reads 0 | start training |
| | | lms_enable | 3 | 0 | rw | background LMS after DONE |
| | | prbs_select_31 | 4 | 0 | rw | PRBS31 (0: PRBS7) |
| | | prbs_check | 5 | 0 | rw | PRBS checker on, and PRBS lock required for DONE |
| | | clear | 6 | - | w | write 1 to clear the error count |
| 0x01 | TERM_TRIM | trim | 3:0 | 0 | rw | termination trim code |
| 0x02 | CTLE_CODE | code | 3:0 | 0 | rw | CTLE code, used when OVERRIDE[0] is set |
| 0x03 | H1 | code | 6:0 | 0 | rw | h1, signed; used when OVERRIDE[1] is set |
| 0x04 | DLEV | code | 7:0 | 0 | rw | dLev, signed; used when OVERRIDE[2] is set |
| 0x05 | ETH | code | 7:0 | 0 | rw | error threshold, signed; used when OVERRIDE[3] is set |
| 0x06..0x0A | OFS0..OFS4 | code | 5:0 | 0 | rw | offset code of slicer E+, E-, O+, O-, error (signed); used when OVERRIDE[4] is set |
| 0x0B | FORCE | force | 3:0 | 0 | rw | mux-latch forces {O, E}, 2 bits each: 1 selects a, 2 selects b; used when OVERRIDE[5] is set |
| | | cal | 4 | 0 | rw | CTLE calibration steering; used when OVERRIDE[6] is set |
| 0x0C | OVERRIDE | select | 6:0 | 0 | rw | one bit a code: CTLE, H1, DLEV, ETH, OFS, FORCE, cal |
| 0x0D | STATUS | state | 3:0 | 0 | r | sequencer state (below) |
| | | done | 4 | 0 | r | training done |
| | | cal_failed | 5 | 0 | r | any slicer out of its trim range |
| | | timed_out | 6 | 0 | r | a training step timed out |
| | | saturated | 7 | 0 | r | an LMS code or the error threshold reached its rail, or an override at the most negative code was clipped |
| | | lane_clock_ok | 8 | 0 | r | CK250 present at the expected rate |
| | | cal_fail | 13:9 | 0 | r | slicer out of range, one bit a slicer (E+, E-, O+, O-, error) |
| | | h1_stopped | 14 | 0 | r | in tracking after DONE, h1 reached zero and stopped there, its sign held |
| 0x0E | ERR_LO | count | 15:0 | 0 | r | PRBS error count, low half; latches the high half. The count can lag the words by one |
| 0x0F | ERR_HI | count | 15:0 | 0 | r | high half as latched by the last ERR_LO read |
| 0x10 | TIMEOUT | steps | 15:0 | 64 | rw | time-out of each training step in units of 256 clk_host cycles (64: 131 us) |
| 0x11 | LMS_CFG | decimation | 3:0 | 4 | rw | log2 of the 128-bit words in each LMS update window |
| | | stretch | 7:4 | 3 | rw | log2 of the 128-bit words the error threshold stays at dLev + h1 or dLev - h1 |

## Training

Training starts when you write CTRL with enable and train set. The sequencer (rtl/rx_sequencer.sv)
runs these states, which STATUS reports:

| state | code | what happens | ends |
|---|---|---|---|
| IDLE | 0 | nothing; codes hold | train |
| WAIT_CLOCK | 1 | waits for CK250 at the expected rate, and for the answer to any lane command still in flight | lane_clock_ok and the answer |
| CALIBRATE | 2 | cal set, each slicer forced in turn; successive approximation of its offset code from the ones count, then a walk across the latch's hysteresis band to its middle | all five slicers |
| CTLE_SEARCH | 3 | codes tried upwards in the mode's range (short 0 to 3, long 8 to 15), dLev and h1 trained from zero at each | the first code with h1 at or below zero, or the range's end |
| RECALIBRATE | 4 | offset calibration again at the chosen code | all five slicers |
| LMS | 5 | SS-LMS on h1 and dLev from zero until settled; the logic bench compares both with the model as this step ends | settled |
| PRBS_LOCK | 6 | waits for the PRBS checker when prbs_check is set | lock |
| DONE | 7 | background LMS if lms_enable is set; a new CTLE code starts RECALIBRATE | - |

The CTLE search stops at the first code whose h1 is at or below zero, so the CTLE never
over-equalises. Of that code and the one before, it keeps the one with the smaller h1, and a
tie goes to the lower code. Only when h1 never crosses zero in the mode's range does the
score decide. The score is the sum of the two floors that the error threshold finds, twice
the DFE's eye for a one. The highest score wins, and within two threshold codes of the best
the smaller h1 wins.

If mode_long changes while the sequencer is in CTLE_SEARCH, RECALIBRATE, LMS or PRBS_LOCK,
the search restarts in the new mode once the lane command in flight has answered.

In DONE, with lms_enable set, the LMS tracks with h1's sign held. A step that would take h1 across zero stops it at
0 with its sign pin unchanged, and STATUS bit 14 (h1_stopped) is set.

Each step has its own time-out (TIMEOUT x 256 clk_host cycles, 131 us by default). A step
that times out sets timed_out and returns to IDLE. A slicer whose offset is beyond its trim
range keeps its rail code, and after one time-out its cal_fail bit is set; training goes on.
Each slicer's cal_fail bit is cleared when its own calibration starts. The logic bench
(`make logic`) runs these sequences around the model file tests/cases/model_params_typical.json,
which `make model-params` writes, including a case where calibration cannot succeed. A case
listed in tests/listed_misses.txt prints as a miss when it fails, and it must come off the
list once it passes.

## Commands

You need ngspice, Icarus Verilog, Verilator, Yosys, Python 3 and `signoff`, all on the EDA
image. From a fresh clone, run these in order; each command prints its steps as it goes.

| command | what it does | time |
|---|---|---|
| `make setup` | installs the Python packages of requirements.txt (every target does it first) | |
| `make test` | known-answer tests, the logic's lint, LMS equality, PRBS count and timing (no negative slack), the review tests, each with its wall and CPU time and the CPU total; `TEST_JOBS=N` limits the parallel runs | about 29 CPU minutes (TR15, a loaded machine) |
| `make model` | the model bench at typical: block characterisation, peak distortion, budget | about 3 CPU minutes |
| `make lane` | the transistor lane at typical: characterisation, model, RTL training, PRBS7 run with the phase pair beside it, comparison | about 12 minutes, 18 CPU minutes (L6) |
| `make plots` | every plot in doc/img from one run: the last `make lane` by default, or the run folder PLOT_DIR named PLOT_RUN, at the corners PLOT_CORNERS | a few minutes |
| `make logic` | the logic bench around the model file | about 3 minutes |
| `make model-params` | the model file that the logic bench reads (tests/cases/model_params_typical.json) and the bathtub plot, from one model run at typical | about 3 CPU minutes |
| `make build` | regenerates the channel and hierarchy netlists | |
| `make layout` | draws the front end: build/layout/fe_darlington.gds from layout/fe_darlington.py (the GDS is never committed) | seconds |
| `make extract` | the front end's extracted netlist, build/extracted/fe_darlington.spice (`signoff extract`), which the tests and block decks simulate in place of its schematic | seconds |
| `make layout-plot` | redraws doc/img/fe_layout.png from the GDS | seconds |
| `make signoff` | `signoff run` on both configurations; it takes every core | about 63 minutes and 451 CPU minutes on 8 cores (CI15, `.ci/run` with `make test` beside it) |
| `make test-run` | the tests that read the last whole signoff run (tests/run/); run it after `make signoff` | |
| `make offset` | `signoff sim` of bench offset of signoff/lane.toml: its 20 mismatch samples at typical, as every signoff run judges them | about 5.6 CPU minutes a sample (O7, 8 cores busy) |
| `make timing` | the logic's timing before layout: Yosys on sg13g2_stdcell, OpenSTA at the slow and fast Liberty with a 5 % derate and ideal clocks; prints the cell area and the worst setup and hold slack at each | |
| `make ramp` | the ramp bench at SIM_CORNER (typical by default): the long channel's model through 0 to 100 C over 10 ms, codes tracking and frozen, and doc/img/ramp_CORNER.png | about 9 CPU minutes |
| `make flow` | the logic through the stock OpenROAD flow at slow and fast (flow/run.sh, bench flow of signoff/lane.toml, part of every sign-off run), on every core unless NUM_CORES says otherwise | about 63 CPU minutes idle (FL2), 80 on a loaded machine (FL5) |
| `make lane-corners` | longer sweep: the lane bench at every corner, one after another, each result in doc/sweeps/ | |
| `make crossed` | longer sweep: each block's shortest bench at the crossed corners | |

Every target that simulates the front end draws it first; `make test` also extracts it.
`make model` and `make lane` run the bench through `signoff sim` and show the bench's log
(build/signoff/lane.sim.BENCH/spec/BENCH/typical/command.log) as it is written. Set
SIM_CORNER to run another corner. The project's tests are `make test` on any clone, and
`make test-run` after a whole signoff run. CI (`.ci/run`) installs what it uses, rebuilds the
generated netlists, draws the front end and starts `make test` beside `signoff run` on every configuration in
signoff/. After the sign-off it runs `make test-run`, prints the output of `make test` and
signoff/pending, and its last lines give its own CPU time, user and system, for the script
and for everything it ran.

## Sign-off

The project needs `signoff`, which is installed on the EDA image (`signoff help`). It is
the project's sign-off: it runs the benches at the typical, slow, slow_cold and fast corners
and holds each figure to the specification's locked rows and to the project's own rows (the
DFE deciding a closed eye, the error threshold's reach). Its last line is the verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending.

## Results

Each run named here is defined in doc/runs.md. Figures are from ngspice on the transistor
circuits, from the model, or from the channel models alone, as the source column says. "FE
extracted" marks a run with the front end's extracted netlist and the other blocks as
schematics. A transistor run proves no low error rate,
so the bits simulated are given. A margin from the model is an estimate that assumes the
front end's and the slicer preamp's .noise carried to the slicer, the trimmed offset at the
specification's 10 mV bound and 300 fs rms of clock jitter. No compliance with any standard is
claimed, and the channels are the project's own models.

| what | typical | slow | slow_cold | fast | limit or target | source | run |
|---|---|---|---|---|---|---|---|
| PRBS7 errors at S0..S7, long channel | 0 | 0 | 0 | 0 | 0 | schematic, FE extracted | CI14, bench lane |
| bits compared | 136 | 136 | 136 | 144 | >= 127 | schematic, FE extracted | CI14, bench lane |
| DFE-conditioned eye height at the slicer input, long channel (mV) | 224 | 263 | 206 | 186 | >= 40 at the slow corners | schematic, FE extracted | CI14, bench lane |
| DFE-conditioned eye width (UI) | 0.83 | 0.84 | 0.78 | 0.83 | >= 0.35 at the slow corners | schematic, FE extracted | CI14, bench lane |
| eye height without the DFE term (mV) | 223 | 262 | 210 | 186 | printed (F2) | schematic, FE extracted | CI14, bench lane |
| model pattern eye against the transistor eye (%) | 0.8 | 0.9 | 4.6 | 2.4 | <= 20 | model and schematic, FE extracted | CI14, bench lane |
| npn13G2 SOA warnings with signal | 0 | 0 | 0 | 0 | 0 | schematic, FE extracted | CI14, bench lane |
| phase runs at the placed phase -/+ (half the eye width - 0.1 UI): errors in bits | 0, 0 in 133 | 0, 0 in 133 | 0, 0 in 133 | 0, 0 in 133 | 0, >= 127 bits | schematic, FE extracted on the model's slicer input | CI14, bench lane (T7) |
| offset applied to the phase runs (UI) | 0.314 | 0.306 | 0.314 | 0.314 | - | model | CI14, bench lane |
| SE against bit 8j+6 at ETH code 0: errors in words | 0 in 8 | 0 in 8 | 0 in 8 | 0 in 8 | 0 | schematic, FE extracted | CI14, bench lane (T6) |
| trained CTLE code | 12 | 14 | 8 | 14 | - | RTL on the model | CI14, bench lane |
| trained h1 code | -2 | 1 | 2 | 0 | - | RTL on the model | CI14, bench lane |
| trained dLev code | 48 | 52 | 48 | 43 | - | RTL on the model | CI14, bench lane |
| trained error threshold code | 50 | 51 | 46 | 43 | - | RTL on the model | CI14, bench lane |
| sample position against the transistor eye's centre (UI) | -0.008 | -0.019 | -0.038 | -0.011 | within 0.1 (R2) | schematic, FE extracted | CI14, bench lane |
| lane energy, VCC and VDD (pJ/bit) | 10.70 | 9.84 | 9.43 | 11.94 | - | schematic, FE extracted | CI14, bench lane |
| lane and deserialiser energy (pJ/bit) | 11.44 | | | | <= 12 (stretch 8) | schematic, FE extracted | CI14, goal energy_pj_per_bit |
| VDD current against the cells' expected sum (mA) | 3.484 / 3.477 | 3.423 / 3.440 | 3.313 / 3.310 | 3.670 / 3.656 | within 3 % (T10) | schematic, FE extracted | CI14, bench lane |
| error slicer's switching level against its code's threshold (mV) | 140 / 147 | 175 / 163 | 130 / 132 | 114 / 122 | - (open, on signoff/pending) | schematic, FE extracted | CI14, bench lane |
| timing margin at 1e-12, short channel (UI) | 0.81 | 0.81 | 0.78 | 0.79 | >= 0.2 | model estimate | CI14, bench model |
| timing margin at 1e-12, long channel (UI) | 0.59 | 0.56 | 0.61 | 0.53 | - | model estimate | CI14, bench model |
| noise at the slicer, front end and slicer preamp, long channel (mV rms) | 2.01 | 1.97 | 2.12 | 1.98 | - | model (.noise) | CI14, bench model |
| error DAC headroom over dLev + abs(h1), short channel (mV) | 166 | 171 | 94 | 193 | >= 0 at the slow corners | model | CI14, bench model |
| error DAC headroom, long channel (mV) | 177 | 206 | 97 | 213 | >= 0 at the slow corners | model | CI14, bench model |
| DFE deciding a closed eye (h1 = 1.3 h0): errors in bits | | 0 in 130 | 0 in 130 | | 0, >= 127 bits | schematic | CI14, bench dfe |
| same bench: eye without / with the DFE (mV) | | -130 / 196 | -129 / 199 | | - | schematic | CI14, bench dfe |
| deserialiser PRBS7 errors in bits | 0 in 144 | 0 in 144 | 0 in 144 | 0 in 144 | 0, >= 127 bits | schematic | CI14, bench deser |
| deserialiser npn SOA warnings with the clock / before it | 0 / 133 | 0 / 93 | 0 / 113 | 0 / 640 | - (power-up under the bench's 300 ps ramp, design notes) | schematic | CI14, bench deser |
| deserialiser energy (pJ/bit) | 0.74 | 0.59 | 0.56 | 0.93 | - | schematic | CI14, bench deser |
| termination after trim at 25 C, lowest and highest of the four corners (ohm) | 48.7 to 49.8 at 0 C | 51.4 to 52.9 at 100 C | | | 45 to 55 | schematic, FE extracted | CI14, bench term |
| return loss at the pad, 0.1 to 8 GHz (dB) | 17.3 | 15.7 | 18.1 | 15.2 | >= 8 | schematic, FE extracted | CI14, bench rl (and frontend's return_loss_extracted) |
| CTLE boost at 8 GHz, least / most code (dB) | | 2.2 / 13.6 | 2.3 / 15.9 | | <= 3 / >= 13 | schematic, FE extracted | CI14, bench ctle |
| largest idac Vce through sign steps (V) | 1.43 | 1.36 | 1.39 | 1.52 | <= 1.6 (T1) | schematic | CI14, bench idac_step |
| SOA warnings in the same run | 0 | 0 | 0 | 0 | 0 | schematic | CI14, bench idac_step |
| short channel in short mode: PRBS7 errors in bits | 0 in 144 | 0 in 144 | 0 in 144 | 0 in 144 | 0, >= 127 bits | schematic, FE extracted | CI14, bench lane_short |
| short channel: trained CTLE / h1 code | 2 / 2 | 2 / 0 | 1 / 0 | 3 / 1 | - | RTL on the model | CI14, bench lane_short |
| short channel: DFE-conditioned eye (mV, UI) | 278, 0.91 | 323, 0.92 | 280, 0.92 | 253, 0.92 | - | schematic, FE extracted | CI14, bench lane_short |
| short channel: model eye against the transistor eye (%) | 5.4 | 7.4 | 11.6 | 3.4 | <= 20 (T14) | model and schematic, FE extracted | CI14, bench lane_short |
| short channel: npn13G2 SOA warnings with signal | 0 | 0 | 0 | 0 | 0 (met at fast with a thin margin: CI11's run was 0.2 mV over 1.6 V, design notes) | schematic, FE extracted | CI14, bench lane_short |
| least timing margin at 1e-12 over the 0 to 100 C ramp, codes tracking / frozen (UI) | 0.36 / 0.23 | 0.38 / 0.25 | - (slow's run) | 0.33 / 0.22 | >= 0.2 / printed (stretch) | model estimate | CI14, bench ramp |

| what | figure | limit | source | run |
|---|---|---|---|---|
| slicer offset after trim, worst of five slicers over 20 samples, 0 C / 100 C | 6.7 / 9.5 mV (1.4 to 6.7 and 2.8 to 9.5 mV a sample) | <= 10 | schematic, fixed-seed mismatch at typical | CI14, bench offset |
| channel loss at 8 GHz, short / long / 20 dB | 5.25 / 16.25 / 20.25 dB | 5 to 5.5 / 16 to 16.5 / 20 to 20.5 | channel model | CI14, bench channel |
| logic bench: failures, cases, unknown outputs | 0, 14, 0 | 0, >= 6, 0 | RTL in Icarus on the model at typical | CI14, bench logic |
| logic timing before place and route, worst setup / hold | slow +0.210 / +0.153 ns, fast +2.350 / +0.008 ns | >= 0 (estimate before the flow) | Yosys and OpenSTA, 5 % derate, ideal clocks | TM1, `make timing` |
| the logic through the stock OpenROAD flow: route violations, worst setup / hold slack | 0; slow +0.172 / +0.111 ns, fast +1.856 / +0.045 ns | 0, >= 0 (rows flow_*) | ORFS on sg13g2_stdcell, 5 % derate, propagated clocks | CI14, bench flow |
| short channel at slow_cold: errors, eye against the model | 0 in 176 bits, 275 mV against 307 mV (11.6 %) | <= 20 % | schematic | S1 (outside CI) |
| 20 dB channel at typical: errors, eye with / without the DFE, trained CTLE / h1 code | 0 in 136 bits, 166 / 165 mV, 14 / +6 | stretch | schematic, FE extracted | CI14, bench lane_20db |
| planted faults caught | 4 of 4: in lane, the mux-latch selects crossed (bench dfe), the CTLE's MSB plate (the error DAC's reach), the LMS's h1 step swapped (the logic bench's LMS check); in frontend, the e2p strap's jog drawn onto e2n (LVS) | every fault | schematic, RTL and layout | CI14 |
| CI time | 62.8 min on 8 cores (frontend 0.4 min, lane's spec stage 55.4 min with the flow on every core, its faults stage 6.1 min, `make test` beside them), 451.2 CPU minutes (447.2 user, 4.0 system, from `time` around `.ci/run`); about 226 min on two cores, CPU-bound | 30 min aim on 8 cores, 240 CPU minutes for two cores (both missed, on signoff/pending); CI's 120 min | - | CI15 |

The slicers' offset rows are met in all 20 samples of CI14, with no SOA warning after the
bench's power-up in any sample (T1). They are met at the offset bench's 32-clock lead, where
the latches' self-heating is about 65 % settled: with an 80-clock lead one sample reads
-11.2 mV at 100 C (run O6), which stands on signoff/pending. The long channel's training stops
where h1 crosses zero, which is why the eyes with and without the DFE term agree; the DFE bench
still shows the DFE deciding an eye that is closed without it. The lane's clock and data start
at 7.2 and 7.7 ns, and the run's length and code phases follow the peak of the model's pulse
through the channel, so a channel with 1 or 2 ns more delay still gives at least 127 compared
bits (B12). The phase pair runs on the long channel only, where its rows judge it.

## The drawn front end

layout/fe_darlington.py draws fe_darlington with the kit's PCells and hand-placed wires (`make
layout`; doc/blocks.md under fe_darlington gives the floorplan). Each leg's output device,
cascode, emitter resistor and load are split in two and drawn in columns p n n p on a common
centroid, the trim bridge sits between the emitter straps with equal wire to both, and every
npn13G2 has its own substrate ring tied to vss. signoff/frontend.toml checks the layout: DRC
with the kit's deck, LVS, extraction (capacitance only), return loss on the extracted netlist at
every corner, and the planted layout fault (the e2p strap's jog drawn onto e2n), which LVS
catches. In signoff/lane.toml the same cell has its layout key, so every lane row runs on the
extracted front end with the other blocks as schematics.

| what | schematic | extracted | source | run |
|---|---|---|---|---|
| area | - | 10,402 um^2 (128 x 81 um) | layout | CI11, frontend |
| wiring capacitance, whole cell | 36 fF of estimates | 354 fF | extraction | CI11, frontend |
| wiring on inp, inn / e2p, e2n / outp, outn (fF) | 0 / 4.5 / 4.5 | 4.7, 4.9 / 33.9, 35.9 / 28.1, 27.4 | extraction | EX1 |
| front end bandwidth, typical / slow_cold (GHz) | 58.5 / 42.0 | 37.9 / 28.6 | schematic, extracted front end | FA1 |
| return loss at the pad, typical / slow / slow_cold / fast (dB) | 16.6 / 16.2 / 17.9 / 14.8 | 17.3 / 15.7 / 18.1 / 15.2 | schematic, extracted front end | CI9, CI11 |
| long channel's DFE-conditioned eye, typical / slow / slow_cold / fast (mV) | 222 / 259 / 225 / 185 | 224 / 263 / 206 / 186 | schematic, extracted front end | CI9, CI11 |

The extra wiring on the output and emitter straps lowers the front end's own bandwidth, but it
stays far above 8 GHz, and the input's wiring is small beside the pad's 200 fF.

## Plots

`make plots` redraws every plot from one run and prints the run's name. By default it reads
the last `make lane` at typical. The plots below were redrawn from run CI11 with `make plots
PLOT_DIR=<CI11's build/signoff/lane> PLOT_RUN=CI11 PLOT_CORNERS="typical slow_cold"`.

| plot | what | source | run |
|---|---|---|---|
| doc/img/channel_loss.png | loss of the three channels | channel models | CI11, `make plots` |
| doc/img/eye_typical.png, eye_slow_cold.png | DFE-conditioned eye at the slicer input, long channel | schematic, FE extracted | CI11, bench lane |
| doc/img/pulse_typical.png, pulse_slow_cold.png | the model's pulse against a fit to the PRBS run | model and schematic, FE extracted | CI11, bench lane |
| doc/img/bathtub_long_typical.png | bathtub of the long channel at each code | model estimate | CI11, bench lane at typical |
| doc/img/training_typical.png | rx_logic trained on the model at typical: h1, error threshold, CTLE code | RTL in Icarus on the model | CI11's model at typical |
| doc/img/ramp_typical.png | h1, dLev and the timing margin through the 0 to 100 C ramp, codes tracking and frozen | model estimate | CI11, bench ramp at typical |
| doc/img/fe_layout.png | the front end's layout | layout/fe_darlington.py | `make layout-plot` on b61cde1 |
| doc/img/phase_slow.png | the model's eye against sampling phase, with the two phase runs | schematic on the model's slicer input | P1 |

## Crossed corners

Each block's shortest bench also ran at three crossings of the specification's ranges that no
locked corner covers: fast devices at 100 C with low supplies, slow devices with fast resistors
and capacitors at 0 C, and fast devices with slow resistors and capacitors at 0 C (run X4,
schematic with the front end's schematic too, before it was drawn, outside CI; the generated
table is doc/crossed-corners.md; `make crossed` now runs on the extracted front end). Every
bench passes at every crossing except these, which stand on signoff/pending:

- The CTLE's most boost falls to 12.1 dB (fast, 100 C, low supplies) and 13.0 dB (slow devices,
  fast resistors and capacitors), under the 13 dB that the specification holds at the slow
  corner.
- The DFE bench asks an h1 code of 72, beyond the DAC's 63, with slow devices and fast
  resistors and capacitors. The dfe_loop deck finds no operating point at both 0 C crossings.
- The div2, demux and deserialiser decks print SOA warnings at the two 0 C crossings (328 to
  3081 in div2, 133 in demux, 43 with the clock in the deserialiser bench). Run X3 masked them
  before the warning cap was lifted everywhere (T2); they are not analysed yet.
- idac_step passes at every crossing with the new sign stage (1.38 to 1.47 V, T1).

## Repository

| folder | contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE subcircuits |
| lane/ | the hierarchy netlists, generated by lane/gen_lane.py and lane/gen_rx_deser.py |
| channel/ | the coupled RLGC ladders, generated by channel/gen_channel.py |
| rtl/ | rx_logic and its modules |
| model/ | block characterisation, pulses, peak distortion, budget and bathtub, the SS-LMS, the lane's waveform measurements (measure.py) |
| benches/ | block decks, the lane and model bench (lane.py) with its run plan (lane_plan.py), the phase deck, the DFE, deserialiser, offset, logic and flow benches, and the ngspice runner (spicelib.py) |
| tests/ | unit/ (known answers), review/ (one test a review finding), run/ (tests of the last signoff run), logic/, faults/, cases/ |
| layout/ | fe_darlington.py (the front end's layout script) and plot_layout.py |
| flow/ | the logic's stock OpenROAD flow: run.sh, its config.mk, SDC and Tcl hooks |
| signoff/ | lane.toml, frontend.toml, the locked limits, pending |
| doc/ | datasheet.md, blocks.md, runs.md, design_review.rst, design-notes.md, crossed-corners.md, img/ |
