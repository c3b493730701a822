The drawn core
==============

nahla_core (both stages, the bias generator, the detector, the ATEST mux and
C_ESD) is drawn in Magic by layout/nahla_core.tcl, which places the kit's
devices through the kit's own generators and draws every wire at fixed
coordinates. ``make layout`` runs it in build/layout and writes the GDS
there, then extracts it (layout/extract.tcl). The coils, the pad and the
rail clamp stay outside the core, in nahla_top.

.. image:: layout.png

The picture is made from the built GDS by ``make picture``
(layout/picture.py, KLayout's Python module).

Floorplan
---------

The core is 584 um by 269 um (157,087 um\ :sup:`2`, as signoff measures it).
It is made of four cells, each in a file of its own:

.. list-table::
   :header-rows: 1

   * - Cell
     - File
     - Contents
     - Place
   * - stage1_block
     - layout/stage1.tcl
     - M1 in an isolated p-well and M2 on the substrate, C_GS, R_B1,
       C_VB1, C_VC1, R_SH1, the bias filter R_FVB1, C_ESD (two metal3 MIMs,
       each under a stacked metal4 MIM) and the replicas MN_1R and MN_2R
     - top left
   * - stage2_block
     - layout/stage2.tcl
     - M3, M4, R_S3, C12, C_TAP, R_B2, C_VB2, C_VC2, R_SH2, C_OUT, the
       replicas MN_3R and MN_4R and the replica string R_S3R
     - top middle
   * - bias_block
     - layout/bias.tcl
     - the rest of lna_bias with both cascode generators (VC and VC2),
       rf_detector with its gate clamp MP_RFG, and atest_mux, with their
       kit inverters
     - under the stages
   * - decap_array
     - layout/decap.tcl
     - C_DEC and C_DAMP, 40 MIM units of 30 um in 5 columns each, and
       R_DAMP
     - right

The RF path runs left to right along the top: RFIN, ESD_OUT, G1 and S1 leave
stage 1 at the core's left edge, and D1, D2 and RFOUT go up to the top edge
on metal5. RFOUT also runs down the right side of stage 2 on metal4 to the
detector's coupling cap C1, which sits at the bias block's RFOUT pin. The
bias lines VB1, VB2, VC and VC2 cross the 50 um channel between the bias
block and the stages on metal2 tracks. VC serves stage 1 alone, and VC2 has
a track of its own, 8.5 um above the VC track, to the cascode gate of
stage 2. VDD is a metal4 rail along the top edge that meets the top-plate
bar of the decoupling arrays; VSS comes up the free left side of the bias
block on metal5, joins the stage buses, and runs under the bias block on
metal5 to C_DEC's bottom-plate bar, with a second metal5 strap across the
channel and down over C_DEC's first column.

Matching and RF practice
------------------------

- M1 is four rows of 50 fingers of 5 um and M2 two rows above them. The
  rows of each device share a row pitch, so that the generators' tap
  rings of neighbouring rows coincide: M1's rings form a mesh tied to S1
  in the isolated p-well (see below) and M2's a mesh tied to VSS. Each gate
  finger is contacted at both ends (the generator's ``min_allc 0``), and
  metal1 and metal2 gate bars along both ends of each row are fed from
  spines at both row ends.
- Source and drain stripes rise into alternating metal3 and metal4 bands
  (d0, S1, d0, S1, d0, D1, d0), and the S1 bands leave through a strap
  10.8 um wide on metal3 to metal5 to the S1 pin. The d0 band between M1
  and M2 spans the n-well ring between them, so it is 24.8 um wide and
  8.1 um long, and M1's drains and M2's sources meet across it.
- Every replica sits beside its stage device, with the same 5 um finger and
  orientation and a dummy at each end: MN_1R beside M1, MN_2R beside M2,
  MN_3R in the M3 row and MN_4R in the M4 row, each row in one ring.
- M3 and M4 are 90 fingers of 5 um each, on the same pattern: sources and
  drains on metal2 bars (s3, d3 and D2), gate bars on metal1, the M4 gate
  fed on a metal3 band over its row.
- R_S3 (30 units in parallel) and its replica string R_S3R (3 in series)
  are one array of 35 units of 1.41 by 2.85 um with a dummy unit at each
  end. R_S3R lies under the replicas and R_S3 under M3, running on 12 um
  past M3's left end, where the s3 bar follows it on metal2.
- The detector's square-law device XM1 and its bias twin MN_BD share one
  row, one orientation and a dummy at each end, and the detector's mirror
  puts its diode XM3 between the two output halves, with a dummy at each
  end of its row.
- The bias PMOS mirror is drawn in units of W 4.8 um: MP_REF, MP_C, MP_D
  and MP_C2 (W 24 um) are five units each, MP_1 (five times W 21.12 um,
  105.6 um) is 22 and MP_2 (five times W 22.08 um, 110.4 um) is 23. The 65
  units stand in four rows of 17 with a dummy at each end and three spare
  dummies, all in one orientation, and the pattern is described below.
  MP_1 gave up one unit, the one beside MP_REF in the second row, to keep
  the supply under 11 mA at ff_hot.
- C_ESD sits beside RFIN, C_GS between the S1 strap and the G1 feed, and C1
  at the RFOUT pin of the bias block.

C_ESD (4.3 pF) is a column of two 23 um metal3 MIMs beside the RFIN and
ESD_OUT pins, with a 23 um metal4 MIM (cap_mim_m3_2) stacked on each. Each
metal3 MIM has its bottom plate on RFIN and its top plate on ESD_OUT. That
top plate's metal4 is also the bottom plate of the metal4 MIM above it, whose
top plate on metal5 goes back to RFIN. ESD_OUT is thus one metal4 sheet over
the whole column, which meets the pin along its length. RFIN runs on metal4
and metal5 together down the right side of the column, where the bottom-plate
strips of the metal3 MIMs and the top plates of the metal4 MIMs end, and
across the top to its pin. The metal4 MIMs are turned round so that their own
bottom-plate strips lie at the pin edge, away from the RFIN strips below.
Their cap layer covers the top-plate contact of the MIM below and keeps
1.35 um from the RFIN strips, which fixes where the column sits
(doc/failures/20-stacked-esd-mim.rst).

The bias mirror
---------------

The mirror's units are one-finger devices of W 4.8 um and L 1 um on a
2.43 um pitch, so that the rings of neighbouring units coincide. Every
unit has its source on the left and its drain on the right. The rows are
numbered from the bottom, and their codes read from left to right (A for
MP_1, B for MP_2, R for MP_REF, C for MP_C, N for MP_D, E for MP_C2, D and
X for dummies):

.. list-table::
   :header-rows: 1

   * - Row
     - Units
     - Wired to
   * - 4 (turned upside down)
     - D A B B A A B B A A B B A A B B A X D
     - channel Q above it
   * - 3
     - D B A B C R N E B C E E N R C A B A D
     - channel P below it
   * - 2 (turned upside down)
     - D A B A C R N E N R A E N R C B A B D
     - channel P above it
   * - 1
     - D X A B B A A B B A A B B A A B B A D
     - the main channel below it

Each unit has a mirror image through the centre of the array, on the same
device, except for one unit of each device: the odd units sit in the two
middle rows as close to the centre as the pattern allows, and they are
paired A with B, R with C and N with E. The centroids of MP_1 and MP_2
are thus within 0.25 um of the centre and those of the four W 24 um
devices within 1.1 um. Rows 1 and 2 share their rings and their gate bars,
and so do rows 3 and 4. Rows 2 and 3 drop their sources and drains into
channel P between them, so the upper pair sits 0.61 um to the right and
their drops never fall on one line. Where a spare dummy stands beside an
end dummy, their ring straps are joined
(doc/failures/33-core-redraw-new-sizes.rst). Metal3 risers, placed where
the NMOS risers from below leave room, take channels P and Q down to the
main channel, and a metal2 line from the middle unit of each pair takes
its gate bars to pbias.

The mirror fills the bias block from x 0 to 47.3 um and from y 21.9 to
53.4 um, so C_PB, C_VC0 and C_VC0B sit above it, and the power-down
pull-up MP_PD and the detector-bias switch MP_DEN moved 8 um to the right
of their places beside the old single row. C_VC0's top plate reaches the
VC output riser on metal4 under the cap, and C_PB's top plate goes down
to the VDD strap on metal4 over the mirror.

The VC2 generator sits beside the VC one. R_C2 is drawn as two units of
32 um beside R_C, joined at the top, so that both of its ends come down to
the channel; LVS merges the pair into one resistor of 64 um. C_VC0B sits
above C_VC0 with the two bottom plates joined, and MN_C2 and MN_PDC2 extend
the row of NMOS switches.

The detector's gate clamp MP_RFG (pfet_01v8, W 0.42 um, L 0.15 um) is placed
4.7 um under XM1 in an n-well of its own. Its drain goes up to XM1's gate
wire on metal2, a wire of about 3 um. Its gate and source are tied to the
left side of its ring, and the right side of the ring goes to the
detector's VDD track. The nearest other n-well (the detector's inverters)
is 6.4 um away, so the well spacing rules do not come near it. No PMOS on
VDD lies close enough to XM1 to share its well.

C_DEC (5 columns of 8 units) and C_DAMP (the same, to its right) share the
VDD bar over their top plates. Their bottom plates end on two separate bars,
VSS under C_DEC and damp under C_DAMP. R_DAMP (res_generic_po, W 40 um,
L 2.4 um) lies under the damp bar right next to the VSS bar, with its upper
head stacked up to the damp bar and its lower head down to a metal3 strip
that meets the VSS bar through a via3 field. The kit's generator puts the end
contacts of this resistor 2 um from the body by default, which at W 40 um
would add about 4.6 ohm of head poly to the 2.9 ohm body, so R_DAMP is drawn
with ``res_to_endcont 0.2``.

Dummies have every terminal on VSS (VDD for a PMOS); LVS drops them as
shorted devices.

Stage 1's isolated p-well
-------------------------

M1 has its body on S1, so its four rows sit in a p-well of their own: a
deep n-well under them, an n-well ring around them that meets the deep
n-well, and the rows' own tap rings as the p-well taps. The cascode M2 has
its body on VSS (the schematic gives the reason), so its two rows stand on
the substrate above the ring, with their own tap rings on VSS. The ring
carries an n-tap all round, with metal1 along its top side between row 4
and row 5, and a metal2 line takes VDD to it from the VDD head of XR_SH1,
down past the D1 bar and the M2 rows. The five tap lines of M1 are joined
by metal1 spines at both row ends, and the left spine rises to the S1
spine on metal3 just above the G1 spine. The three tap lines of M2 have
spines of their own, tied to the metal1 spine that takes the replicas
MN_1R and MN_2R to the VSS bus. XR_B1 and XR_FVB1 also stand on the
substrate.

M1's p-wells merge into one box of 25.67 by 26.81 um (x 31.165 to
56.835 um, y 8.45 to 35.26 um in stage1_block). The n-well ring is 1.43 um
wide with its inner edge on that box, and the deep n-well edge lies 0.4 um
inside the ring's outer edge, so the deep n-well is 27.73 by 28.87 um
(801 um\ :sup:`2`). The ring width is the least that the two overlap
rules allow, and it sets how far the M2 rows moved up: their p-wells touch
the ring's outer edge, so row 5 lies 8.53 um above row 4, 1.96 um more
than the row pitch. These rules set the sizes:

