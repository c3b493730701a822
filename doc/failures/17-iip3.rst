IIP3 short of the stretch goal
==============================

**Seen.** The model gives an IIP3 of -19.1 dBm at tt and -20.0 dBm at worst
(ss_cold) on the extracted core (doc/model.rst), against the
specification's stretch goal of at least -10 dBm. This note works out what
bounds it and records three changes to the circuit aimed at it.

Every figure below is from the schematic, run by ``signoff sim
signoff/nahla.toml model sp noise --schematic --corner tt,ss_hot --samples 0
-j 2 --out build/w/NAME``. That simulates spice/nahla_core.spice with the
leaves from build/lvs, so without their wire-load estimates, and with the
coils as tuned on the extraction. This is why S11 reads -14.9 dB at tt here
against -26.0 dB on the extraction. Each change was made in the schematics,
netlisted with ``make netlists layout`` and undone afterwards. The drawn
layout was never touched.

The supply current needs a note of its own. The idd bench gives no row with
``--schematic``, because its mode-line probes name nets of the extraction,
but its run log prints the supply before it stops (8.30 mA at tt for the
reference). For the attempts we took the supply and the operating points
from a scratch deck run through ``signoff sim`` (operating point, then the
impedance at D1 and D2 from an AC current probe), which also reads 8.30 mA
on the reference. That deck was not kept.

Analysis
--------

The model compresses each stage as ``V_sat tanh(A x / V_sat)``. Such a stage
has an input IP3 amplitude of 2 V_sat / A, and the chain's IIP3 is the
power sum of the two stages, each referred to RFIN through the gain in
front of it. With the parameters from the model bench's run folder
(build/w/iip3_ref/spec/model/CORNER/model.params) this gives exactly the
bench's own figure:

