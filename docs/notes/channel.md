# Channels and bench sources (helper: channel)

## Construction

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

## Bench figures

`python3 benches/channel.py --plot` (runs in build/channel/, ngspice-45):
loss_short_db = 5.2500, loss_long_db = 16.2500, loss_20db_db = 20.2500,
pulse_error_pct = 0.0116 (long), pulse_error_short_pct = 0.0237, pulse_error_20db_pct = 0.0104
(limit 5). The check is sensitive: shifting S21 by 1 ps gives 1.8 %, scaling it by 2 % gives 2.0 %.
It writes docs/img/channel_loss.png.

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

## Design failures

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

## Sources API (benches/sources.py)

`prbs7(n, seed=0x7f)`, `prbs7_period()` (same sequence as benches/deser.py's; 64 ones),
`tx_netlist(bits, outp, outn, ui=62.5e-12, t0=100e-12, name="tx", start_mid=True)`,
`clock_netlist(outp, outn, freq=8e9, delay=0.0, vppd=0.6, edge=15e-12, name="ck")` (endless: a
PWL repeated with r=), `clock_first_rise(delay=0.0, freq=8e9, edge=15e-12)`,
`iref_netlist(node, vcc="vcc", name="iref")`, `channel_include(kind)`,
`edge_filter(name, points, out, t2080, repeat=None)`. `start_mid` and `clock_first_rise` were
added because benches/lane.py already called them: start_mid=False rests the TX at its first
bit's level (for a pulse response on a settled run of zeros).
