Gain against the input IP3 at the fast and cold corner
======================================================

**Seen.** With the coils first tuned for the match and the noise figure
(L_D1 7.8 nH), the twotone bench (-40 dBm a tone, package in place) gave
an input IP3 of -9.3 to -9.7 dBm at four corners and -12.2 dBm at ff_cold,
against the row iip3_transistors of -10 dBm at every corner (signoff run
of signoff/nahla.toml on commit c6810e3, extracted core).
ff_cold is also the corner of the most gain: S21 was 17.1 dB there and
13.9 dB at ss_hot.

**Cause.** The stage currents come from a fixed reference, so at ff_cold
both stages have the most transconductance. Stage 1 then runs closest to
weak inversion, where its third-order term is largest (its cubic
coefficient from the model's block run was 92 per square volt at ff_cold
against 54 at tt), and it puts the most gain in front of stage 2. Both
effects lower the chain's IIP3 by about 3 dB from tt. The chain's output
IP3 is about +5 dBm at every corner, so at a given corner IIP3 = OIP3 - S21
holds to a few tenths of a dB.

**Attempts.** Each changes L_D1 alone, which detunes the D1 tank and so
sets stage 1's gain at every corner, on the extracted core with the
package (signoff sim of sp, noise and twotone at the five corners on a
copy of commit c6810e3 with the coil values set; the copies were not
kept):

=========  =============  ==================  =============  ===================
L_D1       S21, tt        S21, least (corner)  NF, worst       IIP3, least (corner)
=========  =============  ==================  =============  ===================
7.0 nH     16.8 dB        15.7 dB (ss_hot)     4.41 dB         -14.3 dBm (ff_cold)
7.8 nH     15.2 dB        13.9 dB (ss_hot)     4.46 dB         -12.2 dBm (ff_cold)
8.8 nH     13.6 dB        12.3 dB (ss_hot)     4.54 dB         -10.1 dBm (ff_cold)
9.0 nH     13.4 dB        12.0 dB (ss_hot)     4.56 dB         -9.8 dBm (ff_cold)
=========  =============  ==================  =============  ===================

Detuning L_D1 down puts stage 1's resonance below the band: at 9.0 nH
S21 peaks near 2.0 GHz (19.2 dB at tt, 21.3 dB at ss_cold) and falls by
about 1.4 dB across the band. Two other ways to the same gain were run on
the extraction too. With stage 1's tank centred in the band (L_D1 5.4 to
5.8 nH) and R_SH1 halved (two units in parallel, in copies of the
schematic and the extraction), S21 was flat in the band at 14.4 to 17.5 dB,
but the input IP3 was -12.1 to -13.4 dBm at the cold and slow corners and
S22 rose to -6.4 dB at ss_cold, since the package couples stage 1's tuning
into the output match; with three units of R_SH1 the worst NF reached
5.0 dB. Detuning L_D1 up instead (4.0 and 4.6 nH) put the resonance above
the band near 2.6 to 2.8 GHz, where mu fell to 0.82 at ss_cold.

**Choice.** L_D1 is 9.0 nH, so the input IP3 holds at every corner. This
gives up the gain plan's target of about 15 dB at tt and 13 dB at every
corner (the specification's row is 11 dB) and misses the NF target of
4.5 dB by 0.06 dB at ss_hot (the row is 5.0 dB), and it leaves the gain
peak below the band, which the datasheet states. Holding the gain flat over
temperature, with a bias current that tracks the transistors' mobility
instead of a fixed reference, would give back the gain at the slow and hot
corner; it changes the bias block and was not tried.
