The cascode and its gate decoupling on S1
=========================================

**Seen.** The first cut of stage 1 on its own reference put both M1 and the
cascode M2 in the isolated p-well with their bodies on S1, and returned
the decoupling of VB1 and VC to S1 behind 10 kohm filters. On the
extraction of the core of commit 8fd258d, with those nets moved in a copy
of its netlist and the package of spice/package.spice (k 0.3, 0.05 nH of
paddle), S11 rose to -1.4 dB at ss_cold and mu fell to 0.39 at 2.38 GHz,
and in the heavy package (every bond at 1.5 times, k 0.5, 0.2 nH of paddle)
S12 at 2.44 GHz reached -16.5 dB at ss_cold and mu -0.43. The same copy
with the old connections read mu 1.22 and S12 -29.5 dB at ss_cold.

**Cause.** Two of the moves feed D1's swing straight into the input loop.
With M2's body on S1, M2's drain junction (a few hundred fF) ties D1 to S1.
With C_VC1 on S1, the cascode gate follows S1, which carries the source
degeneration voltage (about half the source EMF across L_S and the VSS_IN
bond), and M2's gate-drain capacitance then couples D1's swing, some 20
times the EMF, into S1 through C_VC1. M1's own body on S1 removes the
body-effect path from the die's VSS, which is what the plan wanted.

**Runs.** Each row moves one set of nets in the copy, everything else as in
8fd258d with its coils (so S11 is detuned wherever the gate's loading moved);
``signoff sim``'s deck and start-up file were run on the copy with ngspice
directly. The copies were not kept.

================================================  ========  ========  ==================  ========  ==================  ========
Connections                                       S21, tt   S11, tt   mu, tt / ss_cold    S12, tt   heavy: mu tt / ssc  heavy S12
================================================  ========  ========  ==================  ========  ==================  ========
8fd258d                                           14.69     -15.0     1.27 / 1.22         -30.7     0.86 / 0.54         -23.1
M1's body on S1 (150 fF of well to VDD)           15.33     -9.6      1.24 / 1.18         -31.9     0.61 / 0.33         -21.8
and C_VB1 on S1 behind 10 kohm                    15.39     -9.8      1.24 / 1.18         -32.0     0.57 / 0.30         -21.9
and C_VC1 on S1 behind 10 kohm (not C_VB1)        14.28     -7.0      1.00 / 0.82         -32.2     0.56 / 0.27         -21.4
M1 and M2 on S1                                   16.57     -6.0      1.15 / 0.87         -30.4     0.17 / -0.10        -19.8
M2 in a well of its own on d0, C_VB1 on S1        18.05     -5.9      1.23 / 0.67         -30.6     0.07 / -0.17        -19.5
================================================  ========  ========  ==================  ========  ==================  ========

The noise figure moved the same way (doc/failures/28-noise-with-stage1-on-s1.rst):
C_VC1 on S1 alone cost 0.5 dB at tt and 0.7 dB at ss_hot on the old coils.

**Fix.** Only M1 sits in the isolated p-well. M2 stays on the substrate
with its body on VSS, C_VC1 stays on VSS, and only C_VB1 returns to S1,
behind R_FVB1 (10 kohm), because VB1 sits on VSS at the bias block. The
heavy-package figures are set mostly by the package itself
(doc/failures/30-shared-package-paths.rst); the coils and stage sizes were
then tuned with this stage 1 in place.

**Before and after.** S12 at 2.44 GHz and the least mu from 0.1 to 10 GHz
on the extraction, before (the core of commit 8fd258d in today's package,
in a copy of its netlist run with ``signoff sim``'s deck and start-up file)
and after (the redrawn core with M1 in its isolated p-well, the tapped
stage 2 and the retuned coils, the sp and sp_heavy benches of the sign-off
run named in the README):

===============================  ==========  ==========  ==========  ==========
Package, corner                  S12 before  S12 after   mu before   mu after
===============================  ==========  ==========  ==========  ==========
default, tt                      -30.7 dB    -35.8 dB    1.27        1.20
default, ss_cold                 -29.5 dB    -35.5 dB    1.22        1.17
heavy, tt                        -23.1 dB    -26.3 dB    0.86        1.27
heavy, ss_cold                   -22.2 dB    -25.2 dB    0.54        1.22
===============================  ==========  ==========  ==========  ==========

In the default package the least mu now sits at 10 GHz, the edge of the
range, not on a gain peak. Part of the gain in S12 is the isolation and
part is the gain set in the band (S21 at 2.0 GHz fell from 19.2 to about
10 dB at tt).

