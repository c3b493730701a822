* nahla_core: the drawn core, both stages, bias, detector, mux and C_ESD
* The leaves come from build/lvs, built without their wire-load estimates:
* the extraction of the drawn core carries the wiring instead.
.include ../build/lvs/lna_stage1.spice
.include ../build/lvs/lna_stage2.spice
.include ../build/lvs/lna_bias.spice
.include ../build/lvs/rf_detector.spice
.include ../build/lvs/atest_mux.spice

.subckt nahla_core RFIN ESD_OUT G1 S1 D1 D2 RFOUT IREF ATEST PD DET_EN SEL3 SEL2 SEL1 SEL0 VDD VSS

* C_ESD, bottom plate on the pad side where L_ESD absorbs its shunt capacitance
XC_ESD ESD_OUT RFIN sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=2 m=2

XSTAGE1 G1 S1 D1 VB1 VC VDD VSS lna_stage1
XSTAGE2 D1 D2 RFOUT VB2 VC2 VDD VSS lna_stage2
XBIAS IREF VB1 VB2 VC VC2 VBD PD DET_EN VDD VSS lna_bias
XDET RFOUT DET VBD DET_EN VDD VSS rf_detector
XMUX DET VB1 VB2 VBD ATEST SEL3 SEL2 SEL1 SEL0 VDD VSS atest_mux
.ends nahla_core
