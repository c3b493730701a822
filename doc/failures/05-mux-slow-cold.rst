ATEST mux too resistive for VB2 at slow-cold
============================================

**Seen.** The monitor bench read a 7.0 mV error between ATEST and VB2 at
ss_cold (1.7 V, -40 C), against the project row bias_monitor of 5 mV. The
mux's block bench had shown its on-resistance at 19 kohm at 0.9 V and
62 kohm at 1.0 V there.

**Cause.** VB2 sits near 1.1 V at ss_cold because it carries the 0.24 V of
R_S3. There the NMOS half of the gate has no overdrive left and the standard
PMOS has about 0.1 V.

**Fix.** The PMOS halves of all four gates are pfet_01v8_lvt, W 16 um and
L 0.35 um. The error is now 1.5 mV at ss_cold and 0.6 mV at tt.
