* NAHLA atest_mux block bench, loaded by the tester
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/atest_mux.spice

.param vdd=1.8

* One select at a time for 0.95 us, with 50 ns of all-off between them
.param t3=0.1u t2=1.1u t1=2.1u t0=3.1u t_on=0.95u

vdd_mux vdd_mux 0 {vdd}

* Source nodes at their levels in the macro at tt (VB2 carries the drop of
* R_S3 and reaches 1.13 V at ss_cold)
vdet_src det_src 0 0.30
rdet det_src det 5k
vvb1_src vb1_src 0 0.74
rvb1 vb1_src vb1 1k
vvb2_src vb2_src 0 1.06
rvb2 vb2_src vb2 1k
vvbd_src vbd_src 0 0.78
rvbd vbd_src vbd 1k

* Select lines
vsel3 sel3_drv 0 pwl(0 0 {t3} 0 {t3+1n} {vdd} {t3+t_on} {vdd} {t3+t_on+1n} 0)
rsel3 sel3_drv sel3 50
vsel2 sel2_drv 0 pwl(0 0 {t2} 0 {t2+1n} {vdd} {t2+t_on} {vdd} {t2+t_on+1n} 0)
rsel2 sel2_drv sel2 50
vsel1 sel1_drv 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t1+t_on} {vdd} {t1+t_on+1n} 0)
rsel1 sel1_drv sel1 50
vsel0 sel0_drv 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+t_on} {vdd} {t0+t_on+1n} 0)
rsel0 sel0_drv sel0 50

xmux det vb1 vb2 vbd atest sel3 sel2 sel1 sel0 vdd_mux 0 atest_mux

* Tester
rtester atest 0 1meg
ctester atest 0 10p

* Leakage copies, every select low. The tester's 1 Mohm holds an unselected
* ATEST near VSS, so one copy holds ATEST at VSS and reads the current that
* the mux pushes into it. The other holds ATEST at VDD for the opposite case.
vsel_off sel_off_drv 0 pwl(0 0)
rsel_off sel_off_drv sel_off 50
rdet_low det_src det_low 5k
rvb1_low vb1_src vb1_low 1k
rvb2_low vb2_src vb2_low 1k
rvbd_low vbd_src vbd_low 1k
vhold_low atest_low 0 0
xleak_low det_low vb1_low vb2_low vbd_low atest_low sel_off sel_off sel_off sel_off vdd_mux 0 atest_mux
rdet_high det_src det_high 5k
rvb1_high vb1_src vb1_high 1k
rvb2_high vb2_src vb2_high 1k
rvbd_high vbd_src vbd_high 1k
vhold_high atest_high 0 {vdd}
xleak_high det_high vb1_high vb2_high vbd_high atest_high sel_off sel_off sel_off sel_off vdd_mux 0 atest_mux

.option klu

.control
set num_threads=1
save v(atest) v(det) v(vb1) v(vb2) v(vbd) i(vhold_low) i(vhold_high)
tran 0.1n 4.3u 0 1n

* Settled levels over the last 50 ns of each select
meas tran atest_det avg v(atest) from=1.0u to=1.05u
meas tran node_det avg v(det) from=1.0u to=1.05u
meas tran atest_vb1 avg v(atest) from=2.0u to=2.05u
meas tran node_vb1 avg v(vb1) from=2.0u to=2.05u
meas tran atest_vb2 avg v(atest) from=3.0u to=3.05u
meas tran node_vb2 avg v(vb2) from=3.0u to=3.05u
meas tran atest_vbd avg v(atest) from=4.0u to=4.05u
meas tran node_vbd avg v(vbd) from=4.0u to=4.05u
meas tran leak_low avg i(vhold_low) from=4.2u to=4.3u
meas tran leak_high avg i(vhold_high) from=4.2u to=4.3u

* Error of ATEST against the node at the mux input
let err_det_mv = (atest_det - node_det) * 1e3
let err_vb1_mv = (atest_vb1 - node_vb1) * 1e3
let err_vb2_mv = (atest_vb2 - node_vb2) * 1e3
let err_vbd_mv = (atest_vbd - node_vbd) * 1e3
print err_det_mv err_vb1_mv err_vb2_mv err_vbd_mv
let errors = vector(4)
let errors[0] = abs(err_det_mv)
let errors[1] = abs(err_vb1_mv)
let errors[2] = abs(err_vb2_mv)
let errors[3] = abs(err_vbd_mv)
let err_max_mv = vecmax(errors)
print err_max_mv

* Settling: last time after a select edge at which ATEST is more than 1 mV
* from the level it settles to
let away = abs(v(atest) - atest_det) gt 1m
let settle_det_ns = (vecmax(time * away * (time ge 0.1u) * (time lt 1.05u)) - 0.1u) * 1e9
let away = abs(v(atest) - atest_vb1) gt 1m
let settle_vb1_ns = (vecmax(time * away * (time ge 1.1u) * (time lt 2.05u)) - 1.1u) * 1e9
let away = abs(v(atest) - atest_vb2) gt 1m
let settle_vb2_ns = (vecmax(time * away * (time ge 2.1u) * (time lt 3.05u)) - 2.1u) * 1e9
let away = abs(v(atest) - atest_vbd) gt 1m
let settle_vbd_ns = (vecmax(time * away * (time ge 3.1u) * (time lt 4.05u)) - 3.1u) * 1e9
compose settle_all values $&settle_det_ns $&settle_vb1_ns $&settle_vb2_ns $&settle_vbd_ns
let settle_ns = vecmax(settle_all)
print settle_det_ns settle_vb1_ns settle_vb2_ns settle_vbd_ns settle_ns

* Current out of the mux into the held ATEST
let atest_off_na = leak_low * 1e9
let atest_off_vdd_na = leak_high * 1e9
print atest_off_na atest_off_vdd_na
.endc

.end
