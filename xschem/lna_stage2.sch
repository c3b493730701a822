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
C {ipin.sym} -500 -580 0 0 {name=p5 lab=VC}
C {iopin.sym} -500 -550 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -520 0 0 {name=p7 lab=VSS}

T {interstage coupling and bias} -200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -600 0 0 {name=C12 model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} -300 -630 0 1 {name=l1 sig_type=std_logic lab=g3}
C {lab_pin.sym} -300 -570 0 1 {name=l2 sig_type=std_logic lab=D1}
T {1.96 pF, ten times the M3 gate: under 1 dB lost.
Bottom plate on D1, where the L_D1 tank absorbs it} -260 -610 0 0 0.2 0.2 {layer=4}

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
W=300
nf=60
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
T {3 mA at 10 uA/um, 5 um fingers as in the
replica in lna_bias, which has one of the 60} 300 -420 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/res_high_po.sym} 200 -280 0 0 {name=R_S3
W=1.41
L=2.85
model=res_high_po
spiceprefix=X
mult=12}
C {lab_pin.sym} 200 -310 0 1 {name=l12 sig_type=std_logic lab=s3}
C {lab_pin.sym} 200 -250 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -280 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {78 ohm as 12 units of 935 ohm in parallel, the
replica has 5 in series: sets the gain to about
20 dB and helps IIP3, for 0.24 V of headroom.
W 1.41 carries 0.25 mA a unit at 0.18 mA/um} 240 -300 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=M4
L=0.15
W=300
nf=60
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
C {lab_pin.sym} 180 -600 0 0 {name=l16 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 -570 0 1 {name=l17 sig_type=std_logic lab=d3}
C {lab_pin.sym} 220 -600 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {same as M3, so the replica pair matches} 300 -620 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -160 0 0 {name=C_VC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -190 0 1 {name=l19 sig_type=std_logic lab=VC}
C {lab_pin.sym} 200 -130 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {local ground for the cascode gate} 240 -170 0 0 0.2 0.2 {layer=4}

T {output match} 700 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 -600 0 0 {name=R_SH2
W=5.73
L=3.62
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -630 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -570 0 1 {name=l22 sig_type=std_logic lab=D2}
C {lab_pin.sym} 780 -600 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {280 ohm across L_D2 sets a loaded Q near 1.5,
so S22 stays under -13 dB over the MIM and
resistor corners (800 ohm gave -8 dB at ss).
W 5.73 so the body, not the head, sets the value} 840 -610 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -460 0 0 {name=C_OUT model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -490 0 1 {name=l24 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 800 -430 0 1 {name=l25 sig_type=std_logic lab=D2}
T {0.59 pF series arm of the match, DC block.
Bottom plate on D2, inside the tank} 840 -470 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/res_high_po.sym} 800 -340 0 0 {name=R_O
W=2.85
L=3.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -370 0 1 {name=l26 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 800 -310 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -340 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {500 ohm to ground: below 1 GHz C_OUT leaves the
port all reactive and mu tends to 1, so this loss
keeps mu near 1.2 there, for 0.4 dB of gain} 840 -350 0 0 0.2 0.2 {layer=4}

T {supply decoupling} 1200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -600 0 0 {name=C_DEC model=cap_mim_m3_1 W=30 L=30 MF=80 spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -570 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {147 pF, 80 units of 30 x 30 um over the core.
Stage 2's RF current closes through it, not through
the integrator's VSS return that the input loop shares
(S11 -12 dB at tt with 0.2 nH and no C_DEC). At 100 pF
its tank with a 0.05 nH return fell in band and gave
S11 -9.4 dB at ff_cold} 1340 -610 0 0 0.2 0.2 {layer=4}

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
