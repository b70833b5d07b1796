* demux12: CML 1:2 demultiplexer, master-slave-slave (one path a master-slave flip-flop,
* the other a master-slave-slave, so both outputs change together).
* Ports: dp dn (data, H level), ckp ckn (clock, L level), q0p q0n q1p q1n (H level:
* high VCC, low VCC - 0.3 V, CM VCC - 0.15 V), vb, vcc, vss.
* q0 takes the bit captured on the clock's rising edge (ckp - ckn going up): latch B1,
*    transparent while the clock is low, closes on it; B2 passes it while the clock is high.
* q1 takes the bit captured on the falling edge before: A1 (transparent while high) closes
*    on the falling edge, A2 holds it from the rising edge, A3 passes it while high.
* Both outputs change shortly after the rising edge, once per clock period; after each
* rising edge q1 holds the older of the two bits, q0 the newer.
* Lane use (R3; checked by tests/review/r3_demux_timing.py, 0 S bit errors):
*   DE -> demux12 on 4 GHz I (div2 ip/in, changes after CK8 falls; its edges fall mid-way
*   in DE's bits), DO -> demux12 on 4 GHz Q (div2 qp/qn, changes after CK8 rises).
*   All four demux12_2g on 2 GHz I (div2_2g ip/in), whose edges fall between the DE and
*   DO first stages' transitions (62.5 ps apart). With b the DE bit taken by the last
*   4 GHz I rising edge before a 2 GHz I rising edge, the word after that edge is
*   S0..S7 = UI 2(b-3), 2(b-3)+1, ..., 2b, 2b+1:
*     E first stage q1 -> demux12_2g: q1 = S0, q0 = S4;  E q0 -> q1 = S2, q0 = S6
*     O first stage q1 -> demux12_2g: q1 = S1, q0 = S5;  O q0 -> q1 = S3, q0 = S7
* Two variants, same ports:
*   demux12     4 GHz: five latches at 0.3 mA (1.5 mA), 1 k loads.
*   demux12_2g  2 GHz: sampling latches A1 B1 and A2 at 0.2 mA, output latches A3 B2 at
*               0.1 mA (0.8 mA).
.subckt demux12 dp dn ckp ckn q0p q0n q1p q1n vb vcc vss
XA1 dp dn ckp ckn a1p a1n vb vcc vss demux12_latch nx=3 rel=22.52u rll=3.577u
XA2 a1p a1n ckn ckp a2p a2n vb vcc vss demux12_latch nx=3 rel=22.52u rll=3.577u
XA3 a2p a2n ckp ckn q1p q1n vb vcc vss demux12_latch nx=3 rel=22.52u rll=3.577u
XB1 dp dn ckn ckp b1p b1n vb vcc vss demux12_latch nx=3 rel=22.52u rll=3.577u
XB2 b1p b1n ckp ckn q0p q0n vb vcc vss demux12_latch nx=3 rel=22.52u rll=3.577u
* internal latch-to-latch wires (about 25 um)
Cw_a1p a1p vss 3.75f
Cw_a1n a1n vss 3.75f
Cw_a2p a2p vss 3.75f
Cw_a2n a2n vss 3.75f
Cw_b1p b1p vss 3.75f
Cw_b1n b1n vss 3.75f
.ends demux12

.subckt demux12_2g dp dn ckp ckn q0p q0n q1p q1n vb vcc vss
* sampling latches at 0.2 mA (1.5 k): they close on 250 ps bits
XA1 dp dn ckp ckn a1p a1n vb vcc vss demux12_latch nx=2 rel=34.43u rll=5.5u
XA2 a1p a1n ckn ckp a2p a2n vb vcc vss demux12_latch nx=2 rel=34.43u rll=5.5u
* output latches at 0.1 mA (3 k: rppd 0.5 um x 5.5 um, 260 x 11 + 140): once per 500 ps into
* a converter input
XA3 a2p a2n ckp ckn q1p q1n vb vcc vss demux12_latch nx=1 rel=70.14u rll=5.5u rlw=0.5u
XB1 dp dn ckn ckp b1p b1n vb vcc vss demux12_latch nx=2 rel=34.43u rll=5.5u
XB2 b1p b1n ckp ckn q0p q0n vb vcc vss demux12_latch nx=1 rel=70.14u rll=5.5u rlw=0.5u
Cw_a1p a1p vss 3.75f
Cw_a1n a1n vss 3.75f
Cw_a2p a2p vss 3.75f
Cw_a2n a2n vss 3.75f
Cw_b1p b1p vss 3.75f
Cw_b1n b1n vss 3.75f
.ends demux12_2g

* demux12_latch: CML D latch, transparent while ck is high; d at H level, ck at L level,
* q at H level. nx: tail units (Nx=nx, 100 uA each); rel: rsil emitter resistor length at
* 0.5 um (1 k / nx); rll: rppd load length at width rlw.
.subckt demux12_latch d dn ck ckn q qn vb vcc vss nx=3 rel=22.52u rll=3.577u rlw=1u
* clock pair Nx=1: 0.1 to 0.3 mA, least load on the divider's followers
XQc1 xa ck t vss npn13G2 Nx=1
XQc2 xb ckn t vss npn13G2 Nx=1
* data pair: q follows d while ck is high
XQd1 qn d xa vss npn13G2 Nx=1
XQd2 q dn xa vss npn13G2 Nx=1
* hold pair
XQh1 qn q xb vss npn13G2 Nx=1
XQh2 q qn xb vss npn13G2 Nx=1
XRl1 vcc q vss rppd w={rlw} l={rll}
XRl2 vcc qn vss rppd w={rlw} l={rll}
XQt t vb et vss npn13G2 Nx={nx}
XRe et vss vss rsil w=0.5u l={rel}
.ends demux12_latch
