Noise figure with the input loop on VSS_IN
==========================================

**Seen.** Once L_ESD and L_S returned through their own 0.5 nH bond, the
input match needed more series inductance, and the noise figure at ss_hot
rose to 4.8 to 5.3 dB on the schematic wherever S11 held -12 dB, against
the row's 5.0 dB and the plan's target of 4.5 dB. The design before the
package gave 4.23 dB there on the same schematic.

**Cause.** The bond sits in series with the whole input network (L_ESD
and L_S share it, so the input impedance is the bond plus L_ESD in
parallel with the gate loop), and it adds to stage 1's degeneration. The
match then wanted L_G near 2.7 to 3.0 nH, whose series resistance (Q 12)
became the largest share of the noise after M1 (15 to 19 %).

**Attempts.** Each point is the best the coordinate search over the six
coils found with S11 at or under -12 dB and S22 at or under -11 dB at every
corner, on the schematic with wire-load estimates (scripts and run copies
not kept):

==================================  ====================  ==============
Change                              NF, worst (ss_hot)     S11, worst
==================================  ====================  ==============
C_ESD 2.1 pF, as drawn before       5.09 dB                -12.1 dB
C_ESD 2.1 pF, S11 let go to -10.9   4.92 dB                -10.9 dB
R_SH1 halved for less gain          5.3 dB                 -11.9 dB
C_ESD 3.1 pF                        4.71 dB                -12.2 dB
C_ESD 4.7 pF                        4.48 dB                -12.5 dB
==================================  ====================  ==============

A larger C_ESD cancels part of the gate's reactance in the series arm, so
L_G can shrink (1.8 nH in the end), and it adds little at the gate during a
zap because the pad's own voltage is set by L_ESD (1.94 V of gate-source
voltage at ss_hot with 3.1 pF, 2.29 V with 4.7 pF, against 3.5 V).

**Fix.** C_ESD is 4.3 pF: the two metal3 MIMs of 23 um stay, and a metal4
MIM is stacked on each (doc/failures/20-stacked-esd-mim.rst). On the
extraction with the coils of commit c6810e3 the worst NF was 4.46 dB
(ss_hot); with L_D1 at 9 nH for the input IP3
(doc/failures/26-gain-against-iip3.rst) it is 4.56 dB.
