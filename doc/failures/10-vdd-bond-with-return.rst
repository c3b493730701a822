Input match with a VDD bond as well as the VSS return (open)
============================================================

**Seen.** The sign-off benches drive VDD from an ideal source, as if the
integrator decoupled VDD to ground right at the pin. An exploration copy of
the sp bench (not kept) added a VDD bond of L_VDD and 0.1 ohm beside the
0.2 nH, 0.1 ohm VSS return, on the schematic with C_DEC in place:

======  ==========  ============  ============
Corner  L_VDD (nH)  S11 (dB)      S22 (dB)
======  ==========  ============  ============
tt      0.1         -15.9         -16.2
tt      0.2         -13.4         -14.1
tt      0.5         -10.9         -12.2
tt      1.0         -9.8          -11.3
ss_hot  0.1         -11.0         -19.7
ss_hot  0.2         -9.3          -24.3
ss_hot  0.5         -7.5          -21.6
ss_hot  1.0         -6.6          -19.0
ff_cold 0.1         -14.4         -10.4
ff_cold 0.2         -14.2         -9.4
ff_cold 0.5         -13.5         -8.5
ff_cold 1.0         -13.0         -8.1
======  ==========  ============  ============

Without C_DEC, the design before this change read -7.9 dB at ss_hot and
-11.3 dB at tt with 1 nH and 1 ohm of VDD bond and the same VSS return.

**Cause.** C_DEC ties VDD and VSS together at RF, so the macro's ground now
returns through both bonds in parallel. The output current into the 50 ohm
load, and whatever else leaves the macro, still flows through that shared
impedance, which is in series with the input network. Only a return for the
input loop of its own, through its own pin and down-bonds, removes the
coupling, and the macro's pin list has a single VSS.

**State.** Not fixed. Every row holds in the sign-off benches with the
0.2 nH return and VDD decoupled at the pin. The integrator must keep the VDD
connection below about 0.1 nH (with its own decoupling at the pin) while the
VSS return is 0.2 nH, or the macro needs a separate input-loop return pin.

**On the extracted core.** The same exploration, repeated on the drawn core
with the retuned coils (a copy of the sp bench with L_VDD and 0.1 ohm in
series with VDD, not kept; signoff sim on commit 17eb7a1, all five corners),
gave the worst of the band:

=======  ==========  ============  ============
Corner   L_VDD (nH)  S11 (dB)      S22 (dB)
=======  ==========  ============  ============
tt       0.1         -15.9         -21.2
tt       0.2         -13.1         -17.1
ss_hot   0.1         -12.5         -13.9
ss_hot   0.2         -10.7         -13.7
ss_cold  0.1         -11.5         -15.4
ss_cold  0.2         -9.4          -15.1
ff_cold  0.1         -20.3         -11.3
ff_cold  0.2         -21.0         -9.9
ff_hot   0.1         -20.4         -13.0
ff_hot   0.2         -21.2         -11.8
=======  ==========  ============  ============

With 0.1 nH every corner holds, and with 0.2 nH S11 misses at ss_cold and
S22 at ff_cold, so the integration rule (VDD connection under 0.1 nH) stands.
