v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_stage1: inductively degenerated cascode, L_G, L_S and L_D1 are outside} -500 -820 0 0 0.4 0.4 {}
C {ipin.sym} -500 -700 0 0 {name=p1 lab=G1}
C {iopin.sym} -500 -670 0 0 {name=p2 lab=S1}
C {iopin.sym} -500 -640 0 0 {name=p3 lab=D1}
C {ipin.sym} -500 -610 0 0 {name=p4 lab=VB1}
C {ipin.sym} -500 -580 0 0 {name=p5 lab=VC}
C {iopin.sym} -500 -550 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -520 0 0 {name=p7 lab=VSS}

T {input device, in an isolated p-well on S1; the cascode stays on the substrate} -200 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -380 0 0 {name=M1
L=0.15
W=1000
nf=200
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
C {lab_pin.sym} -80 -410 0 1 {name=l1 sig_type=std_logic lab=d0}
C {lab_pin.sym} -120 -380 0 0 {name=l2 sig_type=std_logic lab=G1}
C {lab_pin.sym} -80 -350 0 1 {name=l3 sig_type=std_logic lab=S1}
C {lab_pin.sym} -80 -380 0 1 {name=l4 sig_type=std_logic lab=S1}
T {5 mA at 5 uA/um: 0.66 pF of Cgs, fT near 12 GHz.
200 fingers of 5 um, gate contacted at both ends.
Smaller and denser than 2000 um because the drain
and body-network noise of a wider device cost more
than its extra gm (NF 3.2 dB against 3.7 dB at tt).} 0 -430 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -340 0 0 {name=C_GS model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -370 0 1 {name=l5 sig_type=std_logic lab=G1}
C {lab_pin.sym} -300 -310 0 1 {name=l6 sig_type=std_logic lab=S1}
T {0.81 pF: with Cgs it brings the gate to 1.47 pF,
so C_ESD of 2.14 pF stays under 1.5 times it (R1, R2).
Bottom plate on the low-impedance source.} -420 -290 0 0 0.2 0.2 {layer=4}


T {cascode} -200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -600 0 0 {name=M2
L=0.15
W=500
nf=100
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
C {lab_pin.sym} -80 -630 0 1 {name=l9 sig_type=std_logic lab=D1}
C {lab_pin.sym} -120 -600 0 0 {name=l10 sig_type=std_logic lab=VC}
C {lab_pin.sym} -80 -570 0 1 {name=l11 sig_type=std_logic lab=d0}
C {lab_pin.sym} -80 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {half of M1: less capacitance on d0, whose noise
the cascode passes, for 0.2 V more Vgs} 0 -640 0 0 0.2 0.2 {layer=4}

T {gate bias and load} 300 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 400 -600 0 0 {name=R_B1
W=0.69
L=8.66
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -630 0 1 {name=l13 sig_type=std_logic lab=vb1_filtered}
C {lab_pin.sym} 400 -570 0 1 {name=l14 sig_type=std_logic lab=G1}
C {lab_pin.sym} 380 -600 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {4.6 kohm: bleeds the gate after an HBM step,
and loads the 20 ohm gate loop by under 0.1 dB} 440 -610 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -460 0 0 {name=C_VB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -490 0 1 {name=l16 sig_type=std_logic lab=vb1_filtered}
C {lab_pin.sym} 400 -430 0 1 {name=l17 sig_type=std_logic lab=S1}
T {1.8 pF to S1: RF ground for R_B1 on stage 1's own
reference, and a sink for the HBM charge that R_B1
bleeds off the gate} 440 -470 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -340 0 0 {name=C_VC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -370 0 1 {name=l18 sig_type=std_logic lab=VC}
C {lab_pin.sym} 400 -310 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {local ground for the cascode gate. On S1 it would
feed D1's swing through M2's Cgd into the input loop} 440 -350 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/res_high_po.sym} 400 -220 0 0 {name=R_SH1
W=1.41
L=0.94
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -250 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -190 0 1 {name=l21 sig_type=std_logic lab=D1}
C {lab_pin.sym} 380 -220 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {About 500 ohm across L_D1 (0.67 square and the
heads): a tank Q near 2.5, so the gain peak stays
within the band's 1.5 dB from slow to fast caps} 440 -230 0 0 0.2 0.2 {layer=4}

T {estimated wire loads, dropped once the block is drawn} -200 -200 0 0 0.3 0.3 {}
C {capa.sym} -200 -120 0 0 {name=CW_D0 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -200 -150 0 1 {name=l23 sig_type=std_logic lab=d0}
C {lab_pin.sym} -200 -90 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {capa.sym} -100 -120 0 0 {name=CW_D1 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -100 -150 0 1 {name=l25 sig_type=std_logic lab=D1}
C {lab_pin.sym} -100 -90 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {capa.sym} 0 -120 0 0 {name=CW_G m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 0 -150 0 1 {name=l27 sig_type=std_logic lab=G1}
C {lab_pin.sym} 0 -90 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {capa.sym} 100 -120 0 0 {name=CW_S1 m=1 value=15f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 100 -150 0 1 {name=l29 sig_type=std_logic lab=S1}
C {lab_pin.sym} 100 -90 0 1 {name=l30 sig_type=std_logic lab=VSS}

T {bias line filter} 700 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 -600 0 0 {name=R_FVB1
W=0.35
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -630 0 1 {name=l31 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 800 -570 0 1 {name=l32 sig_type=std_logic lab=vb1_filtered}
C {lab_pin.sym} 780 -600 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {10 kohm: VB1 sits on VSS in the bias block, so
C_VB1 on S1 would bridge the two grounds without it} 840 -550 0 0 0.2 0.2 {layer=4}

C {capa.sym} 200 -120 0 0 {name=CW_PWELL m=1 value=150f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 200 -150 0 1 {name=l37 sig_type=std_logic lab=S1}
C {lab_pin.sym} 200 -90 0 1 {name=l38 sig_type=std_logic lab=VDD}
