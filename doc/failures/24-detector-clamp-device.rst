Detector gate clamp as a PMOS
=============================

**Seen.** The clamp on the detector gate rfg
(doc/failures/23-detector-gate-zap.rst) was first a kit diode, D_RFG
(diode_pd2nw_05v5, 0.45 by 0.45 um, from rfg to VDD). In ngspice this diode
conducted about 76 A forward at 0.6 V and leaked 3.1 uA at 1.8 V reverse
(tt, 27 C), where a diode of its size leaks femtoamperes.

**Cause.** Magic's sky130 extraction writes a diode's area and perimeter
multiplied by 1e12 and 1e6 (area=2.025e+11 perim=1.8e+06 for D_RFG), and
the schematic carried the same figures so that LVS would match. The kit's
diode models take these instance figures as they stand, because the kit's
``.option scale`` does not reach them, so ngspice simulates a diode a
trillion times too large. No kit diode can therefore sit in a part of the
design that is simulated from its extraction.

**Fix.** The clamp is now MP_RFG, a pfet_01v8 of W 0.42 um and L 0.15 um
with its gate, bulk and one source/drain on VDD and the other on rfg. It is
off in every mode, and during a zap on RFOUT it takes rfg to VDD through its
drain junction and its channel. Its junctions are given as for every MOSFET
(ad 0.1218, pd 1.42), and ngspice reads those correctly.

In the layout MP_RFG takes the place of D_RFG, 4.7 um under XM1, drawn by
the kit's pfet generator in an n-well of its own. Its drain lies right under
XM1's gate wire, so the metal2 wire runs straight down to it, and its gate
and source are tied to the left side of its ring in metal1. The well is 2.1
by 2.3 um and the nearest other well is 6.4 um away, so the nwell.2a and
hvi.5 spacings of doc/failures/19-core-redraw-checks.rst did not come up.
The first ``signoff run signoff/nahla_core.toml`` on it passed, with DRC
clean in both decks and LVS matching 98 devices and 17 ports. The extraction
lists MP_RFG as a pfet_01v8 of W 0.42 um and L 0.15 um between rfg and VDD,
and no diode.

The wiring capacitance on rfg went from 15.15 to 15.23 fF. Most of it is to
VSS (6.5 fF) and to RFOUT (5.1 fF beside C1 itself), and the rise is on the
part to VDD (1.71 to 1.83 fF).
