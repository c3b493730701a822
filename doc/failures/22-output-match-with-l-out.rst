Output match with L_OUT at RFOUT
================================

**Seen.** L_OUT from RFOUT to VSS ends the output match and gives a zap
on RFOUT its path to VSS. With it, S22 swung across the band over the
corners. Exploration runs on the schematic (signoff sim --schematic with
copies of the leaf netlists and of nahla_top, not kept), stage 2 already at
4.5 mA, L_OUT 4 nH, R_SH2 about 370 ohm, C_OUT 0.59 pF and R_O gone, gave
S22 from -13 dB at tt to -6 dB at ss_cold and ff_hot, with the S22 minimum
at 2.14 GHz at ss_cold and 2.53 GHz at ff_hot. No choice of L_D2 and C_OUT
reached -10 dB at every corner with L_OUT of 3 nH or less.

**Cause.** A shunt coil at the 50 ohm side pulls the load's real part down
(50 ohm in parallel with j46 ohm is 23 + j25 ohm at 3 nH), so the step up
to the 150 to 300 ohm that D2 wants has a loaded Q of 3 to 5 instead of
the 1.5 to 2 of a plain L section. C_OUT moves by 11.5 % with the MIM
corners, and the resonance at D2 moves with it. The die's own ground
motion in the package (doc/failures/21-package-island.rst) adds stage 1's
tuning to S22, which an impedance model of stage 2 alone did not show: a
Python model of the network fed with the measured admittance at D2 put the
S22 minimum near 2.44 GHz at every corner, while the whole macro had it
0.3 GHz lower at ss_cold.

**Fix.** L_OUT became large enough to load the port lightly, R_SH2 went
down to about 150 ohm (W 5.73, L 1.5 um) to hold the Q, and C_OUT went up
to 19 x 19 um. The coils were then tuned on the whole macro, with the
package, at all five corners at once (a coordinate search over L_G, L_S,
L_ESD, L_D1, L_D2 and L_OUT on the extraction, scoring the worst S11, S22
and NF over the corners; the script was not kept). The larger L_OUT has
more series resistance, so a zap on RFOUT lifts RFOUT further; the
detector's gate then needed a clamp (doc/failures/23-detector-gate-zap.rst).
The price of a robust S22 is output power: about half of stage 2's signal
current heats R_SH2 and L_D2, as any match of a current-source output to
S22 of -12 dB must.