.. list-table::
   :header-rows: 1

   * - Rule
     - Asks for
     - Drawn
   * - dnwell.2 (Magic), dnwell.1 (KLayout)
     - deep n-well at least 3.0 um wide
     - 27.73 um
   * - nwell.5a and nwell.7 (Magic)
     - n-well over the deep n-well edge from 0.4 um outside to 1.03 um
       inside
     - 0.4 and 1.03 um
   * - nwell.6 (KLayout)
     - deep n-well around the n-well's hole by 1.03 um
     - 1.03 um
   * - nwell.7 (Magic)
     - 4.5 um from the deep n-well to an n-well on another net
     - the nearest is in the bias block, over 50 um away
   * - difftap.9
     - n-diffusion 0.34 um from an n-well
     - 0.69 um (M1), 1.05 um (M2)
   * - p-tap to n-well (Magic)
     - 0.13 um
     - 0.18 um, M1 inside the ring and M2 outside it
   * - n-tap in n-well (Magic)
     - 0.18 um of n-well round the n-tap
     - 0.465 um
   * - nwell.4 (Magic)
     - a metal-connected n-tap in every n-well
     - metal1 along the ring's top side
   * - dnwell.5 (Magic)
     - no p-diffusion across the deep n-well edge
     - every p-tap of M1 is inside and every p-tap of M2 outside
   * - Magic's latch-up check
     - every n-diffusion in a deep n-well within about 14 um of a p-tap in
       the same well
     - each row lies between two tap lines 6.57 um apart

