# polder-lane review table

The project's own record of the design review's findings R1 to R12 (the design review of the
architecture, one round) and of the second review's cases 1 to 3: for each, the test or run
in this project that shows it, or the part of the work it waits for. Test scripts are in
tests/review/ and run by `make test` (called by CI after `signoff run`); each prints its
figure, and a miss stays in as a listed miss (tests/listed_misses.txt). Figures are quoted
in README's results table with the run that made them.

## Findings R1 to R12

| id | what the fix is here | test or run | state |
|---|---|---|---|
| R1 | mux_latch: a 2:1 mux followed by a CML latch on its own phase; crossed selects DE/DO (lane/rx_dfe.spice) | tests/review/r1_dfe_loop.py (slow, slow_cold: both phases inside the +-h1 band, wrong decisions counted); the lane PRBS (bench `lane`) | pass: 0 wrong of 72 at slow and slow_cold, loop 29.7 ps at slow (README run T1) |
| R2 | the lane bench measures the delay from the CK8 pin to the E slicer's decision (data-step search at the slicer input) and sets the bench clock from it and the model's eye centre | bench `lane`: ck_to_decision_ps, sample_offset_ui (target within 0.1 UI) | built; W1 put the sample 0.14 to 0.25 UI from the transistor eye's highest point on a flat-topped eye; the centre is now the middle of the open span (CI1 figures) |
| R3 | div2 gives 4 GHz I and Q; DE's first demux on I, DO's on Q; all four 2 GHz demuxes on one 2 GHz phase placed between the two streams' transitions (design note) | tests/review/r3_demux_timing.py (slow_cold, fast: least distance from the input's transitions, as a share of the input bit) | pass: least 0.353 (fast), 0.385 (slow_cold), 0 wrong S bits (T1) |
| R4 | mux_latch has force_a / force_b (fa, fb) inputs; rx_lane brings them out | the logic-bench case (random offsets on all five slicers, calibrated through DE, DO and SE only) | waits for the logic (next issue) |
| R5 | cml2cmos: emitter-follower shift into a 1.2 V CMOS amplifier, with its stated input range; the deser bench starts at the last 2 GHz demux12 stage and the 2 GHz div2 | bench `deser` at every corner (signoff) | 0 errors in 144 bits at typical, slow, fast (W1); slow_cold has no operating point (pending) |
| R6 | fe_darlington: cascoded output device (Vce of the Darlington's second device held by a replica-biased cascode) | tests/review/r6_fe_vce.py (largest Vce at fast, least Vce and Vbc at slow_cold, 800 mVppd in); row soa (bench `lane`) | pass: 1.45 V max at fast, 0.69 V min with Vbc 0.25 V at slow_cold (T1); row soa pending |
| R7 | the error-threshold idac is sign + 7 bits at the h1 LSB (one idac cell, 15 unary + 3 binary) | the logic-bench case where dLev + h1 exceeds the range (saturates, flags, no wrap) | DAC built; case waits for the logic |
| R8 | idac: unary upper bits (15 units of 8 LSB) under 3 binary LSBs; the lane bench steps H1 from code h1-1 to h1 (the binary-to-unary carry) mid-run | tests/review/r8_idac_step.py (largest one-code step in LSB, static, and the glitch at the worst carry); bench `lane` counts errors across the step | pass: 1.26 LSB, glitch 4.7 LSB (T1) |
| R9 | ctle_stage: CS legs to bottom plates grounded by hv nmos at Vgs = VCC; RS fixed (an emitter switch would have 0.27 V of overdrive at slow_cold) | tests/review/r9_ctle_overdrive.py; bench `ctle` (rows ctle_boost_least, ctle_boost_most at slow and slow_cold) | pass: 0.94 V least overdrive; boost 1.9 to 15.4 dB (slow), 2.0 to 18.2 dB (slow_cold) (T1, W1) |
| R10 | host and lane clock domains in the logic | the logic-bench case with the lane clock absent | waits for the logic (next issue) |
| R11 | rx_lane brings out one VCC pin per block group; the lane bench prints each group's current and the energy | bench `lane`: i_vcc_*_ma, i_vdd_ma, energy_pj_per_bit; tests/review/r11_r12_lane.py prints them against the architecture's budget | typical: 63.3 mA from VCC, 1.8 mA from VDD, 10.03 pJ/bit lane (W1); FE 15.8 mA against its 14 mA budget |
| R12 | design target at the slicer: eye >= 90 mV and >= 0.5 UI at both slow corners; offset calibration at CTLE1 (cal steers CTLE1's tail to a second pair whose bases are tied, see design notes) | bench `lane` eye figures; tests/review/r11_r12_lane.py prints the typical eye against 90 mV / 0.5 UI; the model budget table waits for the model | built for typical; slow corners and the model wait |

## Second review of the plan (cases 1 to 3)

| case | what held | what is done here | state |
|---|---|---|---|
| 1. The error stream's alignment to the data bits | held: the plan pairs no E[j] with a data bit, and the retime flip-flop on the 2 GHz clock sat on the error slicer's transitions (the clock cells' timing run puts every 2 GHz edge 6 to 31 ps after CK8 rising at the mux-latches, where the error slicer's output changes) | the error stream is retimed as DE is: a flip-flop on 4 GHz I, then one on 2 GHz I (lane/rx_dfe.spice); E[j] pairs with D[8j+6] (doc/blocks.md, "Timing conventions"); the lane bench compares SE with the bit sent at every corner (se_pairing_errors, error threshold at code 0) | fixed; W1's waveforms show SE equal to the decision on S6's UI at typical, slow and slow_cold (18 words each) |
| 2. The ramp re-centres the sampling clock at each temperature | held for the plan as written | rule for the ramp (model, not built yet): the CK8 phase is set once at the ramp's starting temperature and held; the characterised clock and data delays move the sampling point within the eye for both the tracking and the frozen margins | pending with the ramp |
| 3. Offsets are trimmed before the CTLE code that changes them is chosen | held: the CTLE's DC gain is the same at every code in this design (RS fixed, R9), so the trimmed offset does not move with the code through the gain; the CTLE's own offset can still move with the CS legs' mismatch | rule for the sequencer (logic, not built yet): repeat offset calibration at the chosen CTLE code with H1 and ETH at zero, before LMS starts and after any later code change; the offset bench includes both CTLE stages and that sequence | pending with the logic and the offset bench |
