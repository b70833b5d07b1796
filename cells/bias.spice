* bias line
.subckt bias iref vb vcc vss
* reference unit: the same device and resistor as one tail unit (100 uA, 100 mV on RE)
XQref cref vb eref vss npn13G2 Nx=1
* 1 kohm rsil: 7 ohm/sq, 0.5 um wide -> 70 um; rsil keeps the ratio to every tail's RE
XRref eref vss vss rsil w=0.5u l=70u
* 3 kohm in the reference's collector: 0.3 V at 100 uA keeps Vce(Qref) near 1.3 V
* (rppd about 260 ohm/sq: 0.5 um wide, 5.6 um long)
XRc iref cref vss rppd w=0.5u l=5.6u
* beta helper: the line feeds about 700 units' bases (70 mA / beta ~ 0.2 mA at slow_cold);
* a follower keeps that base current out of the reference
XQf cf iref vb vss npn13G2 Nx=1
* diode from VCC: one Vbe (about 0.8 V) off the follower's collector, so Vce(Qf) is about
* 0.8 V at typical and 1.0 V at fast; unlike a resistor it does not let the follower
* saturate when the line's tails pull a current spike through it at a clock edge
XQd vcc vcc cf vss npn13G2 Nx=1
* follower pull-down: 0.9 V / 6 kohm = 150 uA, so the follower never cuts off when the
* line's load steps; rppd 260 ohm/sq, 1 um wide -> 23 um
XRf vb vss vss rppd w=1u l=23u
* line decoupling: 2 pF MIM (about 1.5 fF/um2, 36 x 36 um) holds vb against the tails'
* switching; with the follower's 1/gm it also sets the loop's dominant pole
XCd vb vss cap_cmim w=36u l=36u
* estimated wire load of the vb line across the core (about 600 um at 0.15 fF/um)
Cw_vb vb vss 90f
.ends bias
