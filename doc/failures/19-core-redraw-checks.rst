Core redraw for the 4.5 mA stage 2: three misses
================================================

These came up while the core was redrawn for the new stage 2 (90-finger M3
and M4, its own cascode bias VC2, C_DEC half damped by R_DAMP, the clamp
diode D_RFG). They are layout checks, so no corner applies.

**C_OUT's top plate left open.** The first extraction
(build/layout/nahla_core.spice) listed C_OUT between D2 and a net of its
own instead of RFOUT. The via4 row from the metal4 above the plate to the
RFOUT metal5 had been painted 0.8 um tall, the size of one via4 cut. Magic
only writes via4 cuts into a contact area of at least 1.18 um (a 0.8 um
cut and its 0.19 um border), so the GDS had no via4 there. The area is now
1.2 um tall, and C_OUT lands on RFOUT.

**N-wells too close in the bias row.** The first `signoff run --only
drc,lvs` failed nwell.2a (2 in KLayout, 3 in Magic) and hvi.5 (2 in Magic)
at the right end of the bias PMOS mirror. MP_C2 made the row one unit
longer, so its right dummy came within 0.8 um of the well of XMP_PD, which
was itself 0.39 um from the well of XMP_DEN after a first shift. Wells on
the same net must still be 1.27 um apart unless they merge. XMP_PD now sits
at 48.0 um and XMP_DEN at 51.4 um, with 1.3 and 1.29 um between the wells.

**A notch in XM1's gate wire.** The same run failed m1.2 and met1.2 at the
via that joins D_RFG's anode wire to XM1's gate. Its metal1 pad sat 0.01 um
above the horizontal gate bar, which left a 0.01 um slot beside the
vertical wire. The via moved down 0.1 um so that the pad overlaps the bar.

The second run passed DRC in both decks, and LVS matched 97 devices and
17 ports.