Outside the ring the nearest substrate devices are XR_B1 under the array,
whose p-tap is 0.625 um from the n-well, M2 above it and the replicas,
7.9 um to the right. No rule ties them to the deep n-well.

C_VB1 and C_VC1 keep their place at the right edge. C_VB1's bottom plate
ends on a metal4 bar that goes to S1 through a metal5 strap 4 um wide from
band 1. The strap meets band 1 near the array's right end only, because it
crosses the d0 spine on its way. C_VC1's bottom plate ends on a metal4 bar
of its own, which a metal4 strip beside the S1 bar ties to the VSS bus.
XR_FVB1 stands between the replicas and C_VB1, from the VB1 pin's metal4
to the top plate of C_VB1, which also takes the far end of XR_B1. VC runs
on metal4 from its pin past MN_2R to the top plate of C_VC1, and on metal3
over the top of the d0 spine to the right gate spine of the M2 rows.

Magic's sky130 technology extracts no junction devices for the wells. It
writes the p-well over the deep n-well as a capacitor of
0.12 fF/um\ :sup:`2` between S1 and VDD, and the deep n-well's bottom as
0.12 fF/um\ :sup:`2` from VDD to the substrate (VSS). The side junction
between the n-well ring and the isolated p-well is not extracted. In this
layout the capacitor between S1 and VDD is 92.0 fF, of which 82.6 fF is
the p-well (688 um\ :sup:`2`) and the rest wiring over the ring. The sums
of the extracted capacitors on each net, in the extraction of this layout
(``make layout`` on commit 47af0be, build/layout/nahla_core.spice) and in
that of the layout of commit 35fc597 before it, with M1 and M2 in the
well, are:

