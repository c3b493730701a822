Common-source nfet_01v8 at 2.44 GHz, noise vector names
* The rf tests read its stored output, kit_noise_names.raw, and need no PDK.
* To write it again, run ngspice -b kit_noise_names.sp in this folder.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.subckt core in out vdd bias
XM1 out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4 ad=1.45 as=1.45 pd=11.16 ps=11.16 m=1
XR1 vdd out 0 sky130_fd_pr__res_high_po_0p35 L=3
XR2 bias in 0 sky130_fd_pr__res_high_po_0p35 L=20
.ends

* Bench parts
Vdd vdd 0 1.8
Vb bias 0 0.7
Vs src 0 dc 0 ac 1
Rs src g 50 noisy=0
XC1 g in sky130_fd_pr__cap_mim_m3_1 W=20 L=20
Xdut in rfout vdd bias core
Rl rfout 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii
noise v(rfout) Vs lin 1 2.44G 2.44G 1
setplot noise1
write kit_noise_names.raw
.endc
.end
