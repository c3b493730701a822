NAHLA detector mode: ATEST rise as RFIN goes from -30 to -20 dBm at 2.44 GHz
.include ../spice/nahla_top.spice
.include ../spice/package.spice
.include ctl_cosim.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* Available power from 50 ohm: -30 dBm is 20 mV of EMF, -20 dBm 63.2 mV.
* The level steps at step_time with a 20 ns ramp. ATEST settles through
* about 17 kohm into the 10 pF tester load, so each level is averaged over
* the last 150 ns of a 1.1 us stretch, more than six time constants.
.param freq=2.44e9 emf_low=0.02 emf_high=0.0632456 step_time=1.35u

Vdd vdd_board 0 {vdd}
Iref 0 iref 10u
Riref iref 0 10meg

* Serial port through 50 ohm with 1 ns edges: reset, then the word 0001
* (detector) shifted MSB first on the rising SCK edges at 60, 100, 140 and
* 180 ns, and one latch edge at 220 ns with SLE high. SCK then stops.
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

Brf source 0 V = (emf_low + (emf_high - emf_low) * (uramp(time - step_time) - uramp(time - step_time - 20n)) / 20n)
+ * sin(2 * pi * freq * time)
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
tran 10p 2.7u 0 20p
meas tran atest_low avg v(atest) from=1.2u to=1.35u
meas tran atest_high avg v(atest) from=2.55u to=2.7u
meas tran rfout_high pp v(rfout) from=2.6u to=2.7u
let delta_mv = 1000 * (atest_high - atest_low)
let atest_low_mv = 1000 * atest_low
let atest_high_mv = 1000 * atest_high
print delta_mv atest_low_mv atest_high_mv

* Mode lines at the inverters inside the blocks, DET_EN at both of its
* blocks. Each inverter output is low when its line is high.
* Detector mode, 80 ns after the latch edge
meas tran detector_supply find v(vdd) at=300n
meas tran detector_pd find v(xdut.xcore.pd_b) at=300n
meas tran detector_det_en_bias find v(xdut.xcore.det_b) at=300n
meas tran detector_det_en_det find v(xdut.xcore.en_b) at=300n
meas tran detector_sel3 find v(xdut.xcore.sel3_b) at=300n
meas tran detector_sel2 find v(xdut.xcore.sel2_b) at=300n
meas tran detector_sel1 find v(xdut.xcore.sel1_b) at=300n
meas tran detector_sel0 find v(xdut.xcore.sel0_b) at=300n
let detector_errors = (detector_pd lt 0.9 * detector_supply)
+ + (detector_det_en_bias gt 0.1 * detector_supply)
+ + (detector_det_en_det gt 0.1 * detector_supply)
+ + (detector_sel3 gt 0.1 * detector_supply)
+ + (detector_sel2 lt 0.9 * detector_supply)
+ + (detector_sel1 lt 0.9 * detector_supply)
+ + (detector_sel0 lt 0.9 * detector_supply)

let mode_errors = detector_errors
print mode_errors

* CPU time of the run, which CI prints from this log
rusage time
.endc
.end
