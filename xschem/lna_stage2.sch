v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_stage2: degenerated cascode with an L-C output match, L_D2 is outside} -500 -820 0 0 0.4 0.4 {}
C {iopin.sym} -500 -700 0 0 {name=p1 lab=D1}
C {iopin.sym} -500 -670 0 0 {name=p2 lab=D2}
C {opin.sym} -500 -640 0 0 {name=p3 lab=RFOUT}
C {ipin.sym} -500 -610 0 0 {name=p4 lab=VB2}
C {ipin.sym} -500 -580 0 0 {name=p5 lab=VC2}
C {iopin.sym} -500 -550 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -520 0 0 {name=p7 lab=VSS}

T {interstage coupling and bias} -200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -600 0 0 {name=C12 model=cap_mim_m3_1 W=11.7 L=11.7 MF=2 spiceprefix=X}
C {lab_pin.sym} -300 -630 0 1 {name=l1 sig_type=std_logic lab=g3}
C {lab_pin.sym} -300 -570 0 1 {name=l2 sig_type=std_logic lab=D1}
T {C12 and C_TAP divide D1 down to about 0.4 at M3's
gate: M3's input charge and gm are the chain's main
third-order terms, so its gate swings less and
stage 2's load carries the gain. C12 0.54 pF, bottom
plate on D1 inside the L_D1 tank} -260 -610 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} -450 -600 0 0 {name=C_TAP model=cap_mim_m3_1 W=14.7 L=14.7 MF=1 spiceprefix=X}
C {lab_pin.sym} -450 -630 0 1 {name=l43 sig_type=std_logic lab=g3}
C {lab_pin.sym} -450 -570 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {0.43 pF tap} -560 -660 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/res_high_po.sym} -300 -460 0 0 {name=R_B2
W=0.69
L=8.66
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 -490 0 1 {name=l3 sig_type=std_logic lab=VB2}
C {lab_pin.sym} -300 -430 0 1 {name=l4 sig_type=std_logic lab=g3}
C {lab_pin.sym} -320 -460 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {4.6 kohm, well above the D1 tank, drawn as R_B1} -260 -470 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -340 0 0 {name=C_VB2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -370 0 1 {name=l6 sig_type=std_logic lab=VB2}
C {lab_pin.sym} -300 -310 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {RF ground for R_B2} -260 -350 0 0 0.2 0.2 {layer=4}

T {gain device and cascode} 100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M3
L=0.15
W=450
nf=90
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
C {lab_pin.sym} 220 -430 0 1 {name=l8 sig_type=std_logic lab=d3}
C {lab_pin.sym} 180 -400 0 0 {name=l9 sig_type=std_logic lab=g3}
C {lab_pin.sym} 220 -370 0 1 {name=l10 sig_type=std_logic lab=s3}
C {lab_pin.sym} 220 -400 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {4.1 mA at 9 uA/um, 5 um fingers as in the
replica in lna_bias, which has one of the 90} 300 -420 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/res_high_po.sym} 200 -280 0 0 {name=R_S3
W=1.41
L=2.85
model=res_high_po
spiceprefix=X
mult=30}
C {lab_pin.sym} 200 -310 0 1 {name=l12 sig_type=std_logic lab=s3}
C {lab_pin.sym} 200 -250 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -280 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {31 ohm as 30 units of 935 ohm in parallel, the
replica has 3 in series (90 x 31 ohm). Less
degeneration than before gives stage 2 the gain
that the tap takes from stage 1.
W 1.41 carries 0.15 mA a unit} 240 -300 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=M4
L=0.15
W=450
nf=90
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
C {lab_pin.sym} 220 -630 0 1 {name=l15 sig_type=std_logic lab=D2}
C {lab_pin.sym} 180 -600 0 0 {name=l16 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 220 -570 0 1 {name=l17 sig_type=std_logic lab=d3}
C {lab_pin.sym} 220 -600 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {same as M3, so the replica pair matches. Its gate has
VC2 of its own, set above VC so that d3 leaves M3 room
for the signal swing of s3 at the slow corners} 300 -620 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -160 0 0 {name=C_VC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -190 0 1 {name=l19 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 200 -130 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {local ground for the cascode gate} 240 -170 0 0 0.2 0.2 {layer=4}

T {output match} 700 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 -600 0 0 {name=R_SH2
W=5.73
L=1.67
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -630 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -570 0 1 {name=l22 sig_type=std_logic lab=D2}
C {lab_pin.sym} 780 -600 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {About 200 ohm across L_D2, matched by the
network's transform of the 50 ohm load, so S22
holds over the corners while M4 drives a higher
impedance than the load for the output IP3.
W 5.73 carries the 4 mA swing} 840 -610 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -460 0 0 {name=C_OUT model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -490 0 1 {name=l24 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 800 -430 0 1 {name=l25 sig_type=std_logic lab=D2}
T {0.73 pF series arm of the match between the D2
tank and L_OUT, and the DC block. Bottom plate on
D2, inside the tank} 840 -470 0 0 0.2 0.2 {layer=4}

T {No resistor to ground at RFOUT: L_OUT outside the
core closes the DC path and gives the port its loss
below 1 GHz, and a zap on RFOUT its way to VSS} 800 -350 0 0 0.2 0.2 {layer=4}

T {supply decoupling} 1200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -600 0 0 {name=C_DEC model=cap_mim_m3_1 W=30 L=30 MF=40 spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -570 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {147 pF in all, 80 units of 30 x 30 um. Stage 2's RF
current closes through it. Half of it is direct, and
half sits behind R_DAMP, which damps the resonance of
C_DEC with the VDD and VSS bonds near 370 MHz (44 ohm
peak without it, 11 ohm with it)} 1340 -610 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -460 0 0 {name=C_DAMP model=cap_mim_m3_1 W=30 L=30 MF=40 spiceprefix=X}
C {lab_pin.sym} 1300 -490 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -430 0 1 {name=l40 sig_type=std_logic lab=damp}
C {sky130_fd_pr/res_generic_po.sym} 1300 -340 0 0 {name=R_DAMP
W=40
L=2.4
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -370 0 1 {name=l41 sig_type=std_logic lab=damp}
C {lab_pin.sym} 1300 -310 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {3 ohm of plain poly, about the characteristic
impedance of the bonds against C_DEC} 1340 -350 0 0 0.2 0.2 {layer=4}

T {estimated wire loads, dropped once the block is drawn} -200 -200 0 0 0.3 0.3 {}
C {capa.sym} -200 -120 0 0 {name=CW_G3 m=1 value=15f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -200 -150 0 1 {name=l29 sig_type=std_logic lab=g3}
C {lab_pin.sym} -200 -90 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {capa.sym} -100 -120 0 0 {name=CW_D3 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -100 -150 0 1 {name=l31 sig_type=std_logic lab=d3}
C {lab_pin.sym} -100 -90 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {capa.sym} 0 -120 0 0 {name=CW_D2 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 0 -150 0 1 {name=l33 sig_type=std_logic lab=D2}
C {lab_pin.sym} 0 -90 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {capa.sym} 100 -120 0 0 {name=CW_OUT m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 100 -150 0 1 {name=l35 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 100 -90 0 1 {name=l36 sig_type=std_logic lab=VSS}
