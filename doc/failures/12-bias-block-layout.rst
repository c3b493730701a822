Mismatches met while drawing bias_block
=======================================

These came up while bias_block (the bias generator, the detector and the
ATEST mux) was drawn in Magic. Each figure is from the LVS match of
``signoff extract`` on bias_block alone, against its schematic without the
wire-load estimates. No corner applies.

**Mux devices twice as wide.** The first layout reported every mux device at
twice its size: XMN3 W=16 against W=8 in the schematic, XMP3 W=48 against
W=24, and the same for the other three gates. The kit's MOSFET generator
takes ``w`` as the width of one finger, while the schematic's W is the total
over ``nf`` fingers. The mux devices are now generated with ``w 4 nf 2`` and
``w 12 nf 2``, and the match reports equal sizes. Any nf > 1 device in the
other pieces needs the same division.

**rfg shorted to mir.** The next layout had 32 nets against 33, with rfg and
mir merged. XM1's gate riser and its drain riser were both on metal3 and
0.235 um apart, so they overlapped. The gate now leaves under the row and
rises 2.3 um to the right of XM1, clear of the drain riser.

**C2 at 30 um.** The MIM generator clamps a side to 30 um by default, so a
31 x 31 um C2 came out 30 x 30 um (about 6% short in area, outside the 1%
that LVS allows). Its own ``wmax`` and ``lmax`` options take the limit to
31 um. The 31 x 31 um plate passes both the KLayout deck and Magic's full
rules, and C2 matches the schematic.
