* nahla_top: the core with the pad, the five coils and the supply clamp
.include coil.spice
.include pad.spice
.include nahla_core.spice
.include ../build/xschem/rail_clamp.spice

.subckt nahla_top RFIN RFOUT IREF ATEST PD DET_EN SEL3 SEL2 SEL1 SEL0 VDD VSS
XPAD RFIN VSS pad

* Input network: shunt L_ESD at the pad, C_ESD in the core, then L_G and L_S.
* L_ESD and L_S return on their own strap to the VSS pad, apart from the core.
XL_ESD RFIN VSS coil ind=2.2n
XL_G lg_in lg_out coil ind=2.0n
XL_S ls_top VSS coil ind=0.45n

* Resistance a C-only extraction cannot see, estimated by hand and kept on
* the coil side of the core's pins. The models leave out poly gate
* resistance, so it sits here too, in series with G1 as the gate loop sees it.
* R_WIRE_IN: C_ESD to the L_G pad, about 6 squares of metal 4 and 5
* in parallel (18 mohm/sq) and the via stacks.
* R_GPOLY: 48 ohm/sq over 5 um by 0.15 um, contacted at both ends
* (a twelfth of 1.6 kohm, 133 ohm a finger), 200 fingers in parallel.
* R_SBUS: M1's source straps to the L_S pad, 2 squares of metal 4 and 5
* in parallel (35 mohm), and 100 metal 1 source stripes of 5 um (12 mohm).
R_WIRE_IN ESD_OUT lg_in 0.3
R_GPOLY lg_out G1 0.67
R_SBUS S1 ls_top 0.05

* Stage loads
XL_D1 VDD D1 coil ind=8n
XL_D2 VDD D2 coil ind=7n

XCORE RFIN ESD_OUT G1 S1 D1 D2 RFOUT IREF ATEST PD DET_EN SEL3 SEL2 SEL1 SEL0 VDD VSS nahla_core
XCLAMP VDD VSS rail_clamp
.ends nahla_top
