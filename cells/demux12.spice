* CML 1:2 demultiplexer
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
