Gain targets against the spread over the corners
================================================

**Seen.** With the gain set in the band, S21 at 2.44 GHz on the redrawn core
(sp bench, package in place, coils of spice/nahla_top.spice) runs from
11.5 dB at ff_hot to 15.4 dB at ss_cold, with 14.2 dB at tt. The plan's
targets are about 15 dB at tt and at least 13 dB over the band at every
corner, an IIP3 of at least -9 dBm at every corner, an NF of at most
4.5 dB and 6 dB of rejection at 1.9 GHz. The rows (11 dB, -10 dBm, 5.0 dB,
3 dB) are met, the targets are not all met together.

**Cause.** The stage currents come from the fixed 10 uA of IREF, so the
transconductance of both stages falls with temperature (about 1/T near
weak inversion) and the poly loads are low at the fast corner: about
3.9 dB between ss_cold and ff_hot. Three figures pull against each other
across that spread. ff_hot sets the least gain, ss_cold has the most gain
and so the least IIP3 and the least margin of mu in the heavy package, and
ss_hot sets the noise figure. Raising the gain everywhere buys ff_hot's
target at the cost of ss_cold's IIP3 and heavy-package stability; lowering
it does the reverse. The supply row at ff_hot (11 mA) leaves no current to
add.

**Attempts.** Each is a coordinate search over the six coils and the
stage-2 passives at the five corners, with the package and the heavy package,
on the extraction of commit 8fd258d with the new connections written in by
hand, then (the last) over the coils alone on the redrawn core. IIP3 is the
fast two-tone proxy of doc/failures/31-vc2-headroom.rst.

=================================  ========  ===========  ===========  ============  =============  =============
Search aimed at                    S21 tt    least band   S21 ss_cold  heavy mu ssc  IIP3 ss_cold   NF band ss_hot
=================================  ========  ===========  ===========  ============  =============  =============
band 13 dB, S21 15 dB at tt        14.21     11.26 (ffh)  15.29        1.03          not measured   4.49
band 12.3 dB                       14.52     11.56 (ffh)  15.56        0.98          not measured   4.47
band 11.9 dB, IIP3 -8.5 dBm        14.04     11.46 (ffh)  14.97        1.19          -8.63          4.86
band 11.6 dB, IIP3 -9.5, redrawn   14.20     11.39 (ffh)  15.45        1.22          -9.68          4.64
=================================  ========  ===========  ===========  ============  =============  =============

The second lost mu in the heavy package at ss_cold. The third gave stage 2
more of the supply and stage 1 less (4.66 mA), which cost 0.4 dB of noise
figure at ss_hot. The last is the design.

**The tank over the corners.** The plan asks for stage 1's tank to resonate
in the band at every corner. On the drawn core (an .ac run of the sign-off
deck with a current driven into D1, coils as committed) the impedance at D1
peaks at 2.43 GHz at tt, 2.35 and 2.36 GHz at ss_hot and ss_cold, and 2.545
and 2.505 GHz at ff_cold and ff_hot. The kit moves the MIM capacitance by
11.5 % each way between its high and low corners (cap_mim_ca of 2.0 fF/um^2
plus or minus 0.23), which alone shifts a MIM-tuned tank by about 5.6 %,
against a band of 1.6 % each side of 2.44 GHz. Part of D1's capacitance is
junctions and wiring, so the tank moves by 3.7 % down and 4.3 % up. What the
design can hold is the gain's shape: the tank's Q is kept near 2.5 so that
S21 at every corner peaks within 1.5 dB of the band's least figure (the row
s21_peak, 1.29 dB at ss_hot). L_D1 at 6.05 and 6.15 nH, to bring the fast
corners' peak into the band, took that row to 1.54 and 1.78 dB at ss_hot
(sp bench on the redrawn core, the copies not kept).

**Open.** A bias current that rises with temperature (constant
transconductance) would close most of the spread, and with it all five
targets. It changes the bias block's reference, which takes IREF from the
bench, and was not built. The targets stand on the pending list with these
attempts.
