v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -670 0 0 {name=p2 lab=VSS}
T {rail_clamp} -500 -820 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} -200 -450 0 0 {name=R1
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 -480 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 -420 0 1 {name=l2 sig_type=std_logic lab=trig}
C {lab_pin.sym} -220 -450 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {200 kohm, with C1 about 0.6 us, well past the 150 ns HBM decay} -240 -400 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -150 0 0 {name=C1 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -180 0 1 {name=l4 sig_type=std_logic lab=trig}
C {lab_pin.sym} -200 -120 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {3 pF, the other half of the 0.6 us} -240 -100 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 400 -450 0 0 {name=M1
L=0.35
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -420 0 1 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 -480 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -450 0 0 {name=l8 sig_type=std_logic lab=trig}
C {lab_pin.sym} 420 -450 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {charges the clamp gate in about 1 ns. L = 0.35 for low leakage} 360 -400 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -180 0 1 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 -120 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -150 0 0 {name=l12 sig_type=std_logic lab=trig}
C {lab_pin.sym} 420 -150 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {weak, so the clamp stays on until trig is near VDD} 360 -100 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M3
L=0.15
W=100
nf=2
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -330 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -270 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -300 0 0 {name=l16 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 -300 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {1600 um sinks the 1.3 A HBM peak at about 2.5 V and leaks 5 nA at ff_hot} 960 -250 0 0 0.2 0.2 {layer=4}
T {Estimated wire loads, dropped once the layout is extracted} -500 100 0 0 0.4 0.4 {}
C {capa.sym} -400 240 0 0 {name=Cw1
m=1
value=50f
lvs_ignore=open}
C {lab_pin.sym} -400 210 0 1 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} -400 270 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {capa.sym} -200 240 0 0 {name=Cw2
m=1
value=5f
lvs_ignore=open}
C {lab_pin.sym} -200 210 0 1 {name=l20 sig_type=std_logic lab=trig}
C {lab_pin.sym} -200 270 0 1 {name=l21 sig_type=std_logic lab=VSS}
