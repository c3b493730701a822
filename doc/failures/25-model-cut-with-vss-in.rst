Model cut with VSS_IN
=====================

**Seen.** Once every bench carried the package and L_ESD and L_S both
returned to VSS_IN, the model bench, still cut at G1 with each block run on
its own, gave s21_err_db 0.35 (tt), 0.28 (ss_hot), 0.03 (ss_cold), 0.35
(ff_cold) and 0.80 dB (ff_hot) on the extracted core of commit 383ad13, and
a noise figure 0.4 to 1.0 dB above the chain's (3.37 dB in the chain and
4.14 dB in the model at tt). The input network was run with the
amplifier's gate held at RF, and the amplifier from the input network's
Thevenin source with the other side of G1 loaded by 50 ohm.

**Cause.** The two blocks share more nets than G1. The VSS_IN bond (0.5 nH)
carries the currents of L_ESD and of L_S, and the pad and the wiring of RFIN
and ESD_OUT return to the die's VSS, which moves on the VDD and VSS bonds
with the output current (doc/failures/21-package-island.rst). A run of one
block sees only its own current in those bonds. We changed the bonds in the
bench's S-parameter decks through the package's parameters (scratch runs at
tt, not kept). With the VSS_IN bond at 0 the error fell from 0.35 to
0.18 dB, and with the VDD and VSS bonds at 0 instead it grew to 1.37 dB, so
both paths count, and in the package they partly cancel. With the
terminations at G1 returned to the board instead of the die's VSS, the
error at tt became 0.58 dB. A cut whose figure hangs on where its
terminations return does not hold.

A cut at D1, with stage 1 and the input network in one block and stage 2
with the output match in the other, keeps VSS_IN inside a block, and the
cascode bias is no longer shared since stage 2 has VC2. We tried it with
each block's run and ports returned to the board. It missed by 0.56 (tt),
0.16 (ss_hot), 0.08 (ss_cold), 1.68 (ff_cold) and 1.16 dB (ff_hot), and
with the ports returned to the die's VDD (L_D1's cold end) by 0.01 to
0.87 dB. With the VDD and VSS bonds at 0 and the ports on the die's VDD it
held to 0.01 dB at tt and ff_cold. The two stages share the die's supply,
which carries the output current through its bonds and reaches stage 1 by
the paths of doc/failures/21-package-island.rst. That net cannot be cut
between the stages, since C_DEC and the bias block serve both.

**Fix.** The model bench no longer runs a block on its own. It splits
nahla_top into the cells nahla_input_network and nahla_amplifier and joins
them in its decks at G1, VDD, VSS and VSS_IN, every net they share
(doc/model.rst). Only the extraction's 1.9 fF from RFIN and ESD_OUT to the
amplifier's own nets is left out, and with those capacitors taken out of
the chain as well the two agree to 0.000 dB at tt and ff_cold. On commit
a05813f (model bench, all five corners, the extracted core):

=======  =========  =========  ========  ========  ========  ========
Corner   Model S21  Chain S21  S21 err   Model NF  Chain NF  IIP3 err
=======  =========  =========  ========  ========  ========  ========
tt       15.17 dB   15.16 dB   0.016 dB  3.369 dB  3.370 dB  0.50 dB
ss_hot   13.87 dB   13.86 dB   0.012 dB  4.464 dB  4.465 dB  0.57 dB
ss_cold  15.17 dB   15.16 dB   0.012 dB  2.911 dB  2.911 dB  0.56 dB
ff_cold  17.15 dB   17.12 dB   0.023 dB  2.270 dB  2.270 dB  0.33 dB
ff_hot   14.42 dB   14.40 dB   0.020 dB  3.701 dB  3.701 dB  0.41 dB
=======  =========  =========  ========  ========  ========  ========

The planted fault shared_input_strap still fails model_s21. Its 0.3 nH strap
under both coils is a path between the blocks that the cut does not know
of, and the bench returns L_S to VSS_IN past it.
