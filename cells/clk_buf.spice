* CK8 buffers
.subckt clk_buf inp inn outp outn vb vcc vss
* followers' tails: 12 units (Nx=6 m=2, RE 83 ohm = rsil 1.2 x 13 um); series drop
* 0.3 V / 1.2 mA = 250 ohm (rppd 1 um: 260 x 0.69 + 70)
Xc inp inn outp outn vb vcc vss clk_buf_core nxf=6 mf=2 wre=1.2u lrs=0.69u
.ends clk_buf

.subckt clk_buf_m inp inn outp outn vb vcc vss
* followers' tails: 7 units (Nx=7 m=1; RE 143 ohm = rsil 0.7 x 13 um);
* series drop 0.3 V / 0.7 mA = 430 ohm (rppd 1 um: 260 x 1.385 + 70)
Xc inp inn outp outn vb vcc vss clk_buf_core nxf=7 mf=1 wre=0.7u lrs=1.385u
.ends clk_buf_m

* clk_buf_core: the pair and the followers. nxf, mf: Nx and m of each follower tail
* (nxf x mf units of the bias line); wre: its rsil RE width at 13 um (1 k / units);
* lrs: length of the rppd series drop (1 um wide) between output and tail.
.subckt clk_buf_core inp inn outp outn vb vcc vss nxf=6 mf=2 wre=1.2u lrs=0.69u
* pair: Nx=1 each at 1.0 mA (near peak fT, least capacitance on clk_rx's output)
XQ1 an inp te vss npn13G2 Nx=1
XQ2 ap inn te vss npn13G2 Nx=1
* emitter-side drop 300 ohm x 1 mA = 0.3 V: with the input high at VCC the emitters sit
* at VCC - Vbe (1.76 V at fast), which alone would put the tail at Vce 1.66 V > 1.6 V;
* rppd 1 um: 260 x 0.885 + 70 = 300 ohm
XRs te tc vss rppd w=1u l=0.885u
* loads: 0.3 V / 1.0 mA = 300 ohm (rppd 1.5 um wide: 260 x 1.46 / 1.5 + 46.7)
XRl1 vcc ap vss rppd w=1.5u l=1.46u
XRl2 vcc an vss rppd w=1.5u l=1.46u
* tail: 10 units (1.0 mA): Nx=5 m=2, RE 100 ohm = rsil 1 x 13 um
XQt tc vb et vss npn13G2 Nx=5 m=2
XRe et vss vss rsil w=1u l=13u
* followers: Nx=2 for the peak current of a rising edge into 0.15 to 0.35 pF
XQfp vcc ap outp vss npn13G2 Nx=2
XQfn vcc an outn vss npn13G2 Nx=2
* series drop (0.3 V) to the follower tails: keeps the tail's Vce <= 1.4 V at fast
XRsp outp fp vss rppd w=1u l={lrs}
XRsn outn fn vss rppd w=1u l={lrs}
XQtp fp vb etp vss npn13G2 Nx={nxf} m={mf}
XRep etp vss vss rsil w={wre} l=13u
XQtn fn vb etn vss npn13G2 Nx={nxf} m={mf}
XRen etn vss vss rsil w={wre} l=13u
.ends clk_buf_core
