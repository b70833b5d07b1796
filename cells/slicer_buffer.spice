* slicer_buffer: drives the five slicer inputs (E+, E-, O+, O-, error) from CTLE2.
* A split-tail npn13G2 pair, 2 mA a side (4 mA), with a fixed RS || CS degeneration whose
* zero cancels the load pole: the loads (124 ohm) see five slicer preamp bases plus five
* 150 um branches of wire (about 5 x 30 fF a side), a pole near 6 GHz on its own; the emitter
* zero 1/(2 pi (RS/2) CS) puts it back so the buffer is flat to about 12 GHz.
*   DC gain = RL / (re + RS/2) (+0.5 to +0.8 dB); HF gain rises toward RL / re as CS takes over.
* benches/sbuf.sp (schematic): within -0.8 / +0.17 dB of DC up to 12 GHz, -3 dB at 24 to 29 GHz,
* 0.15 to 0.3 dB of compression at 640 mVppd out, over the four corners.
* No emitter followers: the output CM must be VCC - 0.25 V, above where a follower could
* sit, and the input (CTLE2 out, VCC - 0.25 V) feeds the pair directly.
* Ports: inp inn (analog in, CM VCC - 0.25 V), outp outn (analog out, CM VCC - 0.25 V,
*        to five slicer inp/inn), vb (bias line); supplies vcc vss.
* Output sense: non-inverting.
.subckt slicer_buffer inp inn outp outn vb vcc vss
* loads 124 ohm rppd (6 um wide for 2 mA): output CM VCC - 0.25 V
XRL1 vcc outn vss rppd w=6u l=2.6u
XRL2 vcc outp vss rppd w=6u l=2.6u
* input pair Nx=4: 0.5 mA per finger at rest, 1 mA at full steering
XQ1 outn inp e1 vss npn13G2 Nx=4
XQ2 outp inn e2 vss npn13G2 Nx=4
* split tails, 2 mA each: N = 20 units (Nx=10, m=2) over 50 ohm rsil
XQT1 e1 vb t1 vss npn13G2 Nx=10 m=2
XRT1 t1 vss vss rsil w=4u l=27.3u
XQT2 e2 vb t2 vss npn13G2 Nx=10 m=2
XRT2 t2 vss vss rsil w=4u l=27.3u
* degeneration RS = 180 ohm rppd: gain about 1 and a linear range past 0.8 Vppd in
XRS e1 e2 vss rppd w=4u l=2.5u
* CS 150 fF a side (cap_cmim 10 x 10 um) to vss: zero 1/(2 pi 90 ohm 150 fF) ~ 12 GHz
* with the tail and pair capacitance, cancelling the load pole
XC1 e1 vss cap_cmim w=10u l=10u
XC2 e2 vss cap_cmim w=10u l=10u
.ends slicer_buffer
