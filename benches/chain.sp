NAHLA whole circuit in a transient, -30 dBm at 2.44 GHz, controller driving the mode lines
.include ../spice/nahla_top.spice
.include ../spice/package.spice
.include ctl_cosim.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* -30 dBm available from 50 ohm: 20 mV of EMF
.param emf=0.02 freq=2.44e9
.param window_start=240n cycles=200 window_end={window_start + cycles / freq}

Vdd vdd_board 0 {vdd}
Iref 0 iref 10u
Riref iref 0 10meg

* Controller held in reset for 100 ns, then released into normal mode with SCK idle
Vrstn rstn_source 0 PWL 0 0 100n 0 101n {vdd}
Rrstn rstn_source rstn 50
Vsck sck_source 0 0
Rsck sck_source sck 50
Vsdi sdi_source 0 0
Rsdi sdi_source sdi 50
Vsle sle_source 0 0
Rsle sle_source sle 50
Xctl sck sdi sle rstn pd det_en sel3 sel2 sel1 sel0 vdd 0 ctl_cosim

Vrf source 0 SIN(0 {emf} {freq})
Rsource source rfin 50
* Package: bonds on VDD, VSS and VSS_IN, the coupled down-bonds on the
* paddle, source and load on board ground
.param lvdd=1n lvss=0.3n lvssin=0.5n kbond=0.3 lpaddle=0.05n
XPKG vdd_board vdd vss vss_in 0 package lvdd={lvdd} lvss={lvss} lvssin={lvssin}
+ kbond={kbond} lpaddle={lpaddle}
XDUT rfin rfout iref atest pd det_en sel3 sel2 sel1 sel0 vdd vss vss_in nahla_top
Rload rfout 0 50
Ratest atest 0 1meg
Catest atest 0 10p

* Quadrature products of the output for the fundamental
Bin_phase in_phase 0 V = v(rfout) * sin(2 * pi * freq * time)
Bquadrature quadrature 0 V = v(rfout) * cos(2 * pi * freq * time)

.control
set num_threads=1
save v(rfout) v(in_phase) v(quadrature)
+ v(vdd) v(xdut.xcore.pd_b) v(xdut.xcore.det_b) v(xdut.xcore.en_b) v(xdut.xcore.sel3_b) v(xdut.xcore.sel2_b) v(xdut.xcore.sel1_b) v(xdut.xcore.sel0_b)
tran 2p 340n 0 10p

* Mode lines at the inverters inside the blocks, DET_EN at both of its
* blocks. Each inverter output is low when its line is high.
* Normal mode, 100 ns after reset
meas tran normal_supply find v(vdd) at=200n
meas tran normal_pd find v(xdut.xcore.pd_b) at=200n
meas tran normal_det_en_bias find v(xdut.xcore.det_b) at=200n
meas tran normal_det_en_det find v(xdut.xcore.en_b) at=200n
meas tran normal_sel3 find v(xdut.xcore.sel3_b) at=200n
meas tran normal_sel2 find v(xdut.xcore.sel2_b) at=200n
meas tran normal_sel1 find v(xdut.xcore.sel1_b) at=200n
meas tran normal_sel0 find v(xdut.xcore.sel0_b) at=200n
let normal_errors = (normal_pd lt 0.9 * normal_supply)
+ + (normal_det_en_bias lt 0.9 * normal_supply)
+ + (normal_det_en_det lt 0.9 * normal_supply)
+ + (normal_sel3 lt 0.9 * normal_supply)
+ + (normal_sel2 lt 0.9 * normal_supply)
+ + (normal_sel1 lt 0.9 * normal_supply)
+ + (normal_sel0 lt 0.9 * normal_supply)

let mode_errors = normal_errors
print mode_errors

* quit before ngspice evaluates the .meas cards a second time, when the
* param measures fail
quit
.endc

* Amplitude of the fundamental over a whole number of cycles, and the
* transducer gain from the available source power into the 50 ohm load
.meas tran in_phase_integral integ v(in_phase) from={window_start} to={window_end}
.meas tran quadrature_integral integ v(quadrature) from={window_start} to={window_end}
.meas tran amplitude param='2 * sqrt(in_phase_integral * in_phase_integral + quadrature_integral * quadrature_integral) / (cycles / freq)'
.meas tran gain_db param='20 * log10(2 * amplitude / emf)'
.end
