NAHLA test-mode controller in d_cosim, driving kit inverters

.param vdd=1.8

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/ctl_cosim.spice

* Supply
Vdd vdd 0 {vdd}

* Serial port through 50 ohm
* SCK runs at 10 MHz in bursts of five edges (four shift edges, then one latch
* edge) and stops for 560 ns after each latch edge. SDI and SLE change 40 ns
* before each rising edge. The words are 0001 (detector), 0110 (VB2),
* 0010 (VB1), 1010 (VBD) and 1011 (power-down), latched at 640 ns,
* 1640 ns, 2640 ns, 3640 ns and 4640 ns.
Vsck sck_source 0 PWL
+ 0n 0 240n 0 241n {vdd} 280n {vdd} 281n 0 340n 0
+ 341n {vdd} 380n {vdd} 381n 0 440n 0 441n {vdd} 480n {vdd}
+ 481n 0 540n 0 541n {vdd} 580n {vdd} 581n 0 640n 0
+ 641n {vdd} 680n {vdd} 681n 0 1240n 0 1241n {vdd} 1280n {vdd}
+ 1281n 0 1340n 0 1341n {vdd} 1380n {vdd} 1381n 0 1440n 0
+ 1441n {vdd} 1480n {vdd} 1481n 0 1540n 0 1541n {vdd} 1580n {vdd}
+ 1581n 0 1640n 0 1641n {vdd} 1680n {vdd} 1681n 0 2240n 0
+ 2241n {vdd} 2280n {vdd} 2281n 0 2340n 0 2341n {vdd} 2380n {vdd}
+ 2381n 0 2440n 0 2441n {vdd} 2480n {vdd} 2481n 0 2540n 0
+ 2541n {vdd} 2580n {vdd} 2581n 0 2640n 0 2641n {vdd} 2680n {vdd}
+ 2681n 0 3240n 0 3241n {vdd} 3280n {vdd} 3281n 0 3340n 0
+ 3341n {vdd} 3380n {vdd} 3381n 0 3440n 0 3441n {vdd} 3480n {vdd}
+ 3481n 0 3540n 0 3541n {vdd} 3580n {vdd} 3581n 0 3640n 0
+ 3641n {vdd} 3680n {vdd} 3681n 0 4240n 0 4241n {vdd} 4280n {vdd}
+ 4281n 0 4340n 0 4341n {vdd} 4380n {vdd} 4381n 0 4440n 0
+ 4441n {vdd} 4480n {vdd} 4481n 0 4540n 0 4541n {vdd} 4580n {vdd}
+ 4581n 0 4640n 0 4641n {vdd} 4680n {vdd} 4681n 0
Rsck sck_source sck 50

Vsdi sdi_source 0 PWL
+ 0n 0 500n 0 501n {vdd} 600n {vdd} 601n 0 1300n 0
+ 1301n {vdd} 1500n {vdd} 1501n 0 2400n 0 2401n {vdd} 2500n {vdd}
+ 2501n 0 3200n 0 3201n {vdd} 3300n {vdd} 3301n 0 3400n 0
+ 3401n {vdd} 3500n {vdd} 3501n 0 4200n 0 4201n {vdd} 4300n {vdd}
+ 4301n 0 4400n 0 4401n {vdd} 4600n {vdd} 4601n 0
Rsdi sdi_source sdi 50

Vsle sle_source 0 PWL
+ 0n 0 600n 0 601n {vdd} 700n {vdd} 701n 0 1600n 0
+ 1601n {vdd} 1700n {vdd} 1701n 0 2600n 0 2601n {vdd} 2700n {vdd}
+ 2701n 0 3600n 0 3601n {vdd} 3700n {vdd} 3701n 0 4600n 0
+ 4601n {vdd} 4700n {vdd} 4701n 0
Rsle sle_source sle 50

* RSTN pulses low from 10 ns to 100 ns, and again from 5000 ns to 5100 ns in power-down mode
Vrstn rstn_source 0 PWL 0n {vdd} 10n {vdd} 11n 0 100n 0 101n {vdd}
+ 5000n {vdd} 5001n 0 5100n 0 5101n {vdd}
Rrstn rstn_source rstn 50

* Controller
Xctl sck sdi sle rstn pd det_en sel3 sel2 sel1 sel0 vdd 0 ctl_cosim

* Mode line loads
Xinv_pd pd 0 0 vdd vdd pd_b sky130_fd_sc_hd__inv_1
Xinv_det_en det_en 0 0 vdd vdd det_en_b sky130_fd_sc_hd__inv_1
Xinv_sel3 sel3 0 0 vdd vdd sel3_b sky130_fd_sc_hd__inv_1
Xinv_sel2 sel2 0 0 vdd vdd sel2_b sky130_fd_sc_hd__inv_1
Xinv_sel1 sel1 0 0 vdd vdd sel1_b sky130_fd_sc_hd__inv_1
Xinv_sel0 sel0 0 0 vdd vdd sel0_b sky130_fd_sc_hd__inv_1

