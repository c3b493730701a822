Model cut between the two stages
================================

**Seen.** The first model split the chain at D1: stage 1 with the input
network from RFIN to D1, and stage 2 with its output match from D1 to RFOUT,
each run on its own terminations (stage 1 from 50 ohm with D1 as a port,
stage 2 from a port at its side of C12 with RFOUT into 50 ohm). To cut the
net, a copy of the extracted core moved C12's two MIM devices and the 89 fF
of wiring capacitance beside them onto a pin of their own. At tt the model's
S21 read 18.00 dB against 18.87 dB for the chain, an error of 0.88 dB
against the specification's 0.5 dB (model bench, tt, extracted core, run
from a working copy of the bench script).

**Cause.** The cut itself was sound: the two halves joined again at D1 gave
the chain's S21 to 1e-12 dB. Neither was the shared VSS return to blame,
because with the 0.2 nH return made 1 fH the error grew to 1.09 dB (chain
19.03 dB, model 17.94 dB). The coupling is the cascode bias VC, which M2 and
M4 share and about 4 pF of MIM decouples. D1 swings about 12 times the
source EMF, and that swing reaches VC through M2's gate-drain capacitance and
drives M4's gate. With an ideal 10 nF added from VC to VSS in a copy of the
extraction (a diagnosis only, never part of the design) the chain read
19.35 dB and the model 19.61 dB, an error of 0.26 dB.

**Fix.** The chain is now cut at G1, between the passive input network and
the amplifier, so VC stays inside one block. Stage 1 and stage 2 remain
separate stages of the model, with gains from their own nodes in the
amplifier's run. The error is 0.12 dB at tt and at most 0.29 dB over the
five corners (model bench, extracted core):

=======  ============  ============  =============
Corner   Model S21     Chain S21     Error (dB)
=======  ============  ============  =============
tt       18.75 dB      18.87 dB      0.12
ss_hot   17.89 dB      17.97 dB      0.08
ss_cold  19.53 dB      19.63 dB      0.10
ff_cold  19.15 dB      19.44 dB      0.29
ff_hot   16.66 dB      16.85 dB      0.19
=======  ============  ============  =============

The 0.47 dB by which VC moves the chain's own gain at tt is a property of
the design, and a split VC with a decoupling capacitor for each stage
would remove it. That changes the drawn core and has not been tried.
