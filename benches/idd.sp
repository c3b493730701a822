NAHLA supply current from power-up through reset into normal mode
.include ../spice/nahla_top.spice
.include ../spice/package.spice
.include ctl_cosim.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* Supply ramps up over 10 us, the controller stays in reset until 12 us
Vdd vdd_board 0 PWL 0 0 10u {vdd}
Iref 0 iref 10u
Riref iref 0 10meg

Vrstn rstn_source 0 PWL 0 0 12u 0 12.001u {vdd}
Rrstn rstn_source rstn 50
Vsck sck_source 0 0
Rsck sck_source sck 50
Vsdi sdi_source 0 0
Rsdi sdi_source sdi 50
Vsle sle_source 0 0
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
save i(vdd) l.xdut.xl_s.l1#branch l.xdut.xl_d2.l1#branch v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(xdut.xcore.vc)
+ v(vdd) v(xdut.xcore.pd_b) v(xdut.xcore.det_b) v(xdut.xcore.en_b) v(xdut.xcore.sel3_b) v(xdut.xcore.sel2_b) v(xdut.xcore.sel1_b) v(xdut.xcore.sel0_b)
tran 1n 20u 0 20n

* Supply and stage currents once settled, against the stage targets of
* 4.9 and 4.4 mA. Stage 1 is read in L_S, which carries M1's source current
* and nothing else; stage 2 in L_D2, which misses the 3 % that R_SH2 takes
* across the coil's own resistance.
meas tran supply avg i(vdd) from=16u to=20u
meas tran stage1 avg l.xdut.xl_s.l1#branch from=16u to=20u
meas tran stage2 avg l.xdut.xl_d2.l1#branch from=16u to=20u
meas tran supply_peak min i(vdd) from=0 to=20u
meas tran vb1 avg v(xdut.xcore.vb1) from=16u to=20u
meas tran vb2 avg v(xdut.xcore.vb2) from=16u to=20u
meas tran vc avg v(xdut.xcore.vc) from=16u to=20u
let idd_ma = -1000 * supply
let stage1_ma = 1000 * stage1
let stage2_ma = 1000 * stage2
let rest_ma = idd_ma - stage1_ma - stage2_ma
let stage1_error_pct = 100 * (stage1_ma / 4.9 - 1)
let stage2_error_pct = 100 * (stage2_ma / 4.4 - 1)
let idd_peak_ma = -1000 * supply_peak
print idd_ma stage1_ma stage2_ma rest_ma stage1_error_pct stage2_error_pct idd_peak_ma

* Mode lines at the inverters inside the blocks, DET_EN at both of its
* blocks. Each inverter output is low when its line is high.
* Normal mode, 1 us after reset
meas tran normal_supply find v(vdd) at=13u
meas tran normal_pd find v(xdut.xcore.pd_b) at=13u
meas tran normal_det_en_bias find v(xdut.xcore.det_b) at=13u
meas tran normal_det_en_det find v(xdut.xcore.en_b) at=13u
meas tran normal_sel3 find v(xdut.xcore.sel3_b) at=13u
meas tran normal_sel2 find v(xdut.xcore.sel2_b) at=13u
meas tran normal_sel1 find v(xdut.xcore.sel1_b) at=13u
meas tran normal_sel0 find v(xdut.xcore.sel0_b) at=13u
let normal_errors = (normal_pd lt 0.9 * normal_supply)
+ + (normal_det_en_bias lt 0.9 * normal_supply)
+ + (normal_det_en_det lt 0.9 * normal_supply)
+ + (normal_sel3 lt 0.9 * normal_supply)
+ + (normal_sel2 lt 0.9 * normal_supply)
+ + (normal_sel1 lt 0.9 * normal_supply)
+ + (normal_sel0 lt 0.9 * normal_supply)

let mode_errors = normal_errors
print mode_errors
.endc
.end
