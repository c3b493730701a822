The package turned the old core unstable
========================================

**Seen.** With the package in every bench (VDD through 1 nH, VSS through
0.3 nH, the new VSS_IN through 0.5 nH, 0.1 ohm each) and L_ESD and L_S
already moved to VSS_IN, the sp bench on the core of commit a71e605
(extracted, signoff sim on commit b5d6ec3, all five corners) gave:

=======  =========  =========  =========  ======================
Corner   S21 (dB)   S11 (dB)   S22 (dB)   mu (least, at GHz)
=======  =========  =========  =========  ======================
tt       16.35      -7.87      -10.24     0.80 at 2.12
ss_hot   15.24      -10.74     -8.46      0.78 at 2.10
ss_cold  16.49      -9.59      -8.15      0.65 at 2.11
ff_cold  16.98      -4.63      -13.71     0.83 at 2.18
ff_hot   14.93      -5.97      -13.91     1.17 at 2.09
=======  =========  =========  =========  ======================

With either the VDD bond or the VSS bond set to zero (signoff sim --at
lvdd=0 or lvss=0) mu was 1.19 to 1.27 at every corner, so the loss of
stability needs both bonds.

**Cause.** C_DEC ties VDD to VSS at RF, so the whole die floats on the two
bonds in parallel, about 0.23 nH or j3.5 ohm at 2.44 GHz. The current into
the 50 ohm load, and stage 1's drain current, whose source returns through
VSS_IN, both return to the die through that impedance, so the die's ground
moves against the board by a few percent of the output voltage. The input
loop is referred to the board through VSS_IN, so every part of stage 1
that is referred to the die's VSS sees that motion. Runs on the schematic
with one path cut at a time (copies of the leaf netlists, not kept; S12 at
2.44 GHz, tt) named the paths: the body of M1 (S12 from -33.6 to -41.4 dB
when tied to S1 instead of the substrate), the cascode gate VC, decoupled
to VSS, which moves M1's drain and so its gate through Cgd (mu from 0.90
to 1.11 at tt with C_VC1 to S1), and less so the pad capacitance and
VB1. With VDD ideal S12 was -55 dB.

**Fix.** The feedback cannot be removed while the die has one substrate,
so the loop gain was cut and the output side made lossier where it
matters. Stage 2 got its own cascode bias VC2, so the output swing no
longer reaches stage 1 through a shared VC; the output network was rebuilt
around L_OUT with R_SH2 at about 150 ohm, and R_O went. mu is then 1.31 or
more at every corner on the schematic with the package, and the package
sweep (doc/package_sweep.rst) gives the range of each bond. Moving C_VC1's
bottom plate to S1 also cured the loss of stability, but cost 0.5 dB of NF
at tt and 0.7 dB at ss_hot and 3 dB of S21, and was not needed once stage 2
had VC2, so it was not kept.
