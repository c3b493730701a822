Saturation margins of level-1 MOSFETs at known voltages, for rf.op_figures
* Level 1 with no body effect or channel-length modulation: Vdsat is
* exactly Vgs - Vto
.model nlevel1 nmos level=1 vto=0.5 kp=100u
.model plevel1 pmos level=1 vto=-0.45 kp=40u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=10 l=1
msky130_fd_pr__nfet_01v8 d g s b nlevel1 w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=10 l=1
msky130_fd_pr__pfet_01v8 d g s b plevel1 w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=10 l=1
msky130_fd_pr__pfet_01v8_lvt d g s b plevel1 w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=10 l=1
msky130_fd_pr__pfet_01v8_hvt d g s b plevel1 w={w*1u} l={l*1u}
.ends
.include cells.spice

* Outside the core: a device in triode that the rule must not see
.subckt top vdd pd
Vg1 g1 0 pwl(0 0 1u 0.9)
Vs1 s1 0 0
Vd1 d1 0 pwl(0 0 1u 1.6)
Vd2 d2 0 pwl(0 0 1u 1.7)
XCORE g1 s1 d1 d2 pd vdd 0 nahla_core
XM9 g1 vdd s1 0 sky130_fd_pr__nfet_01v8
.ends
.param d0=0.6 vc2_ramp=1u
Vdd vdd 0 pwl(0 0 1u 1.8)
Vpd pd 0 pwl(0 0 1u 1.8)
XDUT vdd pd top

.control
set num_threads=1
save v(vdd) v(xdut.s1) v(xdut.d1) v(xdut.d2) v(xdut.xcore.d0)
+ v(xdut.xcore.d3) v(xdut.xcore.s3) v(xdut.xcore.vc2) v(xdut.xcore.vc) v(xdut.xcore.vb1) v(xdut.xcore.vb2)
tran 10n 12u 0 50n uic
write op.raw
set altshow
show m : vds vdsat id > op_devices.txt
.endc
.end
