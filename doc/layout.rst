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
     - M1 and M2 in an isolated p-well, C_GS, R_B1, C_VB1, C_VC1, R_SH1,
       the bias filters R_FVB1 and R_FVC, C_ESD (two metal3 MIMs, each
       under a stacked metal4 MIM) and the replicas MN_1R and MN_2R
     - top left
   * - stage2_block
     - layout/stage2.tcl
     - M3, M4, R_S3, C12, R_B2, C_VB2, C_VC2, R_SH2, C_OUT, the replicas
       MN_3R and MN_4R and the replica string R_S3R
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

- M1 is four rows of 50 fingers of 5 um, M2 two rows, all on one row pitch
  so that the generators' tap rings of neighbouring rows coincide and M1
  and M2 sit in a ring mesh tied to S1 (see the isolated p-well below).
  Each gate finger is contacted at both
  ends (the generator's ``min_allc 0``), and metal1 and metal2 gate bars
  along both ends of each row are fed from spines at both row ends.
- Source and drain stripes rise into alternating metal3 and metal4 bands
  (d0, S1, d0, S1, d0, D1, d0), and the S1 bands leave through a strap
  10.8 um wide on metal3 to metal5 to the S1 pin.
- Every replica sits beside its stage device, with the same 5 um finger and
  orientation and a dummy at each end: MN_1R beside M1, MN_2R beside M2,
  MN_3R in the M3 row and MN_4R in the M4 row, each row in one ring.
- M3 and M4 are 90 fingers of 5 um each, on the same pattern: sources and
  drains on metal2 bars (s3, d3 and D2), gate bars on metal1, the M4 gate
  fed on a metal3 band over its row.
- R_S3 (18 units in parallel) and its replica string R_S3R (5 in series) are
  one array of 25 units of 1.41 by 2.85 um with a dummy unit at each end.
  R_S3 lies right under M3 and R_S3R under the replicas.
- The detector's square-law device XM1 and its bias twin MN_BD share one
  row, one orientation and a dummy at each end. The bias PMOS mirror is one
  row of 14 units interleaved around MP_REF (centroids 6.8 and 7.2 for the
  five MP_1 and five MP_2 units), with MP_C at the left end and MP_D and
  MP_C2 at the right end, and the detector's mirror puts its diode XM3
  between the two output halves. Both rows have dummies at both ends.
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

The VC2 generator sits beside the VC one. R_C2 is drawn as two units of
45 um beside R_C, joined at the top, so that both of its ends come down to
the channel; LVS merges the pair into one resistor of 90 um. C_VC0B sits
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

M1 and M2 have their bodies on S1, so the six rows of the array sit in a
p-well of their own: a deep n-well under the array, an n-well ring around
it that meets the deep n-well, and the rows' own tap rings as the p-well
taps. The ring carries an n-tap all round, with metal1 along its top side,
and a metal2 line takes VDD to it from the VDD head of XR_SH1, up past the
D1 bar. The seven tap lines of the array are joined by metal1 spines at
both row ends, and the left spine rises to the S1 spine on metal3 above the
G1 spine. The replicas MN_1R and MN_2R keep their bodies on VSS outside the
ring, with a metal1 spine of their own down to the VSS bus, and so do
XR_B1 and the two filter resistors.

The rows' p-wells merge into one box of 25.67 by 39.95 um (x 31.165 to
56.835 um, y 8.45 to 48.4 um in stage1_block). The n-well ring is 1.6 um
wide with its inner edge on that box, and the deep n-well edge lies 0.4 um
inside the ring's outer edge, so the deep n-well is 28.07 by 42.35 um
(1189 um\ :sup:`2`). These rules set the sizes:

.. list-table::
   :header-rows: 1

   * - Rule
     - Asks for
     - Drawn
   * - dnwell.2 (Magic), dnwell.1 (KLayout)
     - deep n-well at least 3.0 um wide
     - 28.07 um
   * - nwell.5a and nwell.7 (Magic)
     - n-well over the deep n-well edge from 0.4 um outside to 1.03 um
       inside
     - 0.4 and 1.2 um
   * - nwell.6 (KLayout)
     - deep n-well around the n-well's hole by 1.03 um
     - 1.2 um
   * - nwell.7 (Magic)
     - 4.5 um from the deep n-well to an n-well on another net
     - the nearest is in the bias block, over 50 um away
   * - difftap.9
     - n-diffusion 0.34 um from an n-well
     - 0.69 um
   * - p-tap to n-well (Magic)
     - 0.13 um
     - 0.18 um
   * - n-tap in n-well (Magic)
     - 0.18 um of n-well round the n-tap
     - 0.5 um
   * - nwell.4 (Magic)
     - a metal-connected n-tap in every n-well
     - metal1 along the ring's top side
   * - dnwell.5 (Magic)
     - no p-diffusion across the deep n-well edge
     - every p-tap of the array is inside
   * - Magic's latch-up check
     - every n-diffusion in a deep n-well within about 14 um of a p-tap in
       the same well
     - each row lies between two tap lines 6.57 um apart

