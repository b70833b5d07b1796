## bias: two Vbe across the reference and the follower (SOA)
- Failed: the first bias line (beta-helper mirror, follower collector on VCC) put 1.61 V on
  both the reference's and the follower's Vce at typical, flagged by `.option warn=1` in the
  first lane run.
- Cause: the reference's collector sits at Vbe(ref) + Vbe(follower), the follower's at VCC
  over a base at about 0.89 V.
- Fix: 3 kohm in the reference's collector (0.3 V) and 2.4 kohm in the follower's (0.6 V);
  Vce is now 1.3 and 1.0 V at typical, 1.45 and 1.2 V at fast (bias-cell check, every corner).

## Lane bench: relative include paths
- Failed: the first lane deck could not find its header.
- Cause: ngspice runs in the run folder; the deck named the header relative to the root.
- Fix: the deck writer resolves every include to an absolute path.

## Hierarchy: variants of a cell are cells of their own
- Failed: signoff's netlist of bench `lane` held demux12 but not demux12_2g.
- Cause: signoff copies a listed cell's subcircuit and what it instantiates, not the rest
  of its file.
- Fix: demux12_2g, div2_2g and cml2cmos_l are listed as cells with the same schematic file.
