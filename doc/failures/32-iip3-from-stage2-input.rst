Input IP3 limited by M3's gate
==============================

**Seen.** With stage 1's tank centred in the band (L_D1 7 nH against 9 nH),
the gain at tt rose from 15.4 to 18.8 dB and the two-tone IIP3 fell from
-10.0 to -14.2 dBm, and taking the gain back down with R_SH1 moved the IIP3
by little more than the gain. The plan had put the limit on stage 2's
output current.

**Cause.** Reading the third-order products at D1 as well as at RFOUT in
the same two-tone run shows where they come from. At D1 the products sit
17 dB under the output-referred intercept at the nominal tuning; with M3's
gate replaced by a linear capacitor of the same size (stage 2 off) they
sit 25 dB under it. Most of the chain's third-order term is M3's input: its
gate charge and its transconductance, both driven by the full swing of D1
through C12. The extra stage-1 gain of a centred tank then costs IIP3 dB
for dB.

**Runs.** Two tones at 2.440 and 2.445 GHz, -40 dBm each, tt, on a copy of
the extraction of commit 8fd258d with M1's body on S1; output IP3 is the
input IP3 plus S21.

=============================================  =========  ===========  ===========
Change                                         S21        IIP3         OIP3
=============================================  =========  ===========  ===========
as drawn, L_D1 9 nH                            15.4 dB    -10.0 dBm    +5.4 dBm
L_D1 7 nH, tank centred                        18.8 dB    -14.2 dBm    +4.6 dBm
R_S3 to 39 ohm (24 units)                      17.7 dB    -10.3 dBm    +7.4 dBm
R_S3 to 78 ohm (12 units)                      12.2 dB    -9.9 dBm     +2.3 dBm
R_SH2 three times longer                       18.0 dB    -10.5 dBm    +7.4 dBm
M3 and M4 of 65 fingers at 15 uA/um            15.1 dB    -11.7 dBm    +3.3 dBm
=============================================  =========  ===========  ===========

**Fix.** Stage 1's tank is centred on the band at tt and its output is divided down to
M3's gate by C12 (0.54 pF) against C_TAP (0.43 pF) and M3's own input, so
M3's gate swings at about 0.4 of D1. Stage 2 makes the gain back with less
degeneration (R_S3 31 ohm) and a higher impedance at D2 (R_SH2 about 200
ohm, matched by the output network's transform of the load). The sizes were
chosen by a coordinate search over the coils and the stage-2 passives at
the five corners, with the fast two-tone proxy of
doc/failures/31-vc2-headroom.rst at ss_hot, ss_cold and ff_cold among its
targets. The twotone bench's figures on the final extraction are in the
README.
