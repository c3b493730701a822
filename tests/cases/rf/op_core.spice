* Core of the op bench's tests: the devices that the margin rule must pick
* and leave out, each held at known voltages by ideal sources
.subckt nahla_core G1 S1 D1 D2 PD VDD VSS
* Stage 1 and stage 2, M3 with its drain and source listed the other way
X2 d0 G1 S1 S1 sky130_fd_pr__nfet_01v8
X0 D1 VC d0 VSS sky130_fd_pr__nfet_01v8
X3 s3 g3 d3 VSS sky130_fd_pr__nfet_01v8
X24 D2 VC2 d3 VSS sky130_fd_pr__nfet_01v8
* Bias sources of VC2 and VC
X66 VC2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt
X91 VC pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt
* Switch on a mode line, an inverter, a switch on its output, a device
* that carries almost nothing, and a dummy
X72 VB1 PD VSS VSS sky130_fd_pr__nfet_01v8
X76 pd_b PD VSS VSS sky130_fd_pr__nfet_01v8
X23 pd_b PD VDD VDD sky130_fd_pr__pfet_01v8_hvt
X94 pbias pd_b VDD VDD sky130_fd_pr__pfet_01v8
X36 nd pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.01 l=100
X19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8
R1 VB2 VSS 1k

Vd0 d0 0 pwl(0 0 1u {d0})
Vs3 s3 0 pwl(0 0 1u 0.2)
Vg3 g3 0 pwl(0 0 1u 1.05)
Vd3 d3 0 pwl(0 0 1u 0.7)
Vvc2 VC2 0 pwl(0 0 {vc2_ramp} 1.55)
Vvc VC 0 pwl(0 0 1u 1.2)
Vpbias pbias 0 pwl(0 0 1u 1.05)
Vvb1 VB1 0 pwl(0 0 1u 0.05)
Vpdb pd_b 0 pwl(0 0 1u 0.1)
Vnd nd 0 pwl(0 0 1u 1.75)
.ends
