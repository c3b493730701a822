Stability factor pinned at 1 below 1 GHz
========================================

**Seen.** The first sp run (signoff sim at tt, schematic) read mu = 1.00008 at
0.1 GHz: above the limit by less than ngspice's accuracy.

**Cause.** Below 1 GHz C_OUT blocks the output, so port 2 sees a nearly
lossless reactance, |S22| tends to 1, and mu tends to 1/|S22|.

**Fix.** R_O, 500 ohm of res_high_po from RFOUT to ground, makes the port lossy
at low frequency. In the sign-off run of the README mu reaches its least
value, 1.19 to 1.27 over the corners, at 0.1 GHz, for 0.4 dB of gain.
