Match moved down in frequency on the extracted core
===================================================

**Seen.** The first run of the sp bench on the drawn core (signoff sim
signoff/nahla.toml sp noise, all five corners, extracted, coils as on the
schematic: L_G 2.0 nH, L_D2 7 nH) missed S22 at both slow corners and left
little margin on S11:

=======  =========  =========  ========
Corner   S11 (dB)   S22 (dB)   NF (dB)
=======  =========  =========  ========
tt       -15.2      -11.6      3.42
ss_hot   -11.8      -9.2       4.48
ss_cold  -12.1      -9.6       2.89
ff_cold  -25.8      -13.8      2.35
ff_hot   -22.2      -12.8      3.92
=======  =========  =========  ========

At tt the input match had its minimum at 2.30 GHz and the output match at
2.24 GHz, both under the band.

**Cause.** The extraction adds capacitance that the wire-load estimates
under-counted: 95 fF from G1 to S1 beside C_GS (815 fF), 96 fF from G1 to
VSS and 55 fF from G1 to M1's drain, and on the output side the metal5 and
metal4 run of RFOUT from stage 2 up to the pin and down to the detector's
coupling cap. Both resonances moved down by 6 to 9 %.

**Fix.** The coils outside the core were retuned on the extraction, with the
other values kept: L_G from 2.0 to 1.7 nH and L_D2 from 7 to 6 nH (swept
with signoff sim --at on a copy of the sp bench, 1.6 and 1.8 nH for L_G and
6 and 6.5 nH for L_D2). With the hand estimates of resistance also taken
from the drawn geometry (R_GPOLY 0.97 ohm, R_SBUS 0.08 ohm, R_WIRE_IN
0.01 ohm), the extracted core reads:

=======  =========  =========  =========  ========
Corner   S21 (dB)   S11 (dB)   S22 (dB)   NF (dB)
=======  =========  =========  =========  ========
tt       18.88      -26.0      -20.1      3.39
ss_hot   17.97      -17.1      -13.6      4.34
ss_cold  19.63      -17.5      -14.3      2.77
ff_cold  19.44      -15.1      -15.1      2.39
ff_hot   16.85      -16.7      -15.6      4.01
=======  =========  =========  =========  ========
