A zap on RFOUT reached the detector's gate
==========================================

**Seen.** The hbm_out bench (2 kV from RFOUT to VSS, unpowered, package in
place) on the core of commit a71e605 with L_OUT of 4 nH added read 3.63 V
from the gate of the detector's square-law device XM1 to its source at tt
and 3.91 V at ss_hot (signoff sim on the branch that added the bench),
against 3.5 V. RFOUT itself reached 6.2 V across L_OUT. An exploration run
on the schematic of the new stage 2 (not kept) gave 3.0, 3.9 and 4.8 V at
the gate for L_OUT of 3, 4 and 5 nH.

**Cause.** C1 (0.1 pF) couples RFOUT to the gate net rfg, whose only other
connections are R1 (about 90 kohm to VBD), the gate of XM1 and the drain of
the off switch XM2. The time constant R1 C1 is about 9 ns, as short as the
zap's rise, so rfg follows most of RFOUT's rise. The drain junction of XM2
clamps rfg below VSS, and nothing clamps it above.

**Fix.** A clamp from rfg to VDD. In the unpowered part VDD sits on
C_DEC's 147 pF, so a clamp to it holds rfg within a junction drop; in every
mode rfg sits below VDD and the clamp is off. It was first a kit diode,
D_RFG, which ngspice cannot simulate at its extracted size
(doc/failures/24-detector-clamp-device.rst), and is now MP_RFG, a pfet_01v8
of W 0.42 and L 0.15 um with its gate, source and well on VDD, whose drain
junction and channel both clamp. It adds well under 1 fF beside C1. With it
the hbm_out bench on the extraction of commit ed7aa7e (signoff sim, all
five corners, L_OUT 6 nH) reads at most 1.89 V from XM1's gate to its
source (ss_cold), with 9.45 V on RFOUT at tt.
