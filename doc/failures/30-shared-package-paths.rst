Reverse gain through the package's shared ground paths
======================================================

**Seen.** In the heavy package (every bond at 1.5 times its default, k 0.5
between the VSS and VSS_IN down-bonds, 0.2 nH of paddle path) S12 at
2.44 GHz was about -21 dB at tt and ss_cold whatever was done to stage 1's
connections on the die (doc/failures/29-cascode-on-s1.rst), against about
-32 dB in the default package. With the gain near 16 dB that leaves a loop
gain across the macro not far below one, and mu fell under 1 at ss_cold.

**Cause.** The current into the 50 ohm load comes back to the die mostly
through the VSS down-bond and the paddle, since the VDD bond is the longer
way round. The paddle path is shared with VSS_IN, the input loop's return,
and the VSS bond's field links the VSS_IN bond, so the output current
develops a voltage in series with the input loop: about
j omega (L_paddle + k sqrt(L_VSS L_VSS_IN)) times the load current, some
7 ohm at 2.44 GHz in the heavy package, against 50 ohm of load. No
connection on the die can undo a voltage that appears between the paddle
and the board.

**Runs.** The extraction of commit 8fd258d with M1's body on S1 (in a copy of
its netlist), bonds at 1.5 times, S12 at 2.44 GHz:

=================================  ==========  ==========
Shared paths                       tt          ss_cold
=================================  ==========  ==========
default bonds, k 0, no paddle      -34.5 dB    -33.8 dB
k 0, no paddle                     -29.5 dB    -28.7 dB
k 0, 0.2 nH of paddle              -28.4 dB    -27.6 dB
k 0.5, no paddle                   -26.6 dB    -25.5 dB
k 0.5, 0.2 nH of paddle            -21.8 dB    -20.7 dB
=================================  ==========  ==========

With k 0 and no paddle but the bonds at 1.5 times, mu read -1.0 at
1.2 GHz at ss_cold: S11 was +0.06 dB there, the gate loop showing a small
negative resistance below its resonance, where L_D1 is inductive and M1's
gate-drain capacitance feeds it back. k 0.5 or the paddle detune that
resonance enough to hide it, and the sweep (doc/package_sweep.rst) keeps
the corner in view.

**Fix.** The design holds the heavy package through its gain and match
rather than through isolation: the gain is set in band at about 15 dB at tt
(it was 19 to 21 dB out of band at 2.0 GHz), the tank and output match are
lossy enough that S11 and S22 stay under -10 dB in the heavy package at
every corner, and the rows mu_heavy and s11_heavy hold it at every corner in
CI. A customer package with a longer shared path than 0.2 nH or coupling
above 0.5 is outside the datasheet's window.
