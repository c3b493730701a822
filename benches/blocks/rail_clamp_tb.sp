* NAHLA rail_clamp block bench, loaded by a stand-in for the core supply
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/rail_clamp.spice

.param vdd=1.8
.param t_ramp=10u t_step_on=15.5u t_step_off=16.5u

* HBM zap into an unpowered VDD: 100 pF at 2 kV through 7.5 uH and 1.5 kohm
chbm hbm_cap 0 100p ic=2000
lhbm hbm_cap hbm_l 7.5u
rhbm hbm_l vdd_hbm 1.5k
xcore_cap_hbm vdd_hbm 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
xcore_res_hbm vdd_hbm 0 0 sky130_fd_pr__res_high_po W=5 L=2.3 mult=1 m=1
xclamp_hbm vdd_hbm 0 rail_clamp

* Power-up ramp through 1 ohm and 1 nH of bond wire
vsupply supply 0 pwl(0 0 {t_ramp} {vdd})
rsupply supply supply_r 1
lsupply supply_r vdd_core 1n

* Core stand-in: 10 pF of decoupling and 8 mA at 1.8 V
xcore_cap vdd_core 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
xcore_res vdd_core 0 0 sky130_fd_pr__res_high_po W=5 L=2.3 mult=1 m=1

* Core current step: another 8 mA switched on and off with 1 ns edges
vstep step_drv 0 pwl(0 0 {t_step_on} 0 {t_step_on+1n} {vdd} {t_step_off} {vdd} {t_step_off+1n} 0)
rstep step_drv step 50
xstep_res vdd_core step_d 0 sky130_fd_pr__res_high_po W=5 L=2.3 mult=1 m=1
xstep_sw step_d step 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

vclamp vdd_core vdd_clamp 0
xclamp vdd_clamp 0 rail_clamp

.option klu

.control
set num_threads=1
save v(vdd_hbm) i(lhbm) i(vclamp) v(xclamp.gate)

* uic starts every node at 0 V, which is the unpowered state, and keeps the
* 2 kV on chbm
tran 1n 17u 0 5n uic

meas tran vdd_peak_hbm max v(vdd_hbm) from=0 to=3u
meas tran hbm_peak max i(lhbm) from=0 to=3u
meas tran clamp_peak_ramp max i(vclamp) from=0 to=12u
meas tran clamp_leak avg i(vclamp) from=14u to=15u
meas tran gate_peak_ramp max v(xclamp.gate) from=0 to=12u
meas tran gate_peak_step max v(xclamp.gate) from=15u to=17u

let vdd_peak_hbm_v = vdd_peak_hbm
let hbm_peak_a = hbm_peak
let clamp_peak_ramp_ma = clamp_peak_ramp * 1e3
let clamp_leak_ua = clamp_leak * 1e6
let gate_peak_ramp_mv = gate_peak_ramp * 1e3
let gate_peak_step_mv = gate_peak_step * 1e3
print vdd_peak_hbm_v hbm_peak_a clamp_peak_ramp_ma clamp_leak_ua
print gate_peak_ramp_mv gate_peak_step_mv
.endc

.end