.. list-table::
   :header-rows: 1

   * - Net
     - M1 and M2 in the well, fF
     - M1 alone, fF
     - Main change
   * - G1
     - 258.7
     - 258.5
     -
   * - S1
     - 807.7
     - 620.5
     - C_VC1's plate overlap (116 fF) now lies between VC and VSS, and
       VDD fell from 134.5 to 92.0 fF with the smaller p-well
   * - d0
     - 419.4
     - 420.0
     - 27.8 fF to VC (M2's gates) where 23.1 fF went to vc_filtered, and
       4.3 fF to VDD over the ring, was 1.6
   * - D1
     - 291.2
     - 212.9
     - 27.3 fF to g3 with the smaller C12 units, was 89.4
   * - g3
     - 150.1
     - 110.3
     - 27.3 fF to D1 and 48.0 fF to VSS, which takes C_TAP's plate
       overlap, was 89.4 and 25.8
   * - D2
     - 240.8
     - 242.0
     -

Magic counts the overlap of a MIM's plates as wiring capacitance beside the
device itself (see below), so the figures for D1 and g3 hold part of C12
and C_TAP twice. The schematic's wire-load estimate for the p-well
(CW_PWELL) is still 150 fF. VDD to VSS grew by 62 fF: the deep n-well's
bottom fell from 143 to 96 fF, while the bias mirror's n-well grew by about
960 um\ :sup:`2` (some 115 fF at 0.12 fF/um\ :sup:`2`).

On this extraction the core's noise row misses at ss_hot: ``signoff run
signoff/nahla_core.toml`` on commit 47af0be gives 4.46 dB at tt, 5.97 dB at
ss_hot, 4.04 dB at ss_cold, 2.94 dB at ff_cold and 4.80 dB at ff_hot, and
the schematic gives 3.87 dB at tt and 5.02 dB at ss_hot (``signoff sim
--schematic``), with the six coils of the earlier stages around it. With
the coils retuned on this extraction (spice/nahla_top.spice) the row holds:
3.53 dB at tt and 4.53 dB at ss_hot in the CI run of 02e7702.

Ports
-----

Every port is labelled in the top cell on the metal named here. The names
and order are those of spice/nahla_core.spice.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Layer
   * - RFIN, ESD_OUT, G1, S1
     - left
     - metal4
   * - D1, D2, RFOUT
     - top
     - metal5
   * - VDD
     - top left
     - metal4
   * - VSS
     - bottom left
     - metal5
   * - IREF, ATEST, PD, DET_EN, SEL3 to SEL0
     - bottom
     - metal3

The mode-line nets that the transient benches read (pd_b, det_b, en_b and
sel3_b to sel0_b), the bias lines (VB1, VB2, VC, VC2, VBD), stage 1's
cascode node (d0) and stage 2's gate, source and cascode nets (g3, s3, d3)
are also labelled in the top cell, so that the extraction names them. The
detector gate keeps the bias block's own label (bias_block_0.rfg).

Extraction
----------

Magic lists every finger of a drawn device as a device of its own, 780 in
the core, and ngspice then spends most of a transient on M1's 200 fingers
(doc/failures/14-finger-by-finger-extraction.rst). layout/extract.tcl
therefore flattens the core, extracts it with capacitance only as signoff
does, and lets ext2spice merge fingers whose terminals and sizes are equal
into one device with M. The result, build/layout/nahla_core.spice, has 215
devices and the same 10566 fF of wiring capacitance as Magic's
finger-by-finger netlist (``make layout`` and ``signoff run
signoff/nahla_core.toml`` on commit 47af0be). Both configurations name it
as the core's extraction; signoff matches it against the schematic and
simulates it in every row. The leaves' wire-load estimates are used only in
the block benches, which still simulate the detector, the mux and the clamp from
their schematics. The transient benches read the mode lines and bias lines by
the names of the top cell's labels (xcore.pd_b, xcore.VB1), which exist only
in the extraction, so those benches run on the drawn core alone; ``signoff
sim --schematic`` still serves the sp, noise, hbm and model benches.

Magic also counts the overlap of a MIM's two plates as wiring capacitance
beside the device itself: 47 fF for a 23 um metal3 MIM and 41 fF for a 23 um
metal4 MIM, each extracted alone. The core's extraction thus holds 188 fF
between RFIN and ESD_OUT next to the four MIMs of C_ESD (4.3 pF), and 176 fF
of that is plate overlap that the MIM models already include. The benches
see C_ESD about 4% high.

The resistances that a C-only extraction cannot see are worked out from the
drawn geometry in spice/nahla_top.spice: R_GPOLY 0.97 ohm (poly fingers,
gate bars and spines), R_SBUS 0.08 ohm (M1's source strap, bands and via
stacks) and R_WIRE_IN 0.01 ohm (C_ESD's top plates to the ESD_OUT pin).
