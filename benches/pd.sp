NAHLA supply current in power-down, programmed by the controller
.include ../spice/nahla_top.spice
.include ../spice/package.spice
.include ctl_cosim.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

Vdd vdd_board 0 {vdd}
Iref 0 iref 10u
Riref iref 0 10meg

* Serial port through 50 ohm with 1 ns edges: reset, then the word 0011
* (power-down) shifted MSB first on the rising SCK edges at 60, 100, 140
* and 180 ns, and one latch edge at 220 ns with SLE high. SCK then stops.
Vrstn rstn_source 0 PWL 0 0 20n 0 21n {vdd}
Rrstn rstn_source rstn 50
Vsck sck_source 0 PWL 0 0 60n 0 61n {vdd} 80n {vdd} 81n 0 100n 0 101n {vdd} 120n {vdd} 121n 0
+ 140n 0 141n {vdd} 160n {vdd} 161n 0 180n 0 181n {vdd} 200n {vdd} 201n 0 220n 0 221n {vdd} 240n {vdd} 241n 0
Rsck sck_source sck 50
Vsdi sdi_source 0 PWL 0 0 120n 0 121n {vdd} 200n {vdd} 201n 0
Rsdi sdi_source sdi 50
Vsle sle_source 0 PWL 0 0 200n 0 201n {vdd} 240n {vdd} 241n 0
Rsle sle_source sle 50
Xctl sck sdi sle rstn pd det_en sel3 sel2 sel1 sel0 vdd 0 ctl_cosim

Rsource rfin 0 50
* Package: bonds on VDD, VSS and VSS_IN, the coupled down-bonds on the
* paddle, source and load on board ground
.param lvdd=1n lvss=0.3n lvssin=0.5n kbond=0.3 lpaddle=0.05n
XPKG vdd_board vdd vss vss_in 0 package lvdd={lvdd} lvss={lvss} lvssin={lvssin}
+ kbond={kbond} lpaddle={lpaddle}
XDUT rfin rfout iref atest pd det_en sel3 sel2 sel1 sel0 vdd vss vss_in nahla_top
Rload rfout 0 50
Ratest atest 0 1meg
Catest atest 0 10p

.control
set num_threads=1
save i(vdd) v(vdd) v(xdut.xcore.pd_b) v(xdut.xcore.det_b) v(xdut.xcore.en_b) v(xdut.xcore.sel3_b) v(xdut.xcore.sel2_b) v(xdut.xcore.sel1_b) v(xdut.xcore.sel0_b)
tran 1n 10u 0 20n
meas tran idd_normal avg i(vdd) from=150n to=200n
meas tran supply avg i(vdd) from=8u to=10u
let idd_ua = -1e6 * supply
let idd_normal_ma = -1000 * idd_normal
print idd_ua idd_normal_ma

* Mode lines at the inverters inside the blocks, DET_EN at both of its
* blocks. Each inverter output is low when its line is high.
* Power-down mode, 80 ns after the latch edge
meas tran power_down_supply find v(vdd) at=300n
meas tran power_down_pd find v(xdut.xcore.pd_b) at=300n
meas tran power_down_det_en_bias find v(xdut.xcore.det_b) at=300n
meas tran power_down_det_en_det find v(xdut.xcore.en_b) at=300n
meas tran power_down_sel3 find v(xdut.xcore.sel3_b) at=300n
meas tran power_down_sel2 find v(xdut.xcore.sel2_b) at=300n
meas tran power_down_sel1 find v(xdut.xcore.sel1_b) at=300n
meas tran power_down_sel0 find v(xdut.xcore.sel0_b) at=300n
let power_down_errors = (power_down_pd gt 0.1 * power_down_supply)
+ + (power_down_det_en_bias lt 0.9 * power_down_supply)
+ + (power_down_det_en_det lt 0.9 * power_down_supply)
+ + (power_down_sel3 lt 0.9 * power_down_supply)
+ + (power_down_sel2 lt 0.9 * power_down_supply)
+ + (power_down_sel1 lt 0.9 * power_down_supply)
+ + (power_down_sel0 lt 0.9 * power_down_supply)

let mode_errors = power_down_errors
print mode_errors
.endc
.end
