* esd_pad: one receiver pad with the kit's ESD diodes, its own plate capacitance and the
* wire to the front end. `pad` is the bond pad (the channel lands here), `core` is what the
* front end sees.
* Capacitance per leg at the operating point (pad at the FE input common mode, about 1.95 V
* typical): the two kit ESD diodes about 57 fF together (diodevdd_2kv at 0.5 V reverse,
* diodevss_2kv at 1.95 V reverse) + pad plate 128 fF + wire 15 fF = 200 fF, the lane's pad
* budget (benches/fe_ac.sp prints it as pad_c_ff at each corner).
* Ports: pad, core, vcc, vss.
.subckt esd_pad pad core vcc vss
* primary ESD: the kit's 2 kV diodes, pad to VCC and VSS; they stay reverse biased because
* the pad sits at the FE's own common mode (0.3 to 0.6 V below VCC) with at most 0.2 V swing
XDp vcc pad vss diodevdd_2kv
XDn vcc pad vss diodevss_2kv
* pad plate: the kit's bondpad model is empty, so the top-metal pad's own capacitance to the
* substrate is this labelled element (ideal, as a wire load is): 128 fF closes the 200 fF budget
Cpad_plate pad vss 128f
* pad-to-core strap: the metal wire's few ohms, drawn as a wide rsil bar (w 20u, l 4u: about
* 1.9 ohm) so that no ideal element joins pad and core
XRstrap pad core vss rsil w=20u l=4u
* wire from the pad to the front end's input devices: about 100 um at 0.15 fF/um
Cw_core core vss 15f
.ends esd_pad