.save v(vdd) v(pd_b) v(det_en_b) v(sel3_b) v(sel2_b) v(sel1_b) v(sel0_b)
.tran 0.1n 5.4u 0 0.5n

.control
set num_threads=1
run

meas tran supply find v(vdd) at=150n
let high = 0.9 * supply
let low = 0.1 * supply

* Normal mode before the first latch edge
* d_cosim passes on output changes alone, so the mode lines start at 0 whether or not
* the reset reached the RTL. The reset itself is checked by the last group.
meas tran normal_pd find v(pd_b) at=150n
meas tran normal_det_en find v(det_en_b) at=150n
meas tran normal_sel3 find v(sel3_b) at=150n
meas tran normal_sel2 find v(sel2_b) at=150n
meas tran normal_sel1 find v(sel1_b) at=150n
meas tran normal_sel0 find v(sel0_b) at=150n
let normal_errors = (normal_pd lt high) + (normal_det_en lt high) + (normal_sel3 lt high) + (normal_sel2 lt high) + (normal_sel1 lt high) + (normal_sel0 lt high)

* Detector, 300 ns after its latch edge
meas tran detector_pd find v(pd_b) at=940n
meas tran detector_det_en find v(det_en_b) at=940n
meas tran detector_sel3 find v(sel3_b) at=940n
meas tran detector_sel2 find v(sel2_b) at=940n
meas tran detector_sel1 find v(sel1_b) at=940n
meas tran detector_sel0 find v(sel0_b) at=940n
let detector_errors = (detector_pd lt high) + (detector_det_en gt low) + (detector_sel3 gt low) + (detector_sel2 lt high) + (detector_sel1 lt high) + (detector_sel0 lt high)

* Bias monitor VB2
meas tran vb2_pd find v(pd_b) at=1940n
meas tran vb2_det_en find v(det_en_b) at=1940n
meas tran vb2_sel3 find v(sel3_b) at=1940n
meas tran vb2_sel2 find v(sel2_b) at=1940n
meas tran vb2_sel1 find v(sel1_b) at=1940n
meas tran vb2_sel0 find v(sel0_b) at=1940n
let vb2_errors = (vb2_pd lt high) + (vb2_det_en lt high) + (vb2_sel3 lt high) + (vb2_sel2 lt high) + (vb2_sel1 gt low) + (vb2_sel0 lt high)

* Bias monitor VB1
meas tran vb1_pd find v(pd_b) at=2940n
meas tran vb1_det_en find v(det_en_b) at=2940n
meas tran vb1_sel3 find v(sel3_b) at=2940n
meas tran vb1_sel2 find v(sel2_b) at=2940n
meas tran vb1_sel1 find v(sel1_b) at=2940n
meas tran vb1_sel0 find v(sel0_b) at=2940n
let vb1_errors = (vb1_pd lt high) + (vb1_det_en lt high) + (vb1_sel3 lt high) + (vb1_sel2 gt low) + (vb1_sel1 lt high) + (vb1_sel0 lt high)

* Bias monitor VBD
meas tran vbd_pd find v(pd_b) at=3940n
meas tran vbd_det_en find v(det_en_b) at=3940n
meas tran vbd_sel3 find v(sel3_b) at=3940n
meas tran vbd_sel2 find v(sel2_b) at=3940n
meas tran vbd_sel1 find v(sel1_b) at=3940n
meas tran vbd_sel0 find v(sel0_b) at=3940n
let vbd_errors = (vbd_pd lt high) + (vbd_det_en gt low) + (vbd_sel3 lt high) + (vbd_sel2 lt high) + (vbd_sel1 lt high) + (vbd_sel0 gt low)

* Power-down
meas tran power_down_pd find v(pd_b) at=4940n
meas tran power_down_det_en find v(det_en_b) at=4940n
meas tran power_down_sel3 find v(sel3_b) at=4940n
meas tran power_down_sel2 find v(sel2_b) at=4940n
meas tran power_down_sel1 find v(sel1_b) at=4940n
meas tran power_down_sel0 find v(sel0_b) at=4940n
let power_down_errors = (power_down_pd gt low) + (power_down_det_en lt high) + (power_down_sel3 lt high) + (power_down_sel2 lt high) + (power_down_sel1 lt high) + (power_down_sel0 lt high)

* Reset in power-down mode, SCK stopped
meas tran reset_pd find v(pd_b) at=5300n
meas tran reset_det_en find v(det_en_b) at=5300n
meas tran reset_sel3 find v(sel3_b) at=5300n
meas tran reset_sel2 find v(sel2_b) at=5300n
meas tran reset_sel1 find v(sel1_b) at=5300n
meas tran reset_sel0 find v(sel0_b) at=5300n
let reset_errors = (reset_pd lt high) + (reset_det_en lt high) + (reset_sel3 lt high) + (reset_sel2 lt high) + (reset_sel1 lt high) + (reset_sel0 lt high)

* A failed measure leaves its state's count undefined, so this line fails and no figure is printed.
let mode_errors = normal_errors + detector_errors + vb2_errors + vb1_errors + vbd_errors + power_down_errors + reset_errors
echo "mode_errors = $&mode_errors"
quit
.endc

.end
