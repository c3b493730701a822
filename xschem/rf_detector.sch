v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -700 0 0 {name=p1 lab=RFOUT}
C {opin.sym} -500 -670 0 0 {name=p2 lab=DET}
C {ipin.sym} -500 -640 0 0 {name=p3 lab=VBD}
C {ipin.sym} -500 -610 0 0 {name=p4 lab=DET_EN}
C {iopin.sym} -500 -580 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -550 0 0 {name=p6 lab=VSS}
T {rf_detector} -500 -820 0 0 0.5 0.5 {}
C {sky130_stdcells/inv_1.sym} -100 -700 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 -700 0 0 {name=l1 sig_type=std_logic lab=DET_EN}
C {lab_pin.sym} -60 -700 0 1 {name=l2 sig_type=std_logic lab=en_b}
T {DET_EN drives this one kit inverter} -140 -670 0 0 0.2 0.2 {layer=4}
C {sky130_stdcells/inv_1.sym} 400 -700 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 -700 0 0 {name=l3 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 440 -700 0 1 {name=l4 sig_type=std_logic lab=en_buf}
T {drives the pull-up M6} 360 -670 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -400 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -430 0 1 {name=l5 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} -400 -370 0 1 {name=l6 sig_type=std_logic lab=rfg}
T {100 fF, top plate on RFOUT. In series with about 7 fF at rfg it loads RFOUT with about 8 fF, wire included (30 fF allowed)} -440 -350 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} -400 -100 0 0 {name=R1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -400 -130 0 1 {name=l7 sig_type=std_logic lab=VBD}
C {lab_pin.sym} -400 -70 0 1 {name=l8 sig_type=std_logic lab=rfg}
C {lab_pin.sym} -420 -100 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {100 kohm bias feed, far above the 0.9 kohm that rfg shows at 2.44 GHz} -440 -50 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M1
L=0.18
W=1.68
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
C {lab_pin.sym} 220 -230 0 1 {name=l10 sig_type=std_logic lab=mir}
C {lab_pin.sym} 220 -170 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -200 0 0 {name=l12 sig_type=std_logic lab=rfg}
C {lab_pin.sym} 220 -200 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {square-law device, a twin of MN_BD in lna_bias, so it carries about 10 uA. L 0.18 gives fT near 10 GHz at ss_hot,
well above the tone, because the kit's model is quasi-static} 160 -150 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2
L=0.15
W=0.42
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
C {lab_pin.sym} 220 70 0 1 {name=l14 sig_type=std_logic lab=rfg}
C {lab_pin.sym} 220 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l16 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 220 100 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {pulls rfg to VSS when disabled, minimum size} 160 150 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -450 0 0 {name=M3
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -420 0 1 {name=l18 sig_type=std_logic lab=mir}
C {lab_pin.sym} 220 -480 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -450 0 0 {name=l20 sig_type=std_logic lab=mir}
C {lab_pin.sym} 220 -450 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {mirror diode, L = 1 for matching. LVT and W 4 hold mir at 0.8 V or more,
so M1 stays saturated with its full fT at ss_cold} 160 -400 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -450 0 0 {name=M4
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -420 0 1 {name=l22 sig_type=std_logic lab=DET}
C {lab_pin.sym} 720 -480 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -450 0 0 {name=l24 sig_type=std_logic lab=mir}
C {lab_pin.sym} 720 -450 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {output mirror, a copy of M3} 660 -400 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -450 0 0 {name=M5
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -420 0 1 {name=l26 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1220 -480 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -450 0 0 {name=l28 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1220 -450 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {second copy, about 20 uA into R2 in all} 1160 -400 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -450 0 0 {name=M6
L=0.35
W=0.42
nf=1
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
C {lab_pin.sym} 1720 -420 0 1 {name=l30 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1720 -480 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -450 0 0 {name=l32 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 1720 -450 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {turns the mirror off when disabled. L = 0.35 because L = 0.15 leaks at ff_hot} 1660 -400 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 700 -150 0 0 {name=R2
W=1.41
L=64
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -180 0 1 {name=l34 sig_type=std_logic lab=DET}
C {lab_pin.sym} 700 -120 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -150 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {15 kohm puts DET near 0.4 V and keeps DET plus the mux under 20 kohm.
1.41 um is a width the kit draws, and L 64 gives 15.0 kohm in the model, ends included} 660 -100 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -150 0 0 {name=C2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 1 {name=l37 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1200 -120 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {2 pF, filters the RF ripple and still settles within 1 us into the tester} 1160 -100 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -150 0 0 {name=M7
L=0.15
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
C {lab_pin.sym} 1720 -180 0 1 {name=l39 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1720 -120 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -150 0 0 {name=l41 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1720 -150 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {holds DET at VSS when disabled} 1660 -100 0 0 0.2 0.2 {layer=4}
T {Estimated wire loads, dropped once the layout is extracted} -500 260 0 0 0.4 0.4 {}
C {capa.sym} -400 400 0 0 {name=Cw1
m=1
value=2f
lvs_ignore=open}
C {lab_pin.sym} -400 370 0 1 {name=l43 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} -400 430 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {capa.sym} -200 400 0 0 {name=Cw2
m=1
value=2f
lvs_ignore=open}
C {lab_pin.sym} -200 370 0 1 {name=l45 sig_type=std_logic lab=rfg}
C {lab_pin.sym} -200 430 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {capa.sym} 0 400 0 0 {name=Cw3
m=1
value=3f
lvs_ignore=open}
C {lab_pin.sym} 0 370 0 1 {name=l47 sig_type=std_logic lab=mir}
C {lab_pin.sym} 0 430 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {capa.sym} 200 400 0 0 {name=Cw4
m=1
value=20f
lvs_ignore=open}
C {lab_pin.sym} 200 370 0 1 {name=l49 sig_type=std_logic lab=DET}
C {lab_pin.sym} 200 430 0 1 {name=l50 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP_RFG
L=0.15
W=0.42
nf=1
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
C {lab_pin.sym} 620 -230 0 1 {name=l90 sig_type=std_logic lab=rfg}
C {lab_pin.sym} 580 -200 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {Clamp for a zap on RFOUT: off in every mode (gate
and source on VDD), it takes rfg to VDD through its
drain junction and its channel when C1 drives rfg up,
since R1 is too slow to bleed it (3.6 V at the gate
without it). A minimum device, 0.4 fF beside C1. A
kit diode here extracts with its area in the units of
another simulator and leaks milliamps in ngspice} 640 -210 0 0 0.2 0.2 {layer=4}
