* Test-mode controller RTL in d_cosim, bridged to the analog nets

* Icarus maps the module's inputs, in declaration order, onto the first
* bracket of the d_cosim instance and its outputs onto the second, and a
* vector port takes one slot per bit, most significant bit first. So the
* order here must follow the port list of rtl/nahla_ctl.sv exactly.
*
* d_cosim passes on output changes alone, so the mode lines start at 0 (normal
* mode) even while the RTL flops are still X. A bench that has to see the reset
* work must set another mode first and then pull RSTN low.

.subckt ctl_cosim SCK SDI SLE RSTN PD DET_EN SEL3 SEL2 SEL1 SEL0 VDD VSS

* Input bridges
Ainput [%vd(SCK VSS) %vd(SDI VSS) %vd(SLE VSS) %vd(RSTN VSS)]
+ [sck_d sdi_d sle_d rstn_d] ctl_input
.model ctl_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Controller RTL
* The output delay stands in for the clock-to-output time of a sky130_fd_sc_hd flop.
Actl [sck_d sdi_d sle_d rstn_d] [pd_d det_en_d sel3_d sel2_d sel1_d sel0_d] ctl_rtl
.model ctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctl/nahla_ctl.vvp"] delay=300p

* Output bridges
* They drive against node 0, so VSS must be the global ground.
Aoutput [pd_d det_en_d sel3_d sel2_d sel1_d sel0_d] [PD DET_EN SEL3 SEL2 SEL1 SEL0] ctl_output
.model ctl_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=1n t_fall=1n

.ends ctl_cosim
