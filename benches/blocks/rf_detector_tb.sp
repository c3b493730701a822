* NAHLA rf_detector block bench, loaded by atest_mux and the tester
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/rf_detector.spice
.include build/xschem/atest_mux.spice

.param vdd=1.8
.param f_rf=2.44g
.param p_low_dbm=-15 p_high_dbm=-5
.param emf_low={sqrt(8*50*1e-3*pwr(10, p_low_dbm/10))}
.param emf_high={sqrt(8*50*1e-3*pwr(10, p_high_dbm/10))}

* The power step falls on a whole number of RF periods (2440), so the two
* tone sources stay in phase.
.param t_step=1u t_off=2u

* Supplies
vdd_det vdd_det 0 {vdd}
vdd_mux vdd_mux 0 {vdd}

* VBD from the lna_bias diode and its 10 uA
ibias 0 vbd 10u
xdiode vbd vbd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tone at RFOUT, 50 ohm source and 50 ohm receiver
vtone_low tone_low 0 sin(0 {emf_low} {f_rf}) ac 1
vtone_step tone tone_low sin(0 {emf_high-emf_low} {f_rf} {t_step})
rsource tone rfout 50
rreceiver rfout 0 50
vprobe rfout rfout_det 0

* Mode lines
vdet_en det_en_drv 0 pwl(0 {vdd} {t_off} {vdd} {t_off+1n} 0)
rdet_en det_en_drv det_en 50
vsel3 sel3_drv 0 pwl(0 {vdd})
rsel3 sel3_drv sel3 50
vsel_low sel_low_drv 0 pwl(0 0)
rsel2 sel_low_drv sel2 50
rsel1 sel_low_drv sel1 50
rsel0 sel_low_drv sel0 50

* Bias nodes on the other mux inputs
vbias bias_drv 0 0.5
rvb1 bias_drv vb1 1k
rvb2 bias_drv vb2 1k

xdet rfout_det det vbd det_en vdd_det 0 rf_detector
xmux det vb1 vb2 vbd atest sel3 sel2 sel1 sel0 vdd_mux 0 atest_mux

* Tester
rtester atest 0 1meg
ctester atest 0 10p

.option klu

.control
set num_threads=1
save v(rfout) i(vprobe) v(atest) v(det) i(vdd_det)

tran 10p 2.2u 0 10p
meas tran atest_low avg v(atest) from=0.9u to=1u
meas tran atest_high avg v(atest) from=1.9u to=2u
meas tran idet avg i(vdd_det) from=1.9u to=2u
meas tran idet_off avg i(vdd_det) from=2.15u to=2.2u
meas tran det_off avg v(det) from=2.15u to=2.2u

* Settling: last time after the step at which ATEST is more than 1 mV from
* its final level
let window = (time ge 1u) * (time lt 2u)
let outside = abs(v(atest) - atest_high) gt 1m
let settle_ns = (vecmax(time * window * outside) - 1u) * 1e9

let det_rise_mv = (atest_high - atest_low) * 1e3
let atest_low_mv = atest_low * 1e3
let atest_high_mv = atest_high * 1e3
let idet_ua = -idet * 1e6
let idet_off_na = -idet_off * 1e9
let det_off_mv = det_off * 1e3
print det_rise_mv atest_low_mv atest_high_mv idet_ua settle_ns
print idet_off_na det_off_mv

* RFOUT load from the small-signal admittance at the enabled operating point
ac lin 1 2.44g 2.44g
let rfout_load_ff = imag(i(vprobe) / v(rfout)) / (2 * pi * 2.44g) * 1e15

print rfout_load_ff
.endc

.end
