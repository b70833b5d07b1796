Design review
=============

This table keeps the findings of the design review of the architecture (R1 to R12), the
cases of the second review of the plan (C1 to C3) and the findings of the review of the first
lane (F1 to F13). Each row gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it. Severity is *high* where the lane would fail a row
of the specification or lose data, *medium* where a figure would be wrong or a margin thin,
and *low* where only a bench or a document was wrong. Results are in README, with the run
that made each figure; a test that still misses is a listed miss (tests/listed_misses.txt)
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
     - tests/review/r9_ctle_overdrive.py; rows ctle_boost_least, ctle_boost_most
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
     - bench ``lane`` (i_vcc_*_ma, energy_pj_per_bit); tests/review/r11_r12_lane.py
   * - R12
     - A 40 mV eye cannot give 0.2 UI at 1e-12.
     - high
     - Design target 90 mV and 0.5 UI at both slow corners; residual offset <= 3 mV designed;
       calibration with CTLE1's input pair steered off.
     - bench ``lane`` at slow and slow_cold; bench ``model`` (budget terms);
       tests/review/r11_r12_lane.py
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
     - bench ``ctle`` (every code's boost); tests/review/r9_ctle_overdrive.py (no hole);
       tests/review/f3_f4_gain_plan.py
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
     - tests/run_tests.py; tests/unit/; tests/review/r11_r12_lane.py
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
