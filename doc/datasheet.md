# polder-lane datasheet

polder-lane is a 16 Gb/s NRZ receiver lane on IHP SG13G2, from the pad to a 128-bit word at
125 MHz. The fast path is npn13G2 CML at 2.5 V, and the converters, the deserialiser and the
logic are sg13_lv CMOS at 1.2 V. A differential Darlington front end with resistive shunt
feedback terminates the pad in 50 ohm, trimmed by a 4-bit code. Two CTLE stages with a 4-bit
boost code follow, then a half-rate loop-unrolled one-tap DFE with one error slicer and a CML
1:4 demultiplexer. The deserialiser turns the eight 2 Gb/s streams into a 64-bit word at
250 MHz, and rx_logic folds it to 128 bits and trains the lane. One lane serves a short
channel (5 dB at 8 GHz) and a long one (16 dB), selected by register.

You supply the 8 GHz half-rate clock CK8 and a 100 uA reference current. The lane has no clock
recovery, so you place CK8: the E slicers decide one CK8-to-decision delay after the rising
crossing at the CK8 pins. The benches place that crossing at the model's eye centre less the
delay. The phase rows below show the DFE error-free on the model's slicer input with the clock
moved from there by plus and minus (half the eye width - 0.1 UI).

| CK8 pin to decision (ps) | typical | slow | slow_cold | fast | source | run |
|---|---|---|---|---|---|---|
| at the corner's temperature | 6.96 | 10.66 | 8.82 | 5.52 | schematic clock path and E slicer | CI15, bench model |
| at 0, 25, 50, 75 and 100 C | 6.63 to 8.93 | 8.82 to 10.66 | - | 5.16 to 7.94 | the same | CI15, bench ramp |

The delay holds for the bench clock that characterised it: an 8 GHz square wave of 600 mVppd
into 100 ohm (50 ohm per leg), 15 ps edges (20 to 80 %), AC coupled by 100 pF per leg. Another
waveform, a sine or slower edges, needs its own characterisation.

CK8 is AC coupled. clk_rx terminates it in 50 ohm per leg to a node that its 7 k / 18 k divider
(about 5 kohm) biases, with 0.9 pF there, so after power-up the pins settle in about
5 kohm x (0.9 pF + 2 C), C being the coupling of each leg: 1 us with the 100 pF of every figure
here, 1 ms with 100 nF. Until then clk_rx's pair is off and there is no CK250.

After reset, once the clock has settled, you start training by register. rx_logic calibrates
the five slicer offsets with the CTLE input steered off, searches the CTLE code in the mode's
range, trains h1 and the data level dLev by sign-sign LMS, and can track them in the
background once training is done.

