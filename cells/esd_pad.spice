* esd_pad
.subckt esd_pad pad core vcc vss

* primary ESD
* kit 2 kV diodes, reverse biased at the FE's own common mode
XDp vcc pad vss diodevdd_2kv
XDn vcc pad vss diodevss_2kv

* pad plate
* the kit's bondpad model is empty: 128 fF closes the 200 fF budget
Cpad_plate pad vss 128f

* pad-to-core strap
* about 1.9 ohm of wide rsil, so no ideal element joins pad and core
XRstrap pad core vss rsil w=20u l=4u

* wire loads
* pad to the front end's input devices, about 100 um
Cw_core core vss 15f
.ends esd_pad
