Stage 2 layout: three misses before a clean piece
=================================================

These come from the drawn stage2_block (layout/stage2.tcl) on its own, with a
piece schematic that holds the stage 2 devices and the stage 2 replicas of
lna_bias. They are layout checks, not benches, so no corner applies.

**Replicas open in LVS.** The first `signoff extract` of the piece found
8 nfet_01v8 against 4 in the schematic and left MN_3R, MN_4R and all four
dummies with their own drain, gate and source nets. The single-finger
devices sat 0.79 um left of where the wiring expected them. Their
FIXED_BBOX is ±158 in the generated cell, which is 0.79 um at magscale 1 2,
and the placement had used 1.58 um as the half width. With the half width
fixed, the dummies came out with every terminal on VSS, netgen dropped them,
and LVS matched (17 devices, 7 ports).

**C12 units too close.** The first full DRC (`signoff run --only drc,lvs`)
flagged capm.2b (1.2 um between MIM bottom plates) in KLayout and capm.11
(1.34 um from a cap to unrelated metal3) in Magic, between the two 22 x 22
units of C12 placed 1.0 um apart. Both plates are D1, but the rules do not
look at the net. The units now sit 1.6 um apart.

**Small gate pads.** The same run flagged met1.6 and m1.6 (0.083 um² of
metal1) on the lower gate pad of MN_3R and MN_4R. The generator draws a
0.29 x 0.23 um pad (0.067 um²) at both ends of a single finger, and only the
upper one is wired. The lower pads are grown to 0.29 x 0.34 um.

The second full run passed DRC in both decks and matched in LVS.
