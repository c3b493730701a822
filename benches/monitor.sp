NAHLA bias-monitor mode: ATEST against VB1, VB2 and VBD in turn
.include ../spice/nahla_top.spice
.include ../spice/package.spice
.include ctl_cosim.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

Vdd vdd_board 0 {vdd}
Iref 0 iref 10u
Riref iref 0 10meg

* Serial port through 50 ohm with 1 ns edges. Three words, each shifted MSB
* first on four rising SCK edges 40 ns apart and loaded by one latch edge
* with SLE high, SCK idle in between: 0010 (VB1) latched at 220 ns, 0110
* (VB2) at 1720 ns and 1010 (VBD) at 3220 ns.
Vrstn rstn_source 0 PWL 0 0 20n 0 21n {vdd}
Rrstn rstn_source rstn 50
Vsck sck_source 0 PWL 0n 0 60n 0 61n {vdd} 80n {vdd} 81n 0 100n 0 101n {vdd} 120n {vdd}
+ 121n 0 140n 0 141n {vdd} 160n {vdd} 161n 0 180n 0 181n {vdd} 200n {vdd}
+ 201n 0 220n 0 221n {vdd} 240n {vdd} 241n 0 1560n 0 1561n {vdd} 1580n {vdd}
+ 1581n 0 1600n 0 1601n {vdd} 1620n {vdd} 1621n 0 1640n 0 1641n {vdd} 1660n {vdd}
+ 1661n 0 1680n 0 1681n {vdd} 1700n {vdd} 1701n 0 1720n 0 1721n {vdd} 1740n {vdd}
+ 1741n 0 3060n 0 3061n {vdd} 3080n {vdd} 3081n 0 3100n 0 3101n {vdd} 3120n {vdd}
+ 3121n 0 3140n 0 3141n {vdd} 3160n {vdd} 3161n 0 3180n 0 3181n {vdd} 3200n {vdd}
+ 3201n 0 3220n 0 3221n {vdd} 3240n {vdd} 3241n 0
Rsck sck_source sck 50
Vsdi sdi_source 0 PWL 0n 0 120n 0 121n {vdd} 160n {vdd} 161n 0
+ 1580n 0 1581n {vdd} 1660n {vdd} 1661n 0
+ 3040n 0 3041n {vdd} 3080n {vdd} 3081n 0 3120n 0 3121n {vdd} 3160n {vdd} 3161n 0
Rsdi sdi_source sdi 50
Vsle sle_source 0 PWL 0n 0 200n 0 201n {vdd} 240n {vdd} 241n 0 1700n 0 1701n {vdd} 1740n {vdd}
+ 1741n 0 3200n 0 3201n {vdd} 3240n {vdd} 3241n 0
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
save v(atest) v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(xdut.xcore.vbd)
+ v(vdd) v(xdut.xcore.pd_b) v(xdut.xcore.det_b) v(xdut.xcore.en_b) v(xdut.xcore.sel3_b) v(xdut.xcore.sel2_b) v(xdut.xcore.sel1_b) v(xdut.xcore.sel0_b)
tran 1n 4.5u 0 5n

* Each node and ATEST over the last 200 ns of its select
meas tran atest_vb1 avg v(atest) from=1.3u to=1.5u
meas tran node_vb1 avg v(xdut.xcore.vb1) from=1.3u to=1.5u
meas tran atest_vb2 avg v(atest) from=2.8u to=3.0u
meas tran node_vb2 avg v(xdut.xcore.vb2) from=2.8u to=3.0u
meas tran atest_vbd avg v(atest) from=4.3u to=4.5u
meas tran node_vbd avg v(xdut.xcore.vbd) from=4.3u to=4.5u
let errors = vector(3)
let errors[0] = abs(atest_vb1 - node_vb1)
let errors[1] = abs(atest_vb2 - node_vb2)
let errors[2] = abs(atest_vbd - node_vbd)
let error_mv = 1000 * vecmax(errors)
print error_mv

