* nahla_core: the drawn core, both stages, bias, detector, mux and C_ESD
* The leaves come from build/lvs, built without their wire-load estimates:
* the extraction of the drawn core carries the wiring instead.
.include ../build/lvs/lna_stage1.spice
.include ../build/lvs/lna_stage2.spice
.include ../build/lvs/lna_bias.spice
.include ../build/lvs/rf_detector.spice
.include ../build/lvs/atest_mux.spice

.subckt nahla_core RFIN ESD_OUT G1 S1 D1 D2 RFOUT IREF ATEST PD DET_EN SEL3 SEL2 SEL1 SEL0 VDD VSS

* C_ESD, 4.3 pF: two metal3 MIMs with their bottom plates on the pad side,
* where L_ESD absorbs the shunt capacitance, and a metal4 MIM stacked over
* each in parallel. 4.3 pF takes 0.6 nH off L_G, whose loss is the input's
* largest share of the noise after M1, and passes 2.3 V of a 2 kV zap to
* the gate at worst (1.5 V with 2.1 pF).
XC_ESD ESD_OUT RFIN sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=2 m=2
XC_ESD2 RFIN ESD_OUT sky130_fd_pr__cap_mim_m3_2 W=23 L=23 MF=2 m=2

XSTAGE1 G1 S1 D1 VB1 VC VDD VSS lna_stage1
XSTAGE2 D1 D2 RFOUT VB2 VC2 VDD VSS lna_stage2
XBIAS IREF VB1 VB2 VC VC2 VBD PD DET_EN VDD VSS lna_bias
XDET RFOUT DET VBD DET_EN VDD VSS rf_detector
XMUX DET VB1 VB2 VBD ATEST SEL3 SEL2 SEL1 SEL0 VDD VSS atest_mux
.ends nahla_core
