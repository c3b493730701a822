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
xdiode vbd vbd 0 0 sky130_fd_pr__nfet_01v8 L=0.18 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* fT fixtures: copies of the square-law device (drain at mir) and of its
* diode twin (drain at VBD), gate fed from VBD through 1 Gohm. The drain
* sources are set to the operating point before the AC run. xdiode, xft and
* xtwin must keep the size of M1 in rf_detector and MN_BD in lna_bias.
rft_bias vbd gft_bias 1g
ift 0 gft_bias dc 0 ac 0
vft_gate gft_bias gft 0
vft_drain dft 0 1
xft dft gft 0 0 sky130_fd_pr__nfet_01v8 L=0.18 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
rtwin_bias vbd gtwin_bias 1g
itwin 0 gtwin_bias dc 0 ac 0
vtwin_gate gtwin_bias gtwin 0
vtwin_drain dtwin 0 1
xtwin dtwin gtwin 0 0 sky130_fd_pr__nfet_01v8 L=0.18 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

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

* Tester, and a probe current for the output resistance
rtester atest 0 1meg
ctester atest 0 10p
iout 0 atest dc 0 ac 0

.option klu

.control
set num_threads=1
save v(rfout) i(vprobe) v(atest) v(det) i(vdd_det) v(vbd) v(xdet.mir)
save i(vft_gate) i(vft_drain) i(vtwin_gate) i(vtwin_drain)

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

* fT from the short-circuit current gain, fT = f |id/ig| well below fT
op
let vmir_op = v(xdet.mir)
let vbd_op = v(vbd)
print vmir_op vbd_op
alter vft_drain dc = vmir_op
alter vtwin_drain dc = vbd_op
alter vtone_low acmag = 0
alter ift acmag = 1
alter itwin acmag = 1
ac lin 1 100meg 100meg
let ft_ghz = 0.1 * abs(i(vft_drain) / i(vft_gate))
let ft_twin_ghz = 0.1 * abs(i(vtwin_drain) / i(vtwin_gate))
print ft_ghz ft_twin_ghz

* Output resistance into ATEST, the tester load taken off
alter ift acmag = 0
alter itwin acmag = 0
alter iout acmag = 1
ac lin 1 1k 1k
let yout = 1 / v(atest) - 1 / 1meg - j(2 * pi * 1k * 10p)
let rout_kohm = real(1 / yout) / 1k
print rout_kohm
.endc

.end
