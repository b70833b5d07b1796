* divide-by-two with I and Q outputs
.subckt div2 ckp ckn ip in qp qn vb vcc vss
* master: transparent while ckn is high, data = slave's inverse (sn on d, sp on dn)
Xm sn sp ckn ckp mp mn vb vcc vss div2_latch nx=4 rel=16.57u rll=2.615u
* slave: transparent while ckp is high, data = master
Xs mp mn ckp ckn sp sn vb vcc vss div2_latch nx=4 rel=16.57u rll=2.615u
* internal wires master <-> slave and to the followers (about 30 um)
Cw_mp mp vss 4.5f
Cw_mn mn vss 4.5f
Cw_sp sp vss 4.5f
Cw_sn sn vss 4.5f
Xfip mp ip vb vcc vss div2_ef nx=3 rel=22.52u rsl=3.577u
Xfin mn in vb vcc vss div2_ef nx=3 rel=22.52u rsl=3.577u
Xfqp sp qp vb vcc vss div2_ef nx=3 rel=22.52u rsl=3.577u
Xfqn sn qn vb vcc vss div2_ef nx=3 rel=22.52u rsl=3.577u
.ends div2

.subckt div2_2g ckp ckn ip in qp qn vb vcc vss
* latches at 0.3 mA (1 k loads, 0.3 V of swing): their delay with the I followers' sets
* where the 2 GHz edges fall between the two first stages' transitions (demux12.spice)
Xm sn sp ckn ckp mp mn vb vcc vss div2_latch nx=3 rel=22.52u rll=3.577u
Xs mp mn ckp ckn sp sn vb vcc vss div2_latch nx=3 rel=22.52u rll=3.577u
Cw_mp mp vss 4.5f
Cw_mn mn vss 4.5f
Cw_sp sp vss 4.5f
Cw_sn sn vss 4.5f
* I followers 0.5 mA: four demux12_2g (20 clock bases), retime, converter, 600 um of wire
Xfip mp ip vb vcc vss div2_ef nx=5 rel=13u rsl=2.04u
Xfin mn in vb vcc vss div2_ef nx=5 rel=13u rsl=2.04u
* Q followers 0.2 mA: one 150 um branch
Xfqp sp qp vb vcc vss div2_ef nx=2 rel=34.43u rsl=5.5u
Xfqn sn qn vb vcc vss div2_ef nx=2 rel=34.43u rsl=5.5u
.ends div2_2g

* div2_latch: CML D latch, transparent while ck is high. d dn at H level, ck ckn at L
* level, q qn at H level (swing = tail current x load, 0.3 V).
* nx: tail units (nx x 100 uA, Nx=nx on the bias line); rel: its rsil emitter resistor
* length at 0.5 um (1 k / nx); rll: the rppd load length at 1 um (0.3 V / current).
.subckt div2_latch d dn ck ckn q qn vb vcc vss nx=4 rel=16.57u rll=2.615u
* clock pair: Nx=1 (0.2 to 0.4 mA, well under peak-fT current: least base capacitance)
XQc1 xa ck t vss npn13G2 Nx=1
XQc2 xb ckn t vss npn13G2 Nx=1
* data pair: d high pulls qn low, so q follows d
XQd1 qn d xa vss npn13G2 Nx=1
XQd2 q dn xa vss npn13G2 Nx=1
* hold pair: cross-coupled on the outputs
XQh1 qn q xb vss npn13G2 Nx=1
XQh2 q qn xb vss npn13G2 Nx=1
* loads: rppd 1 um wide, 260 ohm/sq + 70 ohm of heads
XRl1 vcc q vss rppd w=1u l={rll}
XRl2 vcc qn vss rppd w=1u l={rll}
* tail: nx units of the bias line
XQt t vb et vss npn13G2 Nx={nx}
XRe et vss vss rsil w=0.5u l={rel}
.ends div2_latch

* div2_ef: emitter follower, H level in, L level out. rsl: rppd series drop at 1 um wide
* (0.3 V at the tail current) between the output and the tail, so the tail's Vce stays
* under 1.4 V at fast; nx, rel: the tail as in div2_latch.
.subckt div2_ef a y vb vcc vss nx=3 rel=22.52u rsl=3.577u
* follower Nx=1: 0.3 mA plus the charging current of about 0.15 pF
XQf vcc a y vss npn13G2 Nx=1
XRs y f vss rppd w=1u l={rsl}
XQt f vb et vss npn13G2 Nx={nx}
XRe et vss vss rsil w=0.5u l={rel}
.ends div2_ef
