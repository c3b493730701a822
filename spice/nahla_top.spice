* nahla_top: the core with its pads, the six coils and the supply clamp
.include coil.spice
.include pad.spice
.include nahla_core.spice
.include ../build/xschem/rail_clamp.spice

* The coils were tuned on the extraction with the package in place, at all
* five corners together, for the band rows, the match in the heavy package,
* the noise figure at ss_hot and the input IP3 at ss_cold
* (doc/failures/32-iip3-from-stage2-input.rst). L_D1 centres stage 1's tank
* on the band at tt; L_OUT is large because the output network now transforms the
* load up to about 200 ohm at D2.
.subckt nahla_top RFIN RFOUT IREF ATEST PD DET_EN SEL3 SEL2 SEL1 SEL0 VDD VSS VSS_IN
+ l_esd=2.1n l_g=0.96n l_s=0.56n l_d1=5.95n l_d2=5.5n l_out=12.8n
XPAD RFIN VSS pad

* Input network: shunt L_ESD at the pad, C_ESD in the core, then L_G and L_S.
* L_ESD and L_S return to VSS_IN, a strap to a pad of its own with no
* substrate tap, so no other current shares the input loop's ground.
XL_ESD RFIN VSS_IN coil ind={l_esd}
XL_G lg_in lg_out coil ind={l_g}
XL_S ls_top VSS_IN coil ind={l_s}

* Resistance a C-only extraction cannot see, worked out by hand from the
* drawn core and kept on the coil side of its pins. The models leave out
* poly gate resistance, so it sits here too, in series with G1.
* R_WIRE_IN: C_ESD's top plates meet the ESD_OUT pin's metal4 bar (47
* mohm/sq) along 47 um at the core's edge, and the bar is 1.2 um across,
* well under 0.01 ohm; 0.01 ohm is kept.
* R_GPOLY: 48 ohm/sq over 5 um by 0.15 um, contacted at both ends (a
* twelfth of 1.6 kohm, 133 ohm a finger), 200 fingers in parallel, 0.67 ohm;
* then the metal1 and metal2 gate bars, eight of 85 squares fed from both
* ends (0.06 ohm), and the metal2 spines and link from the G1 pin (about
* 0.24 ohm), 0.97 ohm in all.
* R_SBUS: the S1 strap to the pin, 2.45 squares of metal3, metal4 and
* metal5 in parallel (0.032 ohm), the bands and spine (0.025 ohm) and the
* via stacks of the 100 source stripes (0.023 ohm), 0.08 ohm.
R_WIRE_IN ESD_OUT lg_in 0.01
R_GPOLY lg_out G1 0.97
R_SBUS S1 ls_top 0.08

* Stage loads
XL_D1 VDD D1 coil ind={l_d1}
XL_D2 VDD D2 coil ind={l_d2}

* Output pad, and the shunt coil that ends the output match and gives a
* zap on RFOUT its path to VSS
XPAD_OUT RFOUT VSS pad
XL_OUT RFOUT VSS coil ind={l_out}

XCORE RFIN ESD_OUT G1 S1 D1 D2 RFOUT IREF ATEST PD DET_EN SEL3 SEL2 SEL1 SEL0 VDD VSS nahla_core
XCLAMP VDD VSS rail_clamp
.ends nahla_top