The IP is pre-silicon. Every figure comes from ngspice 45 on the kit's devices, from the
Python model, or from the RTL in Icarus, as each table says. The front end is drawn and
extracted, and every other block is a schematic with estimated wire loads. Each figure names
the run that made it (the project's list of runs defines them).

```
 channel --> rx_lane ------ S0..S7, CK2 ------> rx_deser -- D[63:0], E[7:0], CK250 --> rx_logic --> word
              |    ^                               ^                                     |
  sb, clocks, |    | DE, DO                        | SE                                  |
  vb, CK2     v    |                               |                                     |
             rx_dfe -------------------------------+                                     |
                                                                                         |
 rx_lane, rx_dfe <-- t, c, cal, offset, h1, error threshold and force codes <------------+
```

## Supplies and currents

Supplies and temperature are those of the four sign-off corners (typical, slow, slow_cold,
fast). Currents are at typical unless a corner is named.

| supply | nominal | range | pin | feeds | current |
|---|---|---|---|---|---|
| VCC | 2.5 V | 2.375 to 2.625 V | rx_lane vcc_fe | pads, front end | front end 16.1 mA (11.9 at slow_cold, 19.7 at fast), pads leakage only |
| | | | rx_lane vcc_eq | two CTLE stages, slicer buffer | 4.0 mA each |
| | | | rx_lane vcc_clk | clk_rx, clk_buf, clk_buf_m, div2, div2_2g | 1.1, 3.4, 2.4, 2.0 and 2.0 mA |
| | | | rx_lane vcc_dmx | two demux12, four demux12_2g | 1.5 mA and 0.8 mA each |
| | | | rx_lane vcc_aux | bias, 13 level shifters | the 100 uA reference and its follower, shifters leakage only once settled |
| | | | rx_dfe vcc25 | five slicers, two mux-latches, two retime flip-flops, ten idacs | 2.9, 2.0 (0.8 more while a force is high) and 0.8 mA each, idacs about 135 uA each |
| | | | rx_deser vcc | followers of the ten converters | included in the deserialiser's energy |
| VDD | 1.2 V | 1.14 to 1.26 V | rx_lane and rx_dfe vdd12 | idacs, level shifters, mux-latches | 3.484 mA (3.423 slow, 3.313 slow_cold, 3.670 fast), lane bench, run CI14 |
| | | | rx_deser vdd | converter amplifiers (200 uA tail each), CMOS 1:8 | included in the deserialiser's energy |
| VSS | 0 V | | vss | ground and substrate | |
| temperature | | 0 to 100 C junction | | | |

The bias line vb sits at about 0.89 V at 25 C, and every tail in the lane is a multiple of the
100 uA reference. Energy per bit is tabled under Energy.

## Ports

The analog lane is split into two subcircuits, rx_lane and rx_dfe, because no subcircuit has
more than 100 ports. Connect them as the block diagram shows. Word bit 8j+k comes from stream Sk,
sample j, and E[j] is the error decision on the UI of D[8j+6].

### rx_lane

| ports | direction | level | meaning |
|---|---|---|---|
| rxp, rxn | in | pad | channel input, AC coupled at the far end |
| ck8p, ck8n | in | 8 GHz CML | CK8, 50 ohm per leg, AC coupled: every figure with 100 pF per leg, which settles in about 5 kohm x 2 C (1 us) after power-up |
| iref | in | DC | 100 uA reference |
| t0..t3, c0..c3, cal | in | static, 0 or VDD | termination trim, CTLE code and CTLE calibration steering from rx_logic |
| s0p/s0n..s7p/s7n, ck2p/ck2n | out | 2 GHz CML | S0..S7 and CK2 to rx_deser |
| sbp, sbn, cksp, cksn, ckmp, ckmn, c4ip, c4in, vb | out | analog, 8 and 4 GHz CML, DC | slicer-buffer output, slicer and mux-latch clocks, 4 GHz I and the bias line to rx_dfe |
| dep, den, dop, don | in | 8 Gb/s CML | DE and DO from rx_dfe |
| vcc_fe, vcc_eq, vcc_clk, vcc_dmx, vcc_aux, vdd12, vss | supply | | as tabled above |

### rx_dfe

| ports | direction | level | meaning |
|---|---|---|---|
| sbp, sbn | in | analog | slicer-buffer output |
| cksp/cksn, ckmp/ckmn | in | 8 GHz CML | slicer and mux-latch clocks |
| ck4p/ck4n, ck2p/ck2n | in | 4 and 2 GHz CML | 4 GHz I (c4ip/c4in) and CK2 for the error retime |
| dep/den, dop/don | out | 8 Gb/s CML | DE and DO to rx_lane |
| sep, sen | out | 2 GHz CML | SE, the retimed error decisions, to rx_deser |
| oKs, oKu0..oKu2, oKb0..oKb2 (K = 0..4) | in | 0 or VDD | offset codes of slicers E+, E-, O+, O- and error (ofs_s, ofs_u, ofs_b) |
| h1s, h1u0..h1u6, h1b0..h1b2 | in | 0 or VDD | h1 code (h1_s, h1_u, h1_b), +h1 on E+ and O+, -h1 on E- and O- |
| ets, etu0..etu14, etb0..etb2 | in | 0 or VDD | error threshold code (eth_s, eth_u, eth_b) |
| fae, fbe, fao, fbo | in | 0 or VDD | mux-latch forces (force_mux), low in normal use |
| vb | in | DC | bias line from rx_lane |
| vcc25, vdd12, vss | supply | | |

### rx_deser

| ports | direction | level | meaning |
|---|---|---|---|
| s0p/s0n..s7p/s7n, sep/sen | in | H-level CML | S0..S7 and SE |
| ck2p, ck2n | in | L-level CML | CK2, the 2 GHz I phase |
| d0..d63, e0..e7 | out | 1.2 V CMOS | D[63:0] and E[7:0], changing just after CK250 rises, so register them on its next rising edge |
| ck250 | out | 1.2 V CMOS | 250 MHz word clock |
| vcc, vdd, vss | supply | | |

The word boundary is a fixed latency set by the dividers' start, and rx_logic finds it.

### rx_logic

| ports | direction | width | domain | meaning |
|---|---|---|---|---|
| clk_host, rst_n | in | 1 each | - | 125 MHz register and sequencer clock, asynchronous reset |
| bus_wr, bus_rd, bus_addr, bus_wdata | in | 1, 1, 5, 16 | clk_host | register bus |
| bus_rdata | out | 16 | clk_host | read data, one cycle after bus_rd |
| ck250, d, e | in | 1, 64, 8 | ck250 | word clock and the deserialiser's outputs |
| term_trim, ctle_code, cal, force_mux, ofs_s, ofs_u, ofs_b | out | 4, 4, 1, 4, 5, 15, 15 | clk_host | codes to rx_lane and rx_dfe |
| h1_s, h1_u, h1_b, eth_s, eth_u, eth_b | out | 1, 7, 3, 1, 15, 3 | ck250 | h1 and error threshold codes |
| prbs_lock, prbs_err | out | 1 each | ck250 | PRBS checker locked, and 1 for a word with an error |
| word_valid, word | out | 1, 128 | ck250 | the 128-bit word, valid every second CK250 cycle |

Every code output is registered, at 0 or VDD.

## Registers

Registers are 16 bits wide on clk_host. A read returns the code in use, which is the
sequencer's or, where OVERRIDE selects it, the written value. Codes are two's complement. The
most negative code of H1, DLEV, ETH and OFS drives the largest magnitude instead. H1, DLEV
and ETH then read back the code they drive and set STATUS saturated, and OFS reads back the
written code.

| address | register | reset | fields |
|---|---|---|---|
| 0x00 | CTRL | 0 | enable (0), mode_long (1), train (2, write only), lms_enable (3), prbs_select_31 (4), prbs_check (5), clear error count (6, write 1) |
| 0x01 | TERM_TRIM | 0 | termination trim code (3:0) |
| 0x02 | CTLE_CODE | 0 | CTLE code (3:0), used with OVERRIDE[0] |
| 0x03 | H1 | 0 | h1 (6:0), used with OVERRIDE[1] |
| 0x04 | DLEV | 0 | dLev (7:0), used with OVERRIDE[2] |
| 0x05 | ETH | 0 | error threshold (7:0), used with OVERRIDE[3] |
| 0x06..0x0A | OFS0..OFS4 | 0 | offset code (5:0) of slicer E+, E-, O+, O-, error, used with OVERRIDE[4] |
| 0x0B | FORCE | 0 | mux-latch forces (3:0, {O, E}, 1 selects a, 2 selects b) with OVERRIDE[5], cal (4) with OVERRIDE[6] |
| 0x0C | OVERRIDE | 0 | one bit a code (6:0): CTLE, H1, DLEV, ETH, OFS, FORCE, cal |
| 0x0D | STATUS | 0 | state (3:0), done (4), cal_failed (5), timed_out (6), saturated (7), lane_clock_ok (8), cal_fail of each slicer (13:9), h1_stopped (14), read only |
| 0x0E | ERR_LO | 0 | PRBS error count, low half, read only. Reading it latches the high half |
| 0x0F | ERR_HI | 0 | high half as latched by the last ERR_LO read |
| 0x10 | TIMEOUT | 64 | time-out of each training step in units of 256 clk_host cycles (64 gives 131 us) |
| 0x11 | LMS_CFG | 0x34 | decimation (3:0, log2 of the words in each LMS window, 4), stretch (7:4, log2 of the words the error threshold holds at dLev + h1 or dLev - h1, 3) |

## Modes

| mode | CTRL.mode_long | channel | CTLE codes searched | trained CTLE code, typical / slow / slow_cold / fast |
|---|---|---|---|---|
| short | 0 | 5 dB at 8 GHz | 0 to 3 | 2 / 2 / 1 / 3 (run CI14, RTL on the model) |
| long | 1 | 16 dB at 8 GHz | 8 to 15 | 12 / 14 / 8 / 14 (run CI14, RTL on the model) |

The 20 dB channel is a stretch case. It trains in long mode on its own model.

To train the lane, follow these steps.

1. Wait for the clock: poll STATUS until lane_clock_ok is set, or raise TIMEOUT above the
   clock's start-up.
2. Write TERM_TRIM with the code found at test.
3. Write CTRL with enable, train and mode_long for your channel. Set lms_enable for background
   tracking, and set prbs_check if the far end sends PRBS7 or PRBS31 (prbs_select_31).
4. Poll STATUS until done is set (state 7). Check cal_failed and timed_out.

The sequencer runs these states.

| state | code | what happens |
|---|---|---|
| IDLE | 0 | codes hold |
| WAIT_CLOCK | 1 | waits for CK250 at the expected rate |
| CALIBRATE | 2 | cal set, each slicer's offset trimmed in turn |
| CTLE_SEARCH | 3 | codes tried upwards in the mode's range, h1 and dLev trained at each, stopping at the first code whose h1 is at or below zero |
| RECALIBRATE | 4 | offsets trimmed again at the chosen code |
| LMS | 5 | SS-LMS on h1 and dLev until settled |
| PRBS_LOCK | 6 | waits for the PRBS checker when prbs_check is set |
| DONE | 7 | background LMS when lms_enable is set, with h1's sign held |

A step that times out sets timed_out and returns to IDLE. A slicer beyond its trim range keeps
its rail code, its cal_fail bit is set after one time-out, and training goes on. If mode_long
changes in any state from CTLE_SEARCH to PRBS_LOCK, the search restarts in the new mode.

## Performance

Each row is a row of the sign-off. Rows marked (project) are the project's own rows, and the
others are the specification's locked rows. A stretch row is printed and gates nothing. A dash
means that the row is not judged at that corner. Each run is defined in the project's list of
runs (doc/runs.md).

| row | what | limit | typical | slow | slow_cold | fast | source | run |
|---|---|---|---|---|---|---|---|---|
| prbs_typical | PRBS7 errors, long channel (bits) | 0 | 0 | - | - | - | extracted front end | CI14, bench lane |
| prbs_corners | the same at every corner (bits) | 0 | 0 | 0 | 0 | 0 | extracted front end | CI14, bench lane |
| prbs_bits | bits compared | >= 127 | 136 | 136 | 136 | 144 | extracted front end | CI14, bench lane |
| eye_height | DFE-conditioned eye height at the slicer input (mV) | >= 40 | - | 263 | 206 | - | extracted front end | CI14, bench lane |
| eye_width | DFE-conditioned eye width (UI) | >= 0.35 | - | 0.84 | 0.78 | - | extracted front end | CI14, bench lane |
| model_agreement | model eye against the transistor eye (%) | <= 20 | 0.8 | 0.9 | 4.6 | 2.4 | model and extracted front end | CI14, bench lane |
| soa | npn13G2 SOA warnings with signal | 0 | 0 | 0 | 0 | 0 | extracted front end | CI14, bench lane |
| energy_lane (stretch) | lane energy (pJ/bit) | summed under Energy | 10.70 | - | - | - | extracted front end | CI14, bench lane |
| phase_early (project) | errors with CK8 early by half the eye width - 0.1 UI (bits) | 0 | 0 | 0 | 0 | 0 | extracted front end on the model's slicer input | CI14, bench lane |
| phase_late (project) | the same, late (bits) | 0 | 0 | 0 | 0 | 0 | extracted front end on the model's slicer input | CI14, bench lane |
| phase_bits (project) | bits compared, fewer of the two runs | >= 127 | 133 | 133 | 133 | 133 | extracted front end on the model's slicer input | CI14, bench lane |
| prbs_20db (stretch) | PRBS7 errors, 20 dB channel (bits) | 0 | 0 | - | - | - | extracted front end | CI14, bench lane_20db |
| prbs_20db_bits (stretch) | bits compared | >= 127 | 136 | - | - | - | extracted front end | CI14, bench lane_20db |
| prbs_short (project) | PRBS7 errors, short channel in short mode (bits) | 0 | 0 | 0 | 0 | 0 | extracted front end | CI14, bench lane_short |
| prbs_short_bits (project) | bits compared | >= 127 | 144 | 144 | 144 | 144 | extracted front end | CI14, bench lane_short |
| model_agreement_short (project) | model eye against the transistor eye, short channel (%) | <= 20 | 5.4 | 7.4 | 11.6 | 3.4 | model and extracted front end | CI14, bench lane_short |
| soa_short (project) | npn13G2 SOA warnings, short channel | 0 | 0 | 0 | 0 | 0 | extracted front end | CI14, bench lane_short |
| dfe_errors (project) | PRBS7 errors through the DFE with h1 = 1.3 h0, eye closed without the DFE (bits) | 0 | - | 0 | 0 | - | schematic | CI14, bench dfe |
| dfe_bits (project) | bits compared | >= 127 | - | 130 | 130 | - | schematic | CI14, bench dfe |
| deser_errors | PRBS7 errors through converters and deserialiser (bits) | 0 | 0 | 0 | 0 | 0 | schematic | CI14, bench deser |
| deser_bits | bits compared | >= 127 | 144 | 144 | 144 | 144 | schematic | CI14, bench deser |
| energy_deser (stretch) | deserialiser energy (pJ/bit) | summed under Energy | 0.74 | - | - | - | schematic | CI14, bench deser |
| termination_cold | termination after trim at 25 C, at 0 C (ohm) | 45 to 55 | 48.7 | 49.7 | 49.7 | 49.8 | extracted front end | CI14, bench term |
| termination_hot | the same, at 100 C (ohm) | 45 to 55 | 51.4 | 52.9 | 52.9 | 51.6 | extracted front end | CI14, bench term |
| return_loss | least differential return loss at the pad, 0.1 to 8 GHz (dB) | >= 8 | 17.3 | 15.7 | 18.1 | 15.2 | extracted front end | CI14, bench rl |
| return_loss_extracted | the same, in the front end's own configuration (dB) | >= 8 | 17.3 | 15.7 | 18.1 | 15.2 | extracted front end | CI14, frontend, bench rl |
| ctle_boost_least | boost at 8 GHz over DC, both stages, least code (dB) | <= 3 | - | 2.2 | 2.3 | - | extracted front end | CI14, bench ctle |
| ctle_boost_most | the same, most code (dB) | >= 13 | - | 13.6 | 15.9 | - | extracted front end | CI14, bench ctle |
| offset_cold | slicer offset after trim at 25 C, at 0 C, worst of five slicers over 20 mismatch samples (mV) | <= 10 | 6.7 | - | - | - | schematic | CI14, bench offset |
| offset_hot | the same, at 100 C (mV) | <= 10 | 9.3 | - | - | - | schematic | CI14, bench offset |
| idac_sign_vce (project) | largest idac Vce through sign steps (V) | <= 1.6 | 1.43 | 1.36 | 1.39 | 1.52 | schematic | CI14, bench idac_step |
| idac_sign_warnings (project) | SOA warnings in the same run | 0 | 0 | 0 | 0 | 0 | schematic | CI14, bench idac_step |
| r9_switch_overdrive (project) | least gate overdrive of the CTLE's hv switches that are on, code 15, cal on and off (V) | >= 0.5 | - | - | 0.945 | - | extracted front end | CI14, bench ctle |
| r9_boost_rises (project) | least rise of the 8 GHz boost from one code to the next (dB) | >= 0 | - | 0.418 | 0.460 | - | extracted front end | CI14, bench ctle |
| f4_boost_hole (project) | largest rise of the 8 GHz boost from one code to the next (dB) | <= 1.6 | - | 1.266 | 1.580 | - | extracted front end | CI14, bench ctle |
| margin_short | timing margin at 1e-12, short channel (UI) | >= 0.2 | 0.81 | 0.81 | 0.78 | 0.79 | model estimate on the extracted front end | CI14, bench model |
| margin_ramp | least timing margin at 1e-12, long channel, 0 to 100 C ramp over 10 ms, LMS tracking (UI) | >= 0.2 | 0.36 | 0.38 | - (slow's run) | 0.33 | model estimate on the extracted front end | CI14, bench ramp |
| margin_ramp_frozen (stretch) | the same with the codes frozen after training (UI) | >= 0.2 | 0.23 | 0.25 | - (slow's run) | 0.22 | model estimate on the extracted front end | CI14, bench ramp |
| eth_reach_short (project) | error DAC full scale less dLev + abs(h1), short channel (mV) | >= 0 | - | 171 | 94 | - | model | CI14, bench model |
| eth_reach_long (project) | the same, long channel (mV) | >= 0 | - | 206 | 97 | - | model | CI14, bench model |
| channel_short_loss | short channel loss at 8 GHz (dB) | 5 to 5.5 | 5.25 | - | - | - | channel model | CI14, bench channel |
| channel_long_loss | long channel loss at 8 GHz (dB) | 16 to 16.5 | 16.25 | - | - | - | channel model | CI14, bench channel |
| channel_20db_loss | 20 dB channel loss at 8 GHz (dB) | 20 to 20.5 | 20.25 | - | - | - | channel model | CI14, bench channel |
| channel_pulse | transient pulse against the inverse FFT of S21, of the peak (%) | <= 5 | 0.012 | - | - | - | channel model | CI14, bench channel |
| logic_failures | failed checks of the logic bench | 0 | 0 | - | - | - | RTL in Icarus on the model | CI14, bench logic |
| logic_cases | cases run | >= 6 | 14 | - | - | - | RTL in Icarus on the model | CI14, bench logic |
| logic_unknown | unknown outputs after reset | 0 | 0 | - | - | - | RTL in Icarus | CI14, bench logic |
| flow_violations | detailed-route violations, stock OpenROAD flow | 0 | 0 | - | - | - | OpenROAD flow | CI14, bench flow |
| flow_setup_slack | worst setup slack at the slow and fast Liberty, 5 % derate (ns) | >= 0 | +0.172 (slow; fast +1.856) | - | - | - | OpenROAD flow | CI14, bench flow |
| flow_hold_slack | worst hold slack, the same (ns) | >= 0 | +0.045 (fast; slow +0.111) | - | - | - | OpenROAD flow | CI14, bench flow |

Run CI14 simulated the extracted front end with every other block as a schematic; rows whose
benches do not include the front end read "schematic". The model rows are characterised on the
same circuits. soa_short is met at fast with a thin margin (in CI11 CTLE2's tails passed 1.6 V by
0.2 mV just after the data start, design notes). The flow rows come from the bench flow inside CI14's
sign-off. The offset rows are met at the offset bench's 32-clock lead, where the latches' heating
is about 65 % settled, and the project's list of open items records that one sample misses
offset_hot at an 80-clock lead (run O6).

A transistor run proves no low error rate, so each PRBS row gives the bits simulated. A margin
from the model is an estimate that assumes the front end's and the slicer preamp's noise from
.noise, the trimmed offset at the specification's 10 mV bound and 300 fs rms of clock jitter.
The channels are the project's own RLGC models, and no compliance with any standard is
claimed. Outside the four corners, the README's section on crossed corners lists where the
CTLE's most boost falls under 13 dB and which decks are still open.

## Energy

Energy is specified at typical, with the lane and deserialiser benches summed and the clock
buffers included. The other corners are shown for reference.

| bench | typical | slow | slow_cold | fast | source | run |
|---|---|---|---|---|---|---|
| lane, VCC and VDD (pJ/bit) | 10.70 | 9.84 | 9.43 | 11.94 | extracted front end | CI14, bench lane |
| deserialiser (pJ/bit) | 0.74 | 0.59 | 0.56 | 0.93 | schematic | CI14, bench deser |
| sum, goal energy_pj_per_bit (pJ/bit) | 11.44 | - | - | - | both benches | CI14 |

| limit | value | at typical |
|---|---|---|
| binding | <= 12 pJ/bit | met |
| stretch (goal energy_stretch_margin_pj) | <= 8 pJ/bit | missed |

## Plots

| plot | what | source | run |
|---|---|---|---|
| doc/img/channel_loss.png | loss of the three channels | channel models | CI11, `make plots` |
| doc/img/eye_typical.png | DFE-conditioned eye at the slicer input, long channel, typical | extracted front end | CI11, bench lane |
| doc/img/eye_slow_cold.png | the same at slow_cold | extracted front end | CI11, bench lane |
| doc/img/bathtub_long_typical.png | bathtub of the long channel at each code | model estimate | CI11, bench lane at typical |
| doc/img/training_typical.png | rx_logic trained on the model at typical: h1, error threshold, CTLE code | RTL in Icarus on the model | CI11's model at typical |
| doc/img/fe_layout.png | the front end's layout, 10,402 um^2 (about 128 x 81 um) | layout/fe_darlington.py, `make layout` | `make layout-plot` at commit b61cde1 |
| doc/img/ramp_typical.png | h1, dLev and the timing margin through the 0 to 100 C ramp, tracking and frozen, typical | model estimate | CI11, bench ramp at typical |

![Channel loss](img/channel_loss.png)

![Eye at typical](img/eye_typical.png)

![Eye at slow_cold](img/eye_slow_cold.png)

![Bathtub, long channel, typical](img/bathtub_long_typical.png)

![Training at typical](img/training_typical.png)

![Front-end layout](img/fe_layout.png)

![Timing margin through the temperature ramp, typical](img/ramp_typical.png)