Outside the ring the nearest substrate devices are XR_B1 under the array,
whose p-tap is 0.455 um from the n-well, and the replicas, 7.7 um to the
right. No rule ties them to the deep n-well.

C_VB1 and C_VC1 keep their place at the right edge. Their bottom plates end
on a metal4 bar that goes to S1 through a metal5 strap 4 um wide from band 1.
The strap meets band 1 near the array's right end only, because it crosses
the d0 spine on its way. XR_FVB1 stands between the replicas and C_VB1,
from the VB1 pin's metal4 to the top plate of C_VB1, which also takes the
far end of XR_B1. XR_FVC stands above MN_2R, from the VC route to the top
plate of C_VC1, and vc_filtered runs on metal3 to the right gate spine of
the M2 rows, which rises to meet it. MN_2R keeps its drain on VB1 and its
gate on VC, ahead of the filters.

Magic's sky130 technology extracts no junction devices for the wells. It
writes the p-well over the deep n-well as a capacitor of
0.12 fF/um\ :sup:`2` between S1 and VDD, and the deep n-well's bottom as
0.12 fF/um\ :sup:`2` from VDD to the substrate (VSS). The side junction
between the n-well ring and the isolated p-well is not extracted. The gate
wiring and the tap lines over the array now couple to S1 where they coupled
to VSS before. The sums of the extracted capacitors on each net, in the
extraction of this layout (``make layout``, build/layout/nahla_core.spice)
and in that of the layout of commit 9b8aac8 before it, are:

.. list-table::
   :header-rows: 1

   * - Net
     - Before, fF
     - Isolated well, fF
     - Main change
   * - S1
     - 317.5
     - 807.7
     - d0 (229, was 206), G1 (181, was 95), VDD (135, the p-well), the
       two filtered bias lines (211, mostly the plate overlap of C_VB1 and
       C_VC1), VSS (45, mostly their bottom plates)
   * - G1
     - 251.0
     - 258.7
     - 85 fF moved from VSS to S1
   * - d0
     - 406.9
     - 419.4
     - 23 fF more to S1, 11 fF less to VSS
   * - D1
     - 287.6
     - 291.2
     -

VDD to VSS grew by 160 fF, of which about 143 fF is the deep n-well's
bottom (1189 um\ :sup:`2` at 0.12 fF/um\ :sup:`2`). The schematic's
wire-load estimate for the p-well (CW_PWELL) is 150 fF. On this extraction
the core's noise row misses at ss_hot (5.68 dB), mostly because of stage 1's
new connections rather than the well
(doc/failures/28-noise-with-stage1-on-s1.rst).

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
cascode node and filtered cascode bias (d0, vc_filtered) and stage 2's
source and cascode nets (s3, d3) are also labelled in the top cell, so that
the extraction names them. The detector gate keeps the bias block's own
label (bias_block_0.rfg).

Extraction
----------

Magic lists every finger of a drawn device as a device of its own, 708 in
the core, and ngspice then spends most of a transient on M1's 200 fingers
(doc/failures/14-finger-by-finger-extraction.rst). layout/extract.tcl
therefore flattens the core, extracts it with capacitance only as signoff
does, and lets ext2spice merge fingers whose terminals and sizes are equal
into one device with M. The result, build/layout/nahla_core.spice, has 204
devices and the same 10424 fF of wiring capacitance as Magic's
finger-by-finger netlist (``make layout`` and ``signoff run
signoff/nahla_core.toml`` on the isolated-well layout). Both configurations name it as the core's
extraction; signoff matches it against the schematic and simulates it in
every row. The leaves' wire-load estimates are used only in the block
benches, which still simulate the detector, the mux and the clamp from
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
