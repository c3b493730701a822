ATEST mux too resistive for VB2 at slow-cold
============================================

**Seen.** The monitor bench (signoff sim at ss_cold, schematic) read a 7.0 mV
error between ATEST and VB2 at ss_cold (1.7 V, -40 C), against the project
row bias_monitor of 5 mV. A scratch on-resistance sweep of the mux alone
had shown 19 kohm at 0.9 V and 62 kohm at 1.0 V there.

**Cause.** VB2 sits near 1.1 V at ss_cold because it carries the 0.24 V of
R_S3. There the NMOS half of the gate has no overdrive left and the standard
PMOS has about 0.1 V.

**Fix.** The PMOS halves of all four gates are pfet_01v8_lvt, W 24 um and
L 0.5 um. At L 0.35 um the error was 1.5 mV at ss_cold, but with ATEST
forced to VDD the four off gates leaked 8 uA at ff_hot; at L 0.5 um they
leak 1 uA (mux block bench, signoff sim). The sign-off run of the README
gives the error at every corner.
