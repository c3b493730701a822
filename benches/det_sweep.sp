NAHLA detector mode: ATEST at one RF input power at 2.44 GHz
.include ../spice/nahla_top.spice
.include ../spice/package.spice
.include ctl_cosim.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* One level a run: make det-sweep sets pin_dbm with --at. The tone is on from
* the start, and ATEST is averaged over 1.2 to 1.35 us as det.sp takes its
* -30 dBm level, so this deck at -30 dBm is the first half of det.sp.
* Available power from 50 ohm is emf^2 / 400 ohm.
.param freq=2.44e9 pin_dbm=-30
.param level_dbm={pin_dbm}
.param emf={sqrt(400 * pwr(10, (level_dbm - 30) / 10))}

Vdd vdd_board 0 {vdd}
Iref 0 iref 10u
Riref iref 0 10meg

* Serial port as in det.sp: reset, the word 0001 (detector) shifted MSB
* first on the rising SCK edges at 60, 100, 140 and 180 ns, and one latch
* edge at 220 ns with SLE high
Vrstn rstn_source 0 PWL 0 0 20n 0 21n {vdd}
Rrstn rstn_source rstn 50
Vsck sck_source 0 PWL 0 0 60n 0 61n {vdd} 80n {vdd} 81n 0 100n 0 101n {vdd} 120n {vdd} 121n 0
+ 140n 0 141n {vdd} 160n {vdd} 161n 0 180n 0 181n {vdd} 200n {vdd} 201n 0 220n 0 221n {vdd} 240n {vdd} 241n 0
Rsck sck_source sck 50
Vsdi sdi_source 0 PWL 0 0 160n 0 161n {vdd} 200n {vdd} 201n 0
Rsdi sdi_source sdi 50
Vsle sle_source 0 PWL 0 0 200n 0 201n {vdd} 240n {vdd} 241n 0
Rsle sle_source sle 50
Xctl sck sdi sle rstn pd det_en sel3 sel2 sel1 sel0 vdd 0 ctl_cosim

Vrf source 0 dc 0 sin(0 {emf} {freq})
Rsource source rfin 50
* Package: bonds on VDD, VSS and VSS_IN, the coupled down-bonds on the
* paddle, source and load on board ground
.param lvdd=1n lvss=0.3n lvssin=0.5n kbond=0.3 lpaddle=0.05n
XPKG vdd_board vdd vss vss_in 0 package lvdd={lvdd} lvss={lvss} lvssin={lvssin}
+ kbond={kbond} lpaddle={lpaddle}
XDUT rfin rfout iref atest pd det_en sel3 sel2 sel1 sel0 vdd vss vss_in nahla_top

* RFOUT terminated as by a receiver or tester; ATEST into the tester load
Rload rfout 0 50
Ratest atest 0 1meg
Catest atest 0 10p

.control
set num_threads=1
save v(atest) v(rfout) v(vdd) v(xdut.xcore.pd_b) v(xdut.xcore.det_b) v(xdut.xcore.en_b) v(xdut.xcore.sel3_b) v(xdut.xcore.sel2_b) v(xdut.xcore.sel1_b) v(xdut.xcore.sel0_b)
tran 10p 1.35u 0 20p
meas tran atest_level avg v(atest) from=1.2u to=1.35u
meas tran atest_early avg v(atest) from=1.05u to=1.2u
meas tran rfout_pp pp v(rfout) from=1.25u to=1.35u
let atest_mv = 1000 * atest_level
let settle_mv = 1000 * (atest_level - atest_early)
let rfout_dbm = 10 * log10(rfout_pp * rfout_pp / 400 / 1e-3)
print atest_mv settle_mv rfout_dbm

* Detector mode at the inverters inside the blocks, 80 ns after the latch
* edge. Each inverter output is low when its line is high.
meas tran detector_supply find v(vdd) at=300n
meas tran detector_pd find v(xdut.xcore.pd_b) at=300n
meas tran detector_det_en_bias find v(xdut.xcore.det_b) at=300n
meas tran detector_det_en_det find v(xdut.xcore.en_b) at=300n
meas tran detector_sel3 find v(xdut.xcore.sel3_b) at=300n
meas tran detector_sel2 find v(xdut.xcore.sel2_b) at=300n
meas tran detector_sel1 find v(xdut.xcore.sel1_b) at=300n
meas tran detector_sel0 find v(xdut.xcore.sel0_b) at=300n
let mode_errors = (detector_pd lt 0.9 * detector_supply)
+ + (detector_det_en_bias gt 0.1 * detector_supply)
+ + (detector_det_en_det gt 0.1 * detector_supply)
+ + (detector_sel3 gt 0.1 * detector_supply)
+ + (detector_sel2 lt 0.9 * detector_supply)
+ + (detector_sel1 lt 0.9 * detector_supply)
+ + (detector_sel0 lt 0.9 * detector_supply)
print mode_errors

rusage time
.endc
.end
