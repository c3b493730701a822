C_ESD stacked: the metal4 MIM does not fit over the metal3 one as generated
===========================================================================

C_ESD went to 4.3 pF by stacking a 23 um cap_mim_m3_2 on each of its two
23 um cap_mim_m3_1 units, since the left column of stage1_block has no room
for larger caps. This is a layout matter, so no corner applies. No check
failed, because the generated cells were read (``writeall force``) before
anything was wired, but the rules moved the column.

**Cause.** The kit's cap_mim_m3_2 generator draws its metal4 bottom plate
26.49 um wide, 0.4 um beyond the cap on three sides and out over a via4
strip on the fourth that lifts the bottom plate to metal5. The whole
cap_mim_m3_1 below is only 24.86 um wide with its own bottom-plate strip, so
a metal4 MIM centred on it puts its metal4 (ESD_OUT) over the metal3 MIM's
metal4 strip (RFIN) and shorts the two nets. Three rules then leave very
little room:

.. list-table::
   :header-rows: 1

   * - Rule
     - Deck
     - Asks for
   * - cap2m.8
     - Magic
     - a metal4 MIM that overlaps a metal3 MIM's top-plate contact covers
       it (to within 0.06 um)
   * - cap2m.11
     - Magic
     - 1.34 um from a metal4 MIM to metal4 that does not surround it
   * - cap2m.11
     - KLayout
     - 0.5 um from a metal4 MIM to metal4 that does not touch it

The top-plate contact of the metal3 MIM ends 1.355 um short of its RFIN
strip, so the right edge of the 23 um metal4 cap has well under 0.1 um of
play. With
the cap there, the generator's metal4 plate still runs over the RFIN strip.
Turned round, the plate clears the strip but reaches 3.1 um beyond the
metal3 MIM on the pin side, and the column's metal3 started 0.47 um from
the core's left edge.

**Fix.** The metal4 MIMs are turned round (180 degrees), so that their
strip lies on the pin side and their plate ends 0.95 um short of the RFIN
strip. Their cap edge is 1.35 um from the RFIN strip and covers the contact
below with 0.005 um to spare. The whole column moved 2.8 um to the right
so that the metal5 strips start at x = 0.08 um, and the RFIN bar moved with
it, still right of the column and 1.97 um from M1's D1 band. The metal4 bar
across the top is held 1.4 um above the upper metal4 MIM for the same
Magic rule, and the plates and strips of the two units are filled together
(1.19 um apart, under metal5 spacing and KLayout's 1.2 um between MIM
bottom plates). The first `signoff run --only drc,lvs` passed DRC in both
decks and matched 98 devices and 17 ports.
