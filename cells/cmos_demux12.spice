* CMOS 1:2 demultiplexer
.subckt cmos_demux12 d ck q0 q1 vdd vss
* local clock phases: ckb drives the pmos gates of high-open latches, ckd their nmos gates;
* sized for five latches (about 4 um of gate per phase)
XMcn1 ckb ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMcp1 ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMcn2 ckd ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMcp2 ckd ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* q0 path: open while ck low (captures at rising), then open while ck high; two inversions,
* so q0 = d straight from the second latch's inverter
XLa d a1 ckb ckd vdd vss cmos_demux12_lat
XLb a1 q0 ckd ckb vdd vss cmos_demux12_lat
* q1 path: open while ck high (captures at falling), open low, open high; three inversions
XLc d b1 ckd ckb vdd vss cmos_demux12_lat
XLd b1 b2 ckb ckd vdd vss cmos_demux12_lat
XLe b2 b3 ckd ckb vdd vss cmos_demux12_lat
* q1 inverter: restores the sense; as strong as a latch output (next cell's gates, 40 um)
XMon q1 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMop q1 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends cmos_demux12

* cmos_demux12_lat: inverting static latch, open (q = not d) while en = 1 (enb = 0).
.subckt cmos_demux12_lat d q en enb vdd vss
* transmission gate: 0.5/1 um, about 1.5 kohm, passes a bit into about 5 fF in < 40 ps
* at slow_cold and overrides the keeper 6:1
XMtn d en x vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMtp d enb x vdd sg13_lv_pmos w=1u l=0.13u ng=1
* forward inverter: drives the next latch's gate (or the next cell) and the keeper
XMin q x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMip q x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* keeper: minimum width, double length, so the gate (and its driver) wins at every corner
XMkn x q vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1
XMkp x q vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1
.ends cmos_demux12_lat
