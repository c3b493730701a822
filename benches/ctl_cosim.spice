* Test-mode controller RTL in d_cosim through Verilator, bridged to the analog nets

* The library is built by make rtl from rtl/nahla_ctl_cosim.v, which packs the
* ports into ctl_in {SCK, SDI, SLE, RSTN} and ctl_out {PD, DET_EN, SEL[3:0]}.
* Each bracket below maps onto its vector most significant bit first.
*
* The shim reports output changes alone and Verilator starts every flop at 0,
* so the mode lines start at 0 (normal mode) before any reset. A bench that has
* to see the reset work must set another mode first and then pull RSTN low.

.subckt ctl_cosim SCK SDI SLE RSTN PD DET_EN SEL3 SEL2 SEL1 SEL0 VDD VSS

* Input bridges
Ainput [%vd(SCK VSS) %vd(SDI VSS) %vd(SLE VSS) %vd(RSTN VSS)]
+ [sck_d sdi_d sle_d rstn_d] ctl_input
.model ctl_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Controller RTL
* The output delay stands in for the clock-to-output time of a sky130_fd_sc_hd flop.
Actl [sck_d sdi_d sle_d rstn_d] [pd_d det_en_d sel3_d sel2_d sel1_d sel0_d] ctl_rtl
.model ctl_rtl d_cosim simulation="$ROOT/build/ctl/nahla_ctl_cosim.so" delay=300p

* Output bridges
* They drive against node 0, so VSS must be the global ground.
Aoutput [pd_d det_en_d sel3_d sel2_d sel1_d sel0_d] [PD DET_EN SEL3 SEL2 SEL1 SEL0] ctl_output
.model ctl_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=1n t_fall=1n

.ends ctl_cosim
