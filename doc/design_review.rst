Design review
=============

This table keeps the findings of the design review of the architecture (R1 to R12), the
cases of the second review of the plan (C1 to C3), the findings of the review of the first
lane (F1 to F13), those of the review of the trained lane (T1 to T14) and those of the
review of the drawn front end and the built specification (B1 to B12, of which only B12 is
repaired yet, so only B12 has a row). Each row gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it. Severity is *high* where the lane would fail a row
of the specification or lose data, *medium* where a figure would be wrong or a margin thin,
and *low* where only a bench or a document was wrong. Results are in README, with the run
that made each figure, and the runs are defined in doc/runs.md. "To be run" marks a test or
run that is built but has no recorded run yet. A test that still misses is a listed miss (tests/listed_misses.txt)
and its row stays in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - The two speculation muxes selected each other with no latch between, so DE and DO
       locked to each other inside the +-h1 band.
     - high
     - mux_latch is a 2:1 mux followed by a CML latch on its own phase, selects crossed
       (E by DO, O by DE).
     - tests/review/r1_dfe_loop.py (slow, slow_cold); bench ``dfe``; bench ``lane``
   * - R2
     - The bench clock came from the model's eye centre alone, so samples sat at the eye's
       edge.
     - high
     - The CK8-pin-to-decision delay is characterised at the corner and subtracted; the lane
       bench prints the sample position against the transistor eye's centre.
     - bench ``model`` (ck8_to_decision); bench ``lane`` (sample_offset_ui);
       tests/unit/test_position.py
   * - R3
     - One 4 GHz phase clocked the demultiplexers of DE and DO, 62.5 ps apart.
     - high
     - div2 gives I and Q; DE's first stage on I, DO's on Q, all 2 GHz stages on one 2 GHz
       phase between the two streams' transitions.
     - tests/review/r3_demux_timing.py (slow_cold, fast)
   * - R4
     - Offset calibration saw only the slicer each mux selected.
     - high
     - force_a and force_b on each mux_latch from the FORCE register; the model exposes only
       DE, DO and SE.
     - bench ``logic``, case calibration_random_offsets
   * - R5
     - The CML outputs sit near 2.35 V with no level shift to the 1.2 V converters.
     - high
     - cml2cmos has an emitter-follower shift; the deserialiser bench starts at the last
       demux12 and the 2 GHz div2.
     - bench ``deser`` at every corner
   * - R6
     - The plain Darlington put Vce above 1.6 V at DC.
     - high
     - Cascoded output device, pseudo-differential with emitter degeneration.
     - tests/review/r6_fe_vce.py; row soa
   * - R7
     - The error-threshold DAC could not reach dLev + h1, and sign-magnitude codes wrap.
     - high
     - Error threshold and DLEV sign + 7 at the h1 LSB, H1 sign + 6, saturating arithmetic with
       a flag.
     - bench ``logic``, case threshold_saturates; tests/review/f3_thresholds.py
   * - R8
     - A binary DAC glitches by half its range at a carry while LMS moves H1.
     - high
     - Unary upper bits, codes retimed together; the lane bench steps H1 across a carry.
     - tests/review/r8_idac_step.py; bench ``logic``, case h1_carry_step; bench ``lane``
   * - R9
     - hv switches on the CTLE emitters had 0.1 to 0.45 V of overdrive.
     - high
     - CS legs to bottom plates grounded by hv nmos at Vgs = VCC; RS fixed.
     - bench ``ctle``, rows r9_switch_overdrive (slow_cold), r9_boost_rises,
       ctle_boost_least and ctle_boost_most (slow, slow_cold);
       tests/review/r9_ctle_overdrive.py (the bench's step figures on known code maps;
       CTLE1 in calibration at fast and slow_cold)
   * - R10
     - With no lane clock no time-out fired and no register could be written.
     - high
     - Host domain on clk_host with the registers, sequencer, time-outs and lane-clock
       monitor; lane domain apart, synchronisers between.
     - bench ``logic``, case lane_clock_absent
   * - R11
     - The energy table disagreed with its own currents.
     - medium
     - Table rebuilt from currents; the lane bench prints each supply group's current.
     - bench ``lane`` (i_vcc_*_ma, energy_pj_per_bit); tests/run/r11_r12_lane.py
   * - R12
     - A 40 mV eye cannot give 0.2 UI at 1e-12.
     - high
     - Design target 90 mV and 0.5 UI at both slow corners; residual offset <= 3 mV designed;
       calibration with CTLE1's input pair steered off.
     - bench ``lane`` at slow and slow_cold; bench ``model`` (budget terms);
       tests/run/r11_r12_lane.py
   * - C1
     - The error stream's retime flip-flop on 2 GHz sat on the error slicer's transitions, and
       no E[j] was paired with a data bit.
     - high
     - The error stream is retimed on 4 GHz I, then on 2 GHz I; E[j] pairs with D[8j+6].
     - bench ``lane`` (se_pairing_errors); model/lane_words.py
   * - C2
     - A ramp that re-centres the sampling clock at each temperature hides the timing drift.
     - medium
     - The CK8 phase is set once at the ramp's start and held.
     - the ramp (not built yet; signoff/pending margin_ramp)
   * - C3
     - Offsets were trimmed before the CTLE code that changes them was chosen.
     - medium
     - The sequencer calibrates again at the chosen CTLE code with H1 and ETH at zero, and
       after any later code change.
     - bench ``logic`` (training cases); bench ``offset`` (both CTLE stages in the chain)
   * - F1
     - On an instance line of more than 100 nodes ngspice renamed the 1.2 V net to
       ``{vdd}``: no DAC, trim or CTLE code reached a circuit in any lane run.
     - high
     - rx_lane holds the bias, front end, clock and demultiplexer (52 ports) and rx_dfe
       stands beside it (89 ports); inside lane/ the supplies are vcc25 and vdd12. The lane
       bench stops on a ``{`` in the expanded node names and prints the VDD current against
       the cells' expected sum, each 1.2 V cell solved alone at its codes. The PRBS run's clock
       starts at 24 ns, once the idacs' gate lines have charged (CI2: 2.75 against 2.76 mA at
       typical).
     - tests/review/f1_netlists.py; bench ``lane`` (listing guard, i_vdd_ma,
       i_vdd_expected_ma); row soa
   * - F2
     - The DFE never decided: the eye was open without it.
     - high
     - A short DFE bench whose no-DFE eye is closed (h1 above h0); the lane prints the eye
       without the DFE beside the conditioned eye.
     - bench ``dfe`` (rows dfe_errors, dfe_bits); fault mux_select_crossed
   * - F3
     - The gain plan was 6 dB high: h0 350 mV at the slicer, beyond the error DAC's reach.
     - high
     - CTLE stages at -2 dB DC gain, slicer buffer lowered; error DAC full scale above
       h0 + abs(h1).
     - tests/review/f3_f4_gain_plan.py; tests/review/f3_thresholds.py; bench ``model``
       (eth_headroom_long_mv); bench ``logic``
   * - F4
     - The CTLE code map had a 7.7 dB hole between codes 7 and 8.
     - high
     - CS legs weighted 1, 2, 4, 7.5 units; the long codes run from under- to over-equalised.
     - bench ``ctle`` (every code's boost), row f4_boost_hole (slow, slow_cold);
       tests/review/r9_ctle_overdrive.py (the 7.7 dB hole read by the bench's post
       script); tests/review/f3_f4_gain_plan.py
   * - F5
     - Row model_agreement compared the transistor lane with itself.
     - high
     - The model's pulse comes from block characterisation at the corner cascaded with the
       channel's two-port; the transistor pulse, for plots, is a fit to the PRBS run.
     - bench ``lane`` (eye_height_error_pct); tests/review/f5_characterise.py;
       tests/review/f5_model_known_answers.py; tests/unit/test_pulse.py
   * - F6
     - The sample-position figure could not see a wrong clock-to-decision delay.
     - medium
     - The sampling instant is read from the PRBS run's own clock pins plus the slicer's
       characterised pin-to-decision delay, against the transistor eye's centre.
     - tests/unit/test_position.py; tests/review/f5_characterise.py (a shifted clock moves
       the delay)
   * - F7
     - Typical codes and a typical coupling charge stood in at every corner.
     - medium
     - The trim code is searched at 25 C at each corner's process (as at test), the other
       codes come from the logic trained on the model at the corner, and the coupling
       capacitors start at the front end's characterised input common mode.
     - benches ``rl``, ``term`` (trim_code, input_cm_v); bench ``lane`` (codes used)
   * - F8
     - CTLE1's tails reached Vce 1.69 V in calibration at fast.
     - medium
     - 77 ohm in each steering emitter.
     - benches/ctle_cal.sp; tests/review/r9_ctle_overdrive.py; bench ``offset`` (soa_warnings)
   * - F9
     - The slicer's 10 to 20 mV of memory came from self-heating.
     - medium
     - Track and hold pairs at Nx=2. Most of the memory turned out to be electrical (the
       track pair's Cbc kicking the held decision into the preamp outputs): neutralising
       dummies cut the hysteresis on slow ramps at slow from 19.6 to 8.2 mV and the memory
       after a long run from 4 to 2 mV; the calibration trims to the middle of what is left
       (offset rows met in run O3, outside CI).
     - tests/review/f9_slicer_memory.py (memory and ramp hysteresis at slow); bench
       ``offset`` (hysteresis_mv); logic case calibration_hysteresis
   * - F10
     - Rows left pending on a run made outside signoff.
     - medium
     - A row leaves signoff/pending only on a whole ``signoff run`` that shows it met.
     - CI (``signoff run`` on every configuration)
   * - F11
     - The review tests read stale figures, tested R12 at typical and counted misses as
       passes; no known-answer tests.
     - medium
     - Tests read only the current run and fail when it is missing; R12 at both slow
       corners; misses printed apart; known-answer tests of the bit comparison, the eye, the
       pulse fit and the R2 figure.
     - tests/run_tests.py; tests/unit/; tests/run/r11_r12_lane.py
   * - F12
     - CI could not fit its limit: four whole-lane runs a corner.
     - high
     - The whole lane runs once a corner (the PRBS run); pulses, delays and thresholds come
       from block characterisation. Per-use idacs, a DFE bench read at DE and DO and a
       deserialiser bench without source breakpoints cut CI to 157 CPU minutes (CI2); the
       idacs' faster start-up moved the lane's clock from 24 to 10 ns. CI4: 174 CPU minutes,
       about 87 minutes on 2 cores and 34.9 on 8, over the 30-minute aim; the offset bench
       stays a longer sweep.
     - CI's measured time in README
   * - F13
     - The bench windows assumed the project's own channel delay.
     - medium
     - Windows from the channel's own delay; a pulse outside its window stops the bench.
     - tests/review/f5_model_known_answers.py; tests/unit/test_guards.py
   * - T1
     - The idac's sign steering overstressed its npn pair on every sign change at every
       corner: bases switched rail to rail coupled through Cbc into the collectors (2.01 V
       Vce at fast, 1.98 V at slow_cold, 1.77 V at slow).
     - high
     - The steering pair's bases sit on 10 kohm dividers from VCC and swing 0.1 V either
       side of 0.55 VCC, so ge stays one Vbe under them and the off collector stays under
       1.5 V. The stage has no capacitor and no nodeset, and every node has a DC path. Four
       earlier stages (npn cascodes, keep-alives, CMOS sign switches, an hv nmos pair) are in
       the design notes; the R1 deck starts from a supply ramp where it finds no operating
       point.
     - bench ``idac_step`` rows idac_sign_vce and idac_sign_warnings met: 1.43 / 1.36 /
       1.39 / 1.52 V, 0 warnings (run CI9); the three crossings 1.38 to 1.47 V (run X4);
       R1, R8, F3 and F9 pass in ``make test`` (run CI9); the offset bench prints 0 SOA
       warnings in every sample, and row soa holds at every corner (run CI9)
   * - T2
     - The project's own checks hid T1: ngspice's warning cap was used up by the bench's
       clock tails, a power-up mask dropped the idac's warnings, and no Vce figure had a
       bound.
     - medium
     - idac_step lifts the cap, carries no npn of its own and masks nothing; the warning
       count is shared in benches/spicelib.py; the crossed-corner runner masks nothing in
       a deck that starts from an operating point; both idac figures have rows.
     - tests/unit/test_soa_count.py (a 2 V deck counts 60 warnings, a quiet one 0, a
       missing log or a reached cap fails); bench ``idac_step`` (run CI8)
   * - T3
     - Background LMS dithered h1 across zero and flipped its sign pin (74 times in 32 us
       in Icarus); the lane's R8 step degenerated with the trained codes.
     - high
     - In tracking the sign is held and the magnitude stops at 0 with STATUS bit 14; the
       lane's carry step keeps the trained sign, moves to ETH where h1 is within three
       codes of zero, and sits in the first half only.
     - bench ``logic`` case tracking_holds_h1_sign (0 sign-pin changes in 16,000 words,
       59 before the fix; run CI8); ``make -C rtl equal`` bit-equal with the held sign;
       bench ``lane`` prints both halves' codes (run CI8)
   * - T4
     - The lane domain did not close at 250 MHz at slow: rx_lms stage 1 arrived 1.11 ns
       late, 109 failing endpoints.
     - high
     - Every word-rate register loads with word_valid and is timed as a two-cycle path;
       above and below summed apart; a carry-save ones counter; the PRBS error count in
       two registered halves.
     - ``make timing`` (estimate before place and route): setup +0.210 ns at slow and
       +2.350 ns at fast, hold +0.153 and +0.008 ns (run TM1; -2.830 ns at slow before);
       tests/unit/test_timing.py; the flow bench (not built, signoff/pending)
   * - T5
     - cal_fail of the first calibration survived the recalibration at the chosen CTLE
       code; the model's offsets did not depend on the code, so no bench could see it.
     - medium
     - Each slicer's cal_fail is cleared when its calibration starts; the model's offsets
       depend on the CTLE code.
     - bench ``logic`` case recalibration_clears_cal_fail (STATUS 0x0117, every residual
       within 0.7 LSB; 0x0537 before the fix; run CI8)
   * - T6
     - SE's pairing with the data bits was fitted with a free threshold and gated nothing:
       SE on bit 8j+7 or 8j+4 would pass.
     - medium
     - ETH sits at code 0 up to UI 90 of the lane run, where SE word j must equal bit
       8j+6; the bench stops on any difference or when no neighbour bit is shown.
     - tests/unit/test_comparison.py (SE on 8j+5, 8j+7 and one word late stop the bench);
       bench ``lane`` se_stretch_errors 0 at every corner (run CI8)
   * - T7
     - The R2/F6 figure could not see a wrong pin-to-decision delay: an error of 10 to
       20 ps printed 0.000 UI.
     - medium
     - A phase deck beside the lane's PRBS run: clock path, slicers, DFE and the model's
       waveform at the slicer input, at the placed phase plus and minus (half the eye
       width - 0.1 UI), both runs compared at one tied pair of latencies.
     - rows phase_early, phase_late and phase_bits at every corner (run CI8);
       tests/unit/test_phase.py; a 20 ps delay error gave 66 errors in 132 bits early
       (run P1, schematic)
   * - T8
     - The locked offset rows could never leave signoff/pending: their bench ran only as a
       longer sweep outside CI.
     - medium
     - The offset bench in signoff/lane.toml with its 20 samples, about a quarter cheaper a
       sample.
     - rows offset_cold and offset_hot over 20 samples (runs CI8 and CI9); CI time in README
       (47.1 minutes in run CI9, the 30-minute aim missed, on signoff/pending)
   * - T9
     - The model's budget carried 3 mV of residual offset against the measured 6.1 and
       8.6 mV and left out the slicer's own input noise.
     - medium
     - The budget carries the specification's 10 mV bound for the trimmed offset and the
       slicer preamp's .noise in quadrature with the front end's.
     - bench ``model`` budget terms (run CI8); tests/review/f5_model_known_answers.py case
       budget
   * - T10
     - The F1 guard passed with a DAC unpowered, and the 13 level shifters were invisible
       to it.
     - medium
     - A VDD band of +-3 % around the cells' expected sum, a stop when the smallest idac
       draws under 3 % of it, and each level shifter's output checked against its bit.
     - tests/unit/test_guards.py (any one of the ten DACs unpowered stops the bench);
       bench ``lane`` (run CI8)
   * - T11
     - The CTLE search ran to the top code on both channels: the long channel was
       over-equalised, and the short channel's codes 4 to 7 drove up to 871 mVppd into the
       slicers at slow_cold.
     - high
     - The search stops at the first code with h1 at or below zero and keeps the one of
       that code and the one before with the smaller h1; the short mode searches codes 0
       to 3.
     - bench ``logic`` cases train_short_channel and train_long_channel (within one code
       of the model's crossing; run CI8); tests/review/f3_f4_gain_plan.py (at most 541
       mVppd at slow_cold; run CI8)
   * - T12
     - A new user's commands failed or were silent: ``make model`` and ``make lane``
       printed nothing, ``make test`` failed on a fresh clone, ``make plots`` read a path
       that nothing wrote, the logic bench and plots used a frozen model file, and the
       documents had no port or register table and no definition of their runs.
     - low
     - README as a user guide with ports, registers, training and results; runs defined in
       doc/runs.md; ``make model`` and ``make lane`` follow the bench's log; the tests of
       the last signoff run moved to ``make test-run``; ``make plots`` from a named run;
       ``make model-params`` writes the logic bench's model file with its run.
     - ``TEST_JOBS=1 make test`` on a fresh clone of 4c9d763 (24 passed, 0 failed; 26.5
       minutes, 29 CPU minutes) and ``make model`` exited 0; ``make test`` in run CI9 (27 passed);
       ``make plots`` from run CI9; ``make lane`` on a fresh clone with an empty HOME showed every step and exited 0 (run ML1)
   * - T13
     - The lane on the 20 dB channel trained the RTL on the long channel's model, so its
       conditioned eye was 41 mV smaller than the eye without the DFE.
     - medium
     - The 20 dB channel trains on its own model in long mode.
     - run D1 (schematic, typical): h1 +6 in place of -6, 0 errors in 176 bits, eye 165.8
       mV with the DFE and 154.8 mV without; tests/unit case of the 20 dB training model;
       bench ``lane_20db`` in CI (run CI11, front end extracted): h1 +6, 0 errors in 136
       bits, eye 165.9 mV with the DFE and 165.2 mV without
   * - T14
     - The model could not follow the short channel at slow_cold: 357 mV on the
       transistors against 437 mV in the model, 22.5 % apart, because the slicers compress
       at the over-equalising codes.
     - medium
     - T11's range keeps the short channel's slicer input linear.
     - run S1 (schematic, slow_cold, trained code 1): 0 errors in 176 bits, eye 275.1 mV
       against the model's 307.0 mV, 11.6 % apart; bench ``lane_short`` in CI (run CI11,
       front end extracted): model_agreement_short 5.4 / 7.2 / 11.7 / 3.4 % at typical /
       slow / slow_cold / fast, 0 errors at every corner

   * - B12
     - The lane bench's PRBS run was fixed at 168 UI after a 7 ns clock start, so a 16 dB
       board channel with about 1.35 ns of delay left 120 bits at S0..S7 and the bench
       stopped: the lane was never judged on that channel.
     - medium
     - The run's length and its code phases follow the peak of the model's pulse through the
       channel (benches/lane_plan.py), so at least 127 bits are compared whatever the
       channel's delay; the phase decks likewise.
     - tests/unit/test_run_length.py (the long channel delayed by 1 and by 2 ns: 136 bits
       compared, the phase pair 131; the old fixed lengths fall short); runs L6 to L9; bench
       ``lane`` in CI (run CI14)

Crossed corners
---------------

The three crossings of the specification's ranges (run X4, doc/crossed-corners.md) leave open
the CTLE's most boost (12.1 and 13.0 dB against 13 dB), the DFE bench's h1 code beyond the DAC
at slow devices with fast resistors and capacitors, the dfe_loop deck's operating point at both
0 C crossings, and SOA warnings in the div2, demux and deserialiser decks at those crossings.
All stand on signoff/pending; idac_step passes at every crossing.

The drawn front end
-------------------

From run CI11 on, the front end in every lane bench, block deck and test is the netlist that
``signoff extract`` takes from layout/fe_darlington.py's GDS (capacitance only), with the other
blocks as schematics (run CI10, the first such run, failed only on time-outs of a loaded
machine). The rows above whose runs are named CI9 or earlier were met on the
front end's schematic with estimated wire loads. The layout's own checks (DRC, LVS, the layout
fault layout_e2_jog caught by LVS) are in signoff/frontend.toml, whose one row,
return_loss_extracted, is judged on the extracted front end alone.