============================================  ===========  ===========
Reference, schematic                          tt           ss_hot
============================================  ===========  ===========
G1 per volt of EMF, \|H Z_amp/(Z_th+Z_amp)\|  0.448        0.450
A_1, D1 per volt at G1                        27.9         28.9
D1 per volt of EMF                            12.5         13.0
A_2, RFOUT per volt at D1                     0.356        0.342
Stage 1 knee V_sat1 at D1                     2.20 V       1.63 V
Stage 2 knee V_sat2 at RFOUT                  0.164 V      0.165 V
Stage 2 knee referred to D1, V_sat2 / A_2     0.46 V       0.48 V
IIP3 of stage 1 alone                         -5.1 dBm     -8.0 dBm
IIP3 of stage 2 alone                         -18.7 dBm    -18.6 dBm
Both, and the bench's iip3_dbm                -18.85 dBm   -18.96 dBm
Output IP3 (IIP3 plus the model's S21)        +0.1 dBm     0.0 dBm
============================================  ===========  ===========

Stage 2 sets the figure by 13 dB at tt. Its limit is the drain current of
M3. M3 runs at 3.05 mA with a gm of 42.9 mS over R_S3 of 80 ohm, and the
drain current of M4 reaches RFOUT through 50.1 ohm (Z_T, from the AC probe),
so the stage's transconductance from D1 is A_2 / Z_T = 7.1 mS. The signal
current equals the bias current at a D1 amplitude of 3.05 mA / 7.1 mS =
0.43 V, next to the fitted knee of 0.46 V. D2 is not the limit, since
3.05 mA into the 134 ohm seen at D2 is 0.41 V, and D2 sits 1.31 V above d3.
The headroom of M3 is nearly spent at the same drive, though. The source s3
moves with the gate by up to I_D3 R_S3 = 0.24 V, while d3 (held at VC - Vgs
of M4, 0.46 V) stands only 0.23 V above s3 (0.24 V), with a vdsat of 0.10 V.

Stage 1 is far from its limit. M1 runs at 5.13 mA with a gm of 84 mS, in
moderate inversion (gm/I_D of 16.4 per volt, Vgs - Vth of 27 mV at tt and
64 mV at ss_hot). Its input knee at G1 (V_sat1 / A_1) is 79 mV at tt and
56 mV at ss_hot, against an I_D/gm of 61 and 67 mV. On its own stage 1
would allow -5.1 dBm at tt and -8.0 dBm at ss_hot. What bounds the chain is
the gain in front of stage 2. D1 swings 12.5 times the EMF, so stage 2
meets its 0.46 V knee at an EMF of only 37 mV.

In short, IIP3 = OIP3 - S21, with OIP3 near 0 dBm set by the bias current
of stage 2 into a fixed Z_T. To reach -10 dBm at the S21 floor of 11 dB the
output IP3 must be at least +1 dBm. Because S21 on the extraction is 2.0 dB
lower at ff_hot than at tt, tt needs about 13 dB, and then an OIP3 of
+3 dBm. For a current-limited stage that is 1.4 times the current of M3
(4.3 mA), which fits the supply budget (8.30 mA used of 11 mA at tt). Each
extra milliampere lifts s3 by 80 mV, though, while d3 stays where VC puts
it, so more current needs a higher VC as well. VC is bounded by VDD at the
slow corners (1.7 V) less the saturation of MP_C. The noise figure limits
how much gain stage 1 may give up.

Reference
---------

Unchanged design, build/w/iip3_ref (idd from the idd bench's run log at tt,
and from the scratch deck at ss_hot):

=======  =========  ========  ========  =========  =========  ======  =======
Corner   iip3_dbm   S21 (dB)  NF (dB)   S11 (dB)   S22 (dB)   mu      idd
=======  =========  ========  ========  =========  =========  ======  =======
tt       -18.85     19.47     3.40      -14.9      -13.5      1.225   8.30 mA
ss_hot   -18.96     19.35     4.17      -24.6      -18.0      1.192   8.12 mA
=======  =========  ========  ========  =========  =========  ======  =======

Attempt 1: less stage-1 gain into D1
------------------------------------

R_SH1 was made three of its units in parallel (950 to 317 ohm), so the load
at D1 falls from 386 to 214 ohm and D1 swings less for the same input. The
resonance stays where it is. A_1 fell from 27.9 to 15.3 and stage 2's knee
held (0.152 V at RFOUT), so IIP3 rose by 4.3 dB for 5.1 dB of S21
(build/w/iip3_1):

=======  =========  ========  ========  =========  =========  ======  =======
Corner   iip3_dbm   S21 (dB)  NF (dB)   S11 (dB)   S22 (dB)   mu      idd
=======  =========  ========  ========  =========  =========  ======  =======
tt       -14.57     14.34     3.65      -14.3      -13.9      1.225   8.30 mA
ss_hot   -14.70     14.41     4.44      -22.4      -19.4      1.192   8.12 mA
=======  =========  ========  ========  =========  =========  ======  =======

The row misses by 4.6 dB. S21 has no room for the rest of the cut once the
extraction's 2 dB spread over corners is taken off.

Attempt 2: more current in stage 2
----------------------------------

MP_2 in the bias was made eight units instead of five, so the replica and
M3 and M4 carry 1.6 times their current (4.76 mA at tt, 10.04 mA of supply).
R_SH1 was left at 950 ohm. The current did come, but VC is set by its own
reference and did not follow, so the extra 0.13 V across R_S3 pushed M3
into triode: s3 0.372 V, d3 0.436 V, a Vds of 64 mV against a vdsat of
153 mV at tt (61 mV at ss_hot). Its gm fell to 30.7 mS, A_2 to 0.204 and
S21 by 6.4 dB, and stage 2's knee rose to 0.30 V at RFOUT (OIP3 +4.9 dBm).
IIP3 met the goal at tt and ss_hot (build/w/iip3_2). We then ran sp and
model at ff_hot and ss_cold as well (build/w/iip3_2x, no noise run there):

=======  =========  ========  ========  =========  =========  ======  ========
Corner   iip3_dbm   S21 (dB)  NF (dB)   S11 (dB)   S22 (dB)   mu      idd
=======  =========  ========  ========  =========  =========  ======  ========
tt       -7.94      13.11     3.60      -18.4      -14.4      1.225   10.04 mA
ss_hot   -6.85      12.71     4.43      -24.1      -23.9      1.192   9.50 mA
ss_cold  -10.02     14.39               -20.2      -23.7      1.202
ff_hot   -8.84      12.29               -12.1      -10.09     1.259
=======  =========  ========  ========  =========  =========  ======  ========

ss_cold misses by 0.02 dB, and ff_cold was not run. The gain now hangs on
the Vds of a triode M3, and S21 at ff_hot (12.3 dB) and S22 there
(-10.09 dB) have almost no margin on this schematic. On the reference the
extraction reads 0.6 dB (tt) to 1.4 dB (ss_hot) less S21 than this
schematic, so the extracted core would not keep the S21 row.

Attempt 3: stage-2 current with VC raised, gain cut in stage 1
---------------------------------------------------------------

To keep M3 in saturation at the higher current, R_C in the VC reference was
lengthened from 47.5 to 58.5 um (VC from 1.27 to 1.36 V at tt, d0 and d3
rise with it). MP_2 stayed at eight units and R_SH1 at 317 ohm as in
attempt 1, so the gain comes off in stage 1 and not in M3
(build/w/iip3_3):

=======  =========  ========  ========  =========  =========  ======  ========
Corner   iip3_dbm   S21 (dB)  NF (dB)   S11 (dB)   S22 (dB)   mu      idd
=======  =========  ========  ========  =========  =========  ======  ========
tt       -12.64     13.80     3.63      -14.7      -14.4      1.225   10.04 mA
ss_hot   -8.61      11.69     4.61      -24.5      -22.4      1.192   9.65 mA
=======  =========  ========  ========  =========  =========  ======  ========

At tt M3 is back in saturation, but only just (Vds 146 mV, vdsat 123 mV,
gm 52.5 mS). The signal swing of s3 (up to 4.75 mA times 80 ohm) then takes
it out again, so stage 2's knee rose only from 0.164 to 0.180 V at RFOUT
(OIP3 +1.0 dBm) and IIP3 misses by 2.6 dB. To carry the full swing at
4.75 mA, d3 would have to sit near 0.87 V (s3 at 0.37 V, 0.38 V of swing and
0.12 V of vdsat), which puts VC near 1.71 V with the 0.84 V that M4 needs
from gate to source, the whole of VDD at the slow corners. At ss_hot (VDD 1.7 V) VC rose
only to 1.39 V and M3 sits in triode (Vds 114 mV, vdsat 151 mV). IIP3 there
passes only because S21 fell to 11.7 dB, which the extraction would take
under 11 dB.

Conclusion
----------

With 3 mA in stage 2 the chain's output IP3 is near 0 dBm, and the goal
needs about +3 dBm while S21 keeps its margin over corners. More current
in M3 is only useful while VC rises with it, but with the degeneration in
place VC would have to climb near VDD at the slow corners. Giving up
stage-1 gain costs S21 and noise figure in step with the IIP3 it buys. None
of the three changes met the row at every corner that was run while the
other rows kept their margins, so the design stays as drawn and the row
stays unmet.

The best figure is attempt 2 (MP_2 at eight units): -10.02 dBm at ss_cold
on the schematic (model bench, build/w/iip3_2x), with -7.94 dBm at tt. That
attempt holds its gain through a triode M3, leaves ff_cold and the
extraction unrun, and keeps too little S21 margin at ff_hot to be taken. The
drawn core keeps its own figure of -19.1 dBm at tt and -20.0 dBm at ss_cold
from doc/model.rst.