* Mode lines at the inverters inside the blocks, DET_EN at both of its
* blocks. Each inverter output is low when its line is high.
* Bias monitor VB1, 80 ns after its latch edge
meas tran vb1_supply find v(vdd) at=300n
meas tran vb1_pd find v(xdut.xcore.pd_b) at=300n
meas tran vb1_det_en_bias find v(xdut.xcore.det_b) at=300n
meas tran vb1_det_en_det find v(xdut.xcore.en_b) at=300n
meas tran vb1_sel3 find v(xdut.xcore.sel3_b) at=300n
meas tran vb1_sel2 find v(xdut.xcore.sel2_b) at=300n
meas tran vb1_sel1 find v(xdut.xcore.sel1_b) at=300n
meas tran vb1_sel0 find v(xdut.xcore.sel0_b) at=300n
let vb1_errors = (vb1_pd lt 0.9 * vb1_supply)
+ + (vb1_det_en_bias lt 0.9 * vb1_supply)
+ + (vb1_det_en_det lt 0.9 * vb1_supply)
+ + (vb1_sel3 lt 0.9 * vb1_supply)
+ + (vb1_sel2 gt 0.1 * vb1_supply)
+ + (vb1_sel1 lt 0.9 * vb1_supply)
+ + (vb1_sel0 lt 0.9 * vb1_supply)

* Bias monitor VB2
meas tran vb2_supply find v(vdd) at=1800n
meas tran vb2_pd find v(xdut.xcore.pd_b) at=1800n
meas tran vb2_det_en_bias find v(xdut.xcore.det_b) at=1800n
meas tran vb2_det_en_det find v(xdut.xcore.en_b) at=1800n
meas tran vb2_sel3 find v(xdut.xcore.sel3_b) at=1800n
meas tran vb2_sel2 find v(xdut.xcore.sel2_b) at=1800n
meas tran vb2_sel1 find v(xdut.xcore.sel1_b) at=1800n
meas tran vb2_sel0 find v(xdut.xcore.sel0_b) at=1800n
let vb2_errors = (vb2_pd lt 0.9 * vb2_supply)
+ + (vb2_det_en_bias lt 0.9 * vb2_supply)
+ + (vb2_det_en_det lt 0.9 * vb2_supply)
+ + (vb2_sel3 lt 0.9 * vb2_supply)
+ + (vb2_sel2 lt 0.9 * vb2_supply)
+ + (vb2_sel1 gt 0.1 * vb2_supply)
+ + (vb2_sel0 lt 0.9 * vb2_supply)

* Bias monitor VBD
meas tran vbd_supply find v(vdd) at=3300n
meas tran vbd_pd find v(xdut.xcore.pd_b) at=3300n
meas tran vbd_det_en_bias find v(xdut.xcore.det_b) at=3300n
meas tran vbd_det_en_det find v(xdut.xcore.en_b) at=3300n
meas tran vbd_sel3 find v(xdut.xcore.sel3_b) at=3300n
meas tran vbd_sel2 find v(xdut.xcore.sel2_b) at=3300n
meas tran vbd_sel1 find v(xdut.xcore.sel1_b) at=3300n
meas tran vbd_sel0 find v(xdut.xcore.sel0_b) at=3300n
let vbd_errors = (vbd_pd lt 0.9 * vbd_supply)
+ + (vbd_det_en_bias gt 0.1 * vbd_supply)
+ + (vbd_det_en_det gt 0.1 * vbd_supply)
+ + (vbd_sel3 lt 0.9 * vbd_supply)
+ + (vbd_sel2 lt 0.9 * vbd_supply)
+ + (vbd_sel1 lt 0.9 * vbd_supply)
+ + (vbd_sel0 gt 0.1 * vbd_supply)

let mode_errors = vb1_errors + vb2_errors + vbd_errors
print mode_errors
.endc
.end
