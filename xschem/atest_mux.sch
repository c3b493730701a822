v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -700 0 0 {name=p1 lab=DET}
C {ipin.sym} -500 -670 0 0 {name=p2 lab=VB1}
C {ipin.sym} -500 -640 0 0 {name=p3 lab=VB2}
C {ipin.sym} -500 -610 0 0 {name=p4 lab=VBD}
C {opin.sym} -500 -580 0 0 {name=p5 lab=ATEST}
C {ipin.sym} -500 -550 0 0 {name=p6 lab=SEL3}
C {ipin.sym} -500 -520 0 0 {name=p7 lab=SEL2}
C {ipin.sym} -500 -490 0 0 {name=p8 lab=SEL1}
C {ipin.sym} -500 -460 0 0 {name=p9 lab=SEL0}
C {iopin.sym} -500 -430 0 0 {name=p10 lab=VDD}
C {iopin.sym} -500 -400 0 0 {name=p11 lab=VSS}
T {atest_mux} -500 -820 0 0 0.5 0.5 {}
C {sky130_stdcells/inv_1.sym} 0 -300 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 40 -300 0 1 {name=l2 sig_type=std_logic lab=sel3_b}
T {the select line drives one kit inverter} -40 -270 0 0 0.2 0.2 {layer=4}
C {sky130_stdcells/inv_1.sym} 300 -300 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {second inverter drives the NMOS gate, so the select line sees one load} 260 -270 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 260 -300 0 0 {name=l3 sig_type=std_logic lab=sel3_b}
C {lab_pin.sym} 340 -300 0 1 {name=l4 sig_type=std_logic lab=sel3_buf}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MN3
L=0.15
W=8
nf=2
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
C {lab_pin.sym} 720 -330 0 1 {name=l5 sig_type=std_logic lab=DET}
C {lab_pin.sym} 720 -270 0 1 {name=l6 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 680 -300 0 0 {name=l7 sig_type=std_logic lab=sel3_buf}
C {lab_pin.sym} 720 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W = 8 keeps 0.2 to 0.8 V under 1 kohm} 660 -250 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MP3
L=0.5
W=24
nf=2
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
C {lab_pin.sym} 1220 -270 0 1 {name=l9 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1220 -330 0 1 {name=l10 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1180 -300 0 0 {name=l11 sig_type=std_logic lab=sel3_b}
C {lab_pin.sym} 1220 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {LVT, W 24 L 0.5: carries VB2 (1.0 to 1.13 V) at ss_cold and 1.7 V, where
the standard PMOS reached 60 kohm. L 0.5 holds the off leakage with ATEST
forced to VDD at 1 uA at ff_hot (8 uA at L 0.35)} 1160 -250 0 0 0.2 0.2 {layer=4}
T {VB1 gate: inverters, NMOS and PMOS sized as for DET above} -40 -20 0 0 0.2 0.2 {layer=4}
C {sky130_stdcells/inv_1.sym} 0 -50 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -50 0 0 {name=l13 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 40 -50 0 1 {name=l14 sig_type=std_logic lab=sel2_b}
C {sky130_stdcells/inv_1.sym} 300 -50 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 -50 0 0 {name=l15 sig_type=std_logic lab=sel2_b}
C {lab_pin.sym} 340 -50 0 1 {name=l16 sig_type=std_logic lab=sel2_buf}
C {sky130_fd_pr/nfet_01v8.sym} 700 -50 0 0 {name=MN2
L=0.15
W=8
nf=2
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
C {lab_pin.sym} 720 -80 0 1 {name=l17 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 720 -20 0 1 {name=l18 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 680 -50 0 0 {name=l19 sig_type=std_logic lab=sel2_buf}
C {lab_pin.sym} 720 -50 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -50 0 0 {name=MP2
L=0.5
W=24
nf=2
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
C {lab_pin.sym} 1220 -20 0 1 {name=l21 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1220 -80 0 1 {name=l22 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1180 -50 0 0 {name=l23 sig_type=std_logic lab=sel2_b}
C {lab_pin.sym} 1220 -50 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {VB2 gate: inverters, NMOS and PMOS sized as for DET above} -40 230 0 0 0.2 0.2 {layer=4}
C {sky130_stdcells/inv_1.sym} 0 200 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 200 0 0 {name=l25 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 40 200 0 1 {name=l26 sig_type=std_logic lab=sel1_b}
C {sky130_stdcells/inv_1.sym} 300 200 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 200 0 0 {name=l27 sig_type=std_logic lab=sel1_b}
C {lab_pin.sym} 340 200 0 1 {name=l28 sig_type=std_logic lab=sel1_buf}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MN1
L=0.15
W=8
nf=2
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
C {lab_pin.sym} 720 170 0 1 {name=l29 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 720 230 0 1 {name=l30 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 680 200 0 0 {name=l31 sig_type=std_logic lab=sel1_buf}
C {lab_pin.sym} 720 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MP1
L=0.5
W=24
nf=2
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
C {lab_pin.sym} 1220 230 0 1 {name=l33 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1220 170 0 1 {name=l34 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1180 200 0 0 {name=l35 sig_type=std_logic lab=sel1_b}
C {lab_pin.sym} 1220 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {VBD gate: inverters, NMOS and PMOS sized as for DET above} -40 480 0 0 0.2 0.2 {layer=4}
C {sky130_stdcells/inv_1.sym} 0 450 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 450 0 0 {name=l37 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 40 450 0 1 {name=l38 sig_type=std_logic lab=sel0_b}
C {sky130_stdcells/inv_1.sym} 300 450 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 450 0 0 {name=l39 sig_type=std_logic lab=sel0_b}
C {lab_pin.sym} 340 450 0 1 {name=l40 sig_type=std_logic lab=sel0_buf}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=MN0
L=0.15
W=8
nf=2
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
C {lab_pin.sym} 720 420 0 1 {name=l41 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 720 480 0 1 {name=l42 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 680 450 0 0 {name=l43 sig_type=std_logic lab=sel0_buf}
C {lab_pin.sym} 720 450 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 450 0 0 {name=MP0
L=0.5
W=24
nf=2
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
C {lab_pin.sym} 1220 480 0 1 {name=l45 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1220 420 0 1 {name=l46 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1180 450 0 0 {name=l47 sig_type=std_logic lab=sel0_b}
C {lab_pin.sym} 1220 450 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {Estimated wire loads, dropped once the layout is extracted} -500 760 0 0 0.4 0.4 {}
C {capa.sym} -400 900 0 0 {name=Cw1
m=1
value=30f
lvs_ignore=open}
C {lab_pin.sym} -400 870 0 1 {name=l49 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} -400 930 0 1 {name=l50 sig_type=std_logic lab=VSS}
