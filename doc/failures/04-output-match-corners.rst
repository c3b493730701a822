Output match lost at the slow corners
=====================================

**Seen.** The project row s22 (worst S22 from 2.40 to 2.48 GHz at most
-10 dB) read -7.9 dB at ss_hot and -8.1 dB at ss_cold, -11.8 dB at tt, in
signoff sim of the sp bench on the schematic.

**Cause.** R_SH2 of 800 ohm left a loaded Q near 3.5 in the L-C match, so the
MIM and resistor corners moved it out of the band.

**Fix.** A scratch sweep (not kept) over L_D2, C_OUT, R_SH2 and R_O at all
five corners chose
L_D2 = 7 nH, C_OUT = 0.59 pF and R_SH2 = 280 ohm (W 4 um, L 2.15 um), a
loaded Q near 1.5. In the sign-off run of the README the worst S22 is
-13.2 dB (ff_cold), for 3.8 dB less S21 at tt (19.8 dB).
