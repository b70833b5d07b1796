* rx_deser: the deserialiser, S0..S7, SE and CK2 (CML) to D[63:0], E[7:0] and CK250 (CMOS).
* Ten converters (cml2cmos for S0..S7 and SE at H level, cml2cmos_l for CK2 at L level), a
* clock tree of three cmos_div2 (2 GHz -> 1 GHz -> 500 MHz -> 250 MHz) and nine 1:8 trees of
* seven cmos_demux12 each. Placed beside the CML demux, about 150 x 100 um: converters in a
* column on the demux side, the dividers beside them, one tree per row (11 um pitch).
* Inputs: sKp/sKn, sep/sen at H level, ck2p/ck2n at L level (the 2 GHz I phase). All eight
* S streams and SE must hold their sample j together after the same CK2 rising edge, S0 the
* oldest bit of the eight (serial bit 8j+k on Sk).
* Mapping: d(8j+k) is Sk's sample j, e(j) is SE's sample j, j = 0 the oldest of the word.
* Each cmos_demux12 gives, at its clock's rising edge, q1 = the older of two samples and q0 the
* newer, so sample j = b0 + 2 b1 + 4 b2 where bN = 1 when the stage-N branch is q0:
*   stage 1 (1 GHz):   q1 -> samples 0 2 4 6 (tree half a), q0 -> 1 3 5 7 (half b)
*   stage 2 (500 MHz): a.q1 -> 0 4, a.q0 -> 2 6, b.q1 -> 1 5, b.q0 -> 3 7
*   stage 3 (250 MHz): q1 -> the first of each pair, q0 -> the second
* D changes together just after CK250 rises (about 0.2 ns later): the logic registers D on
* CK250's next rising edge. Which 8-sample group forms a word is set by the dividers' start
* (no reset), so the word boundary is a fixed latency of the run, found by the logic's word
* alignment; the order inside the word is fixed by this netlist.
* Timing: every cmos_div2 toggles on its input's falling edge, so each later stage samples
* half a parent period after its input's transitions. The S outputs change just after CK2
* rises (CML clock-to-q, then a converter delay); the first divider's output follows its
* converted clock's falling edge by about 0.29 ns (typical), so CK2 enters its converter
* inverted (ck2n on inp): the 1 GHz edges then land about half a bit (0.25 ns) after the
* converted S transitions, and the two converters' delays cancel across corners.
.subckt rx_deser s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n sep sen ck2p
+ ck2n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24
+ d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 e0 e1 e2 e3 e4 e5 e6 e7 ck250
+ vcc vdd vss
* S and CK2 input wires from the demux (about 50 um each, 7.5 fF)
Cw_s0p s0p vss 7.5f  $ 50 um from the CML demux
Cw_s0n s0n vss 7.5f  $ 50 um from the CML demux
Cw_s1p s1p vss 7.5f  $ 50 um from the CML demux
Cw_s1n s1n vss 7.5f  $ 50 um from the CML demux
Cw_s2p s2p vss 7.5f  $ 50 um from the CML demux
Cw_s2n s2n vss 7.5f  $ 50 um from the CML demux
Cw_s3p s3p vss 7.5f  $ 50 um from the CML demux
Cw_s3n s3n vss 7.5f  $ 50 um from the CML demux
Cw_s4p s4p vss 7.5f  $ 50 um from the CML demux
Cw_s4n s4n vss 7.5f  $ 50 um from the CML demux
Cw_s5p s5p vss 7.5f  $ 50 um from the CML demux
Cw_s5n s5n vss 7.5f  $ 50 um from the CML demux
Cw_s6p s6p vss 7.5f  $ 50 um from the CML demux
Cw_s6n s6n vss 7.5f  $ 50 um from the CML demux
Cw_s7p s7p vss 7.5f  $ 50 um from the CML demux
Cw_s7n s7n vss 7.5f  $ 50 um from the CML demux
Cw_sep sep vss 7.5f  $ 50 um from the retime flip-flop
Cw_sen sen vss 7.5f  $ 50 um from the retime flip-flop
Cw_ck2p ck2p vss 7.5f  $ 50 um from the 2 GHz divider
Cw_ck2n ck2n vss 7.5f  $ 50 um from the 2 GHz divider
* converters: y nets to the first stage are under 20 um
Xcs0 s0p s0n cs0 vcc vdd vss cml2cmos
Xcs1 s1p s1n cs1 vcc vdd vss cml2cmos
Xcs2 s2p s2n cs2 vcc vdd vss cml2cmos
Xcs3 s3p s3n cs3 vcc vdd vss cml2cmos
Xcs4 s4p s4n cs4 vcc vdd vss cml2cmos
Xcs5 s5p s5n cs5 vcc vdd vss cml2cmos
Xcs6 s6p s6n cs6 vcc vdd vss cml2cmos
Xcs7 s7p s7n cs7 vcc vdd vss cml2cmos
Xcse sep sen cse vcc vdd vss cml2cmos
* CK2 enters inverted (ck2n on inp): see Timing above
Xcck ck2n ck2p c2g vcc vdd vss cml2cmos_l
* clock tree: each divider's output stage drives its stage's clock line across the rows
Xdv1 c2g ck1g vdd vss cmos_div2
Xdv2 ck1g ck500 vdd vss cmos_div2
Xdv3 ck500 ck250 vdd vss cmos_div2
Cw_ck1g ck1g vss 18f  $ 120 um: 9 first-stage cells and the next divider
Cw_ck500 ck500 vss 30f  $ 200 um: 18 second-stage cells and the next divider
Cw_ck250 ck250 vss 60f  $ 400 um: 36 third-stage cells and the CK250 output
* tree S0: samples j = 0..7 of S0 to d0, d8, .. d56
Xs0_1 cs0 ck1g s0_b s0_a vdd vss cmos_demux12
Xs0_2a s0_a ck500 s0_a2 s0_a0 vdd vss cmos_demux12
Xs0_2b s0_b ck500 s0_b2 s0_b0 vdd vss cmos_demux12
Xs0_3a0 s0_a0 ck250 d32 d0 vdd vss cmos_demux12
Xs0_3a2 s0_a2 ck250 d48 d16 vdd vss cmos_demux12
Xs0_3b0 s0_b0 ck250 d40 d8 vdd vss cmos_demux12
Xs0_3b2 s0_b2 ck250 d56 d24 vdd vss cmos_demux12
Cw_s0_a s0_a vss 4.5f  $ 30 um first to second stage
Cw_s0_b s0_b vss 4.5f  $ 30 um first to second stage
Cw_s0_a0 s0_a0 vss 6f  $ 40 um second to third stage
Cw_s0_a2 s0_a2 vss 6f  $ 40 um second to third stage
Cw_s0_b0 s0_b0 vss 6f  $ 40 um second to third stage
Cw_s0_b2 s0_b2 vss 6f  $ 40 um second to third stage
* tree S1: samples j = 0..7 of S1 to d1, d9, .. d57
Xs1_1 cs1 ck1g s1_b s1_a vdd vss cmos_demux12
Xs1_2a s1_a ck500 s1_a2 s1_a0 vdd vss cmos_demux12
Xs1_2b s1_b ck500 s1_b2 s1_b0 vdd vss cmos_demux12
Xs1_3a0 s1_a0 ck250 d33 d1 vdd vss cmos_demux12
Xs1_3a2 s1_a2 ck250 d49 d17 vdd vss cmos_demux12
Xs1_3b0 s1_b0 ck250 d41 d9 vdd vss cmos_demux12
Xs1_3b2 s1_b2 ck250 d57 d25 vdd vss cmos_demux12
Cw_s1_a s1_a vss 4.5f  $ 30 um first to second stage
Cw_s1_b s1_b vss 4.5f  $ 30 um first to second stage
Cw_s1_a0 s1_a0 vss 6f  $ 40 um second to third stage
Cw_s1_a2 s1_a2 vss 6f  $ 40 um second to third stage
Cw_s1_b0 s1_b0 vss 6f  $ 40 um second to third stage
Cw_s1_b2 s1_b2 vss 6f  $ 40 um second to third stage
* tree S2: samples j = 0..7 of S2 to d2, d10, .. d58
Xs2_1 cs2 ck1g s2_b s2_a vdd vss cmos_demux12
Xs2_2a s2_a ck500 s2_a2 s2_a0 vdd vss cmos_demux12
Xs2_2b s2_b ck500 s2_b2 s2_b0 vdd vss cmos_demux12
Xs2_3a0 s2_a0 ck250 d34 d2 vdd vss cmos_demux12
Xs2_3a2 s2_a2 ck250 d50 d18 vdd vss cmos_demux12
Xs2_3b0 s2_b0 ck250 d42 d10 vdd vss cmos_demux12
Xs2_3b2 s2_b2 ck250 d58 d26 vdd vss cmos_demux12
Cw_s2_a s2_a vss 4.5f  $ 30 um first to second stage
Cw_s2_b s2_b vss 4.5f  $ 30 um first to second stage
Cw_s2_a0 s2_a0 vss 6f  $ 40 um second to third stage
Cw_s2_a2 s2_a2 vss 6f  $ 40 um second to third stage
Cw_s2_b0 s2_b0 vss 6f  $ 40 um second to third stage
Cw_s2_b2 s2_b2 vss 6f  $ 40 um second to third stage
* tree S3: samples j = 0..7 of S3 to d3, d11, .. d59
Xs3_1 cs3 ck1g s3_b s3_a vdd vss cmos_demux12
Xs3_2a s3_a ck500 s3_a2 s3_a0 vdd vss cmos_demux12
Xs3_2b s3_b ck500 s3_b2 s3_b0 vdd vss cmos_demux12
Xs3_3a0 s3_a0 ck250 d35 d3 vdd vss cmos_demux12
Xs3_3a2 s3_a2 ck250 d51 d19 vdd vss cmos_demux12
Xs3_3b0 s3_b0 ck250 d43 d11 vdd vss cmos_demux12
Xs3_3b2 s3_b2 ck250 d59 d27 vdd vss cmos_demux12
Cw_s3_a s3_a vss 4.5f  $ 30 um first to second stage
Cw_s3_b s3_b vss 4.5f  $ 30 um first to second stage
Cw_s3_a0 s3_a0 vss 6f  $ 40 um second to third stage
Cw_s3_a2 s3_a2 vss 6f  $ 40 um second to third stage
Cw_s3_b0 s3_b0 vss 6f  $ 40 um second to third stage
Cw_s3_b2 s3_b2 vss 6f  $ 40 um second to third stage
* tree S4: samples j = 0..7 of S4 to d4, d12, .. d60
Xs4_1 cs4 ck1g s4_b s4_a vdd vss cmos_demux12
Xs4_2a s4_a ck500 s4_a2 s4_a0 vdd vss cmos_demux12
Xs4_2b s4_b ck500 s4_b2 s4_b0 vdd vss cmos_demux12
Xs4_3a0 s4_a0 ck250 d36 d4 vdd vss cmos_demux12
Xs4_3a2 s4_a2 ck250 d52 d20 vdd vss cmos_demux12
Xs4_3b0 s4_b0 ck250 d44 d12 vdd vss cmos_demux12
Xs4_3b2 s4_b2 ck250 d60 d28 vdd vss cmos_demux12
Cw_s4_a s4_a vss 4.5f  $ 30 um first to second stage
Cw_s4_b s4_b vss 4.5f  $ 30 um first to second stage
Cw_s4_a0 s4_a0 vss 6f  $ 40 um second to third stage
Cw_s4_a2 s4_a2 vss 6f  $ 40 um second to third stage
Cw_s4_b0 s4_b0 vss 6f  $ 40 um second to third stage
Cw_s4_b2 s4_b2 vss 6f  $ 40 um second to third stage
* tree S5: samples j = 0..7 of S5 to d5, d13, .. d61
Xs5_1 cs5 ck1g s5_b s5_a vdd vss cmos_demux12
Xs5_2a s5_a ck500 s5_a2 s5_a0 vdd vss cmos_demux12
Xs5_2b s5_b ck500 s5_b2 s5_b0 vdd vss cmos_demux12
Xs5_3a0 s5_a0 ck250 d37 d5 vdd vss cmos_demux12
Xs5_3a2 s5_a2 ck250 d53 d21 vdd vss cmos_demux12
Xs5_3b0 s5_b0 ck250 d45 d13 vdd vss cmos_demux12
Xs5_3b2 s5_b2 ck250 d61 d29 vdd vss cmos_demux12
Cw_s5_a s5_a vss 4.5f  $ 30 um first to second stage
Cw_s5_b s5_b vss 4.5f  $ 30 um first to second stage
Cw_s5_a0 s5_a0 vss 6f  $ 40 um second to third stage
Cw_s5_a2 s5_a2 vss 6f  $ 40 um second to third stage
Cw_s5_b0 s5_b0 vss 6f  $ 40 um second to third stage
Cw_s5_b2 s5_b2 vss 6f  $ 40 um second to third stage
* tree S6: samples j = 0..7 of S6 to d6, d14, .. d62
Xs6_1 cs6 ck1g s6_b s6_a vdd vss cmos_demux12
Xs6_2a s6_a ck500 s6_a2 s6_a0 vdd vss cmos_demux12
Xs6_2b s6_b ck500 s6_b2 s6_b0 vdd vss cmos_demux12
Xs6_3a0 s6_a0 ck250 d38 d6 vdd vss cmos_demux12
Xs6_3a2 s6_a2 ck250 d54 d22 vdd vss cmos_demux12
Xs6_3b0 s6_b0 ck250 d46 d14 vdd vss cmos_demux12
Xs6_3b2 s6_b2 ck250 d62 d30 vdd vss cmos_demux12
Cw_s6_a s6_a vss 4.5f  $ 30 um first to second stage
Cw_s6_b s6_b vss 4.5f  $ 30 um first to second stage
Cw_s6_a0 s6_a0 vss 6f  $ 40 um second to third stage
Cw_s6_a2 s6_a2 vss 6f  $ 40 um second to third stage
Cw_s6_b0 s6_b0 vss 6f  $ 40 um second to third stage
Cw_s6_b2 s6_b2 vss 6f  $ 40 um second to third stage
* tree S7: samples j = 0..7 of S7 to d7, d15, .. d63
Xs7_1 cs7 ck1g s7_b s7_a vdd vss cmos_demux12
Xs7_2a s7_a ck500 s7_a2 s7_a0 vdd vss cmos_demux12
Xs7_2b s7_b ck500 s7_b2 s7_b0 vdd vss cmos_demux12
Xs7_3a0 s7_a0 ck250 d39 d7 vdd vss cmos_demux12
Xs7_3a2 s7_a2 ck250 d55 d23 vdd vss cmos_demux12
Xs7_3b0 s7_b0 ck250 d47 d15 vdd vss cmos_demux12
Xs7_3b2 s7_b2 ck250 d63 d31 vdd vss cmos_demux12
Cw_s7_a s7_a vss 4.5f  $ 30 um first to second stage
Cw_s7_b s7_b vss 4.5f  $ 30 um first to second stage
Cw_s7_a0 s7_a0 vss 6f  $ 40 um second to third stage
Cw_s7_a2 s7_a2 vss 6f  $ 40 um second to third stage
Cw_s7_b0 s7_b0 vss 6f  $ 40 um second to third stage
Cw_s7_b2 s7_b2 vss 6f  $ 40 um second to third stage
* tree SE: samples j = 0..7 of SE to e0..e7
Xse_1 cse ck1g se_b se_a vdd vss cmos_demux12
Xse_2a se_a ck500 se_a2 se_a0 vdd vss cmos_demux12
Xse_2b se_b ck500 se_b2 se_b0 vdd vss cmos_demux12
Xse_3a0 se_a0 ck250 e4 e0 vdd vss cmos_demux12
Xse_3a2 se_a2 ck250 e6 e2 vdd vss cmos_demux12
Xse_3b0 se_b0 ck250 e5 e1 vdd vss cmos_demux12
Xse_3b2 se_b2 ck250 e7 e3 vdd vss cmos_demux12
Cw_se_a se_a vss 4.5f  $ 30 um first to second stage
Cw_se_b se_b vss 4.5f  $ 30 um first to second stage
Cw_se_a0 se_a0 vss 6f  $ 40 um second to third stage
Cw_se_a2 se_a2 vss 6f  $ 40 um second to third stage
Cw_se_b0 se_b0 vss 6f  $ 40 um second to third stage
Cw_se_b2 se_b2 vss 6f  $ 40 um second to third stage
* D, E outputs to the block edge towards the logic (about 50 um each)
Cw_d0 d0 vss 7.5f  $ 50 um to the logic
Cw_d1 d1 vss 7.5f  $ 50 um to the logic
Cw_d2 d2 vss 7.5f  $ 50 um to the logic
Cw_d3 d3 vss 7.5f  $ 50 um to the logic
Cw_d4 d4 vss 7.5f  $ 50 um to the logic
Cw_d5 d5 vss 7.5f  $ 50 um to the logic
Cw_d6 d6 vss 7.5f  $ 50 um to the logic
Cw_d7 d7 vss 7.5f  $ 50 um to the logic
Cw_d8 d8 vss 7.5f  $ 50 um to the logic
Cw_d9 d9 vss 7.5f  $ 50 um to the logic
Cw_d10 d10 vss 7.5f  $ 50 um to the logic
Cw_d11 d11 vss 7.5f  $ 50 um to the logic
Cw_d12 d12 vss 7.5f  $ 50 um to the logic
Cw_d13 d13 vss 7.5f  $ 50 um to the logic
Cw_d14 d14 vss 7.5f  $ 50 um to the logic
Cw_d15 d15 vss 7.5f  $ 50 um to the logic
Cw_d16 d16 vss 7.5f  $ 50 um to the logic
Cw_d17 d17 vss 7.5f  $ 50 um to the logic
Cw_d18 d18 vss 7.5f  $ 50 um to the logic
Cw_d19 d19 vss 7.5f  $ 50 um to the logic
Cw_d20 d20 vss 7.5f  $ 50 um to the logic
Cw_d21 d21 vss 7.5f  $ 50 um to the logic
Cw_d22 d22 vss 7.5f  $ 50 um to the logic
Cw_d23 d23 vss 7.5f  $ 50 um to the logic
Cw_d24 d24 vss 7.5f  $ 50 um to the logic
Cw_d25 d25 vss 7.5f  $ 50 um to the logic
Cw_d26 d26 vss 7.5f  $ 50 um to the logic
Cw_d27 d27 vss 7.5f  $ 50 um to the logic
Cw_d28 d28 vss 7.5f  $ 50 um to the logic
Cw_d29 d29 vss 7.5f  $ 50 um to the logic
Cw_d30 d30 vss 7.5f  $ 50 um to the logic
Cw_d31 d31 vss 7.5f  $ 50 um to the logic
Cw_d32 d32 vss 7.5f  $ 50 um to the logic
Cw_d33 d33 vss 7.5f  $ 50 um to the logic
Cw_d34 d34 vss 7.5f  $ 50 um to the logic
Cw_d35 d35 vss 7.5f  $ 50 um to the logic
Cw_d36 d36 vss 7.5f  $ 50 um to the logic
Cw_d37 d37 vss 7.5f  $ 50 um to the logic
Cw_d38 d38 vss 7.5f  $ 50 um to the logic
Cw_d39 d39 vss 7.5f  $ 50 um to the logic
Cw_d40 d40 vss 7.5f  $ 50 um to the logic
Cw_d41 d41 vss 7.5f  $ 50 um to the logic
Cw_d42 d42 vss 7.5f  $ 50 um to the logic
Cw_d43 d43 vss 7.5f  $ 50 um to the logic
Cw_d44 d44 vss 7.5f  $ 50 um to the logic
Cw_d45 d45 vss 7.5f  $ 50 um to the logic
Cw_d46 d46 vss 7.5f  $ 50 um to the logic
Cw_d47 d47 vss 7.5f  $ 50 um to the logic
Cw_d48 d48 vss 7.5f  $ 50 um to the logic
Cw_d49 d49 vss 7.5f  $ 50 um to the logic
Cw_d50 d50 vss 7.5f  $ 50 um to the logic
Cw_d51 d51 vss 7.5f  $ 50 um to the logic
Cw_d52 d52 vss 7.5f  $ 50 um to the logic
Cw_d53 d53 vss 7.5f  $ 50 um to the logic
Cw_d54 d54 vss 7.5f  $ 50 um to the logic
Cw_d55 d55 vss 7.5f  $ 50 um to the logic
Cw_d56 d56 vss 7.5f  $ 50 um to the logic
Cw_d57 d57 vss 7.5f  $ 50 um to the logic
Cw_d58 d58 vss 7.5f  $ 50 um to the logic
Cw_d59 d59 vss 7.5f  $ 50 um to the logic
Cw_d60 d60 vss 7.5f  $ 50 um to the logic
Cw_d61 d61 vss 7.5f  $ 50 um to the logic
Cw_d62 d62 vss 7.5f  $ 50 um to the logic
Cw_d63 d63 vss 7.5f  $ 50 um to the logic
Cw_e0 e0 vss 7.5f  $ 50 um to the logic
Cw_e1 e1 vss 7.5f  $ 50 um to the logic
Cw_e2 e2 vss 7.5f  $ 50 um to the logic
Cw_e3 e3 vss 7.5f  $ 50 um to the logic
Cw_e4 e4 vss 7.5f  $ 50 um to the logic
Cw_e5 e5 vss 7.5f  $ 50 um to the logic
Cw_e6 e6 vss 7.5f  $ 50 um to the logic
Cw_e7 e7 vss 7.5f  $ 50 um to the logic
.ends rx_deser
