Detector bench too slow for CI, then too short
==============================================

**Seen.** The first det bench stepped every 10 ps over 3.4 us and took about
8 minutes a run, 16 minutes for tt and its ten samples (signoff sim at tt).
A shortened version (2.4 us) averaged the low level before ATEST had settled and read 78.4 mV
against 75.8 mV.

**Cause.** ATEST settles through DET and the mux, about 17 kohm, into the
10 pF tester load: a time constant near 175 ns, and ATEST starts from 0 V
when detector mode is latched.

**Fix.** 20 ps steps (20 points a cycle) and a 2.7 us run in which each level
is averaged over the last 150 ns of a 1.1 us stretch, more than six time
constants. A run now takes 220 to 300 s of CPU.
