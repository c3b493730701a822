* nahla_top: the core with the pad, the five coils and the supply clamp
.include coil.spice
.include pad.spice
.include nahla_core.spice
.include ../build/xschem/rail_clamp.spice

.subckt nahla_top RFIN RFOUT IREF ATEST PD DET_EN SEL3 SEL2 SEL1 SEL0 VDD VSS
XPAD RFIN VSS pad

* Input network: shunt L_ESD at the pad, C_ESD in the core, then L_G and L_S
XL_ESD RFIN VSS coil ind=2.2n
XL_G ESD_OUT G1 coil ind=2.0n
XL_S S1 VSS coil ind=0.45n

* Stage loads
XL_D1 VDD D1 coil ind=8n
XL_D2 VDD D2 coil ind=7n

XCORE RFIN ESD_OUT G1 S1 D1 D2 RFOUT IREF ATEST PD DET_EN SEL3 SEL2 SEL1 SEL0 VDD VSS nahla_core
XCLAMP VDD VSS rail_clamp
.ends nahla_top
