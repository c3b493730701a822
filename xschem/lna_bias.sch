v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: mirrors from IREF into stacked replicas of both stages} -500 -1020 0 0 0.4 0.4 {}
C {ipin.sym} -500 -900 0 0 {name=p1 lab=IREF}
C {opin.sym} -500 -870 0 0 {name=p2 lab=VB1}
C {opin.sym} -500 -840 0 0 {name=p3 lab=VB2}
C {opin.sym} -500 -810 0 0 {name=p4 lab=VC}
C {opin.sym} -460 -810 0 0 {name=p10 lab=VC2}
C {opin.sym} -500 -780 0 0 {name=p5 lab=VBD}
C {ipin.sym} -500 -750 0 0 {name=p6 lab=PD}
C {ipin.sym} -500 -720 0 0 {name=p7 lab=DET_EN}
C {iopin.sym} -500 -690 0 0 {name=p8 lab=VDD}
C {iopin.sym} -500 -660 0 0 {name=p9 lab=VSS}

T {mode line inverters} -500 -600 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -400 -540 0 0 {name=X_PD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -540 0 0 {name=l1 sig_type=std_logic lab=PD}
C {lab_pin.sym} -360 -540 0 1 {name=l2 sig_type=std_logic lab=pd_b}
C {sky130_stdcells/inv_1.sym} -400 -460 0 0 {name=X_DE VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -460 0 0 {name=l3 sig_type=std_logic lab=DET_EN}
C {lab_pin.sym} -360 -460 0 1 {name=l4 sig_type=std_logic lab=det_b}

T {reference} -200 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -900 0 0 {name=MN_REF
L=1
W=2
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
C {lab_pin.sym} -80 -930 0 1 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -120 -900 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -80 -870 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -900 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {10 uA diode, L = 1 um for matching} -60 -920 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} -100 -780 0 0 {name=MN_MIR
L=1
W=2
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
C {lab_pin.sym} -80 -810 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -120 -780 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -80 -750 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -780 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {1:1, 10 uA into the PMOS diode} -60 -800 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -660 0 0 {name=MP_REF
L=1
W=24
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
C {lab_pin.sym} -80 -630 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -120 -660 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -80 -690 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -660 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {W 24, six times the old unit: the mirror runs
near weak inversion, so every PMOS source keeps
its Vdsat near 0.15 V and VC2's source stays in
saturation at 1.7 V} -60 -680 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -540 0 0 {name=C_PB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -570 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 -510 0 1 {name=l18 sig_type=std_logic lab=pbias}
T {0.2 pF filter on the mirror gates} -60 -550 0 0 0.2 0.2 {layer=4}

T {stage 1 replica, 1/100 of M1 and M2} 300 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=MP_1
L=1
W=21.12
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -870 0 1 {name=l19 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 380 -900 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -930 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -900 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {5 x 8.8 uA: 44 uA, 4.9 mA in M1 at tt, trimmed so
the supply stays under 11 mA at the fast and hot corner} 500 -920 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} 400 -780 0 0 {name=MN_2R
L=0.15
W=5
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
C {lab_pin.sym} 420 -810 0 1 {name=l23 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 380 -780 0 0 {name=l24 sig_type=std_logic lab=VC}
C {lab_pin.sym} 420 -750 0 1 {name=l25 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 420 -780 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {one finger of M2: mid1 sits at d0 of the stage,
VC - Vgs, so the replica sees M1's own Vds (R3)} 500 -800 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} 400 -660 0 0 {name=MN_1R
L=0.15
W=10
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
C {lab_pin.sym} 420 -690 0 1 {name=l27 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 380 -660 0 0 {name=l28 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 420 -630 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -660 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {two fingers of M1} 500 -680 0 0 0.2 0.2 {layer=4}

T {stage 2 replica, 1/90 of M3, M4 and R_S3} 900 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -900 0 0 {name=MP_2
L=1
W=22.08
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -870 0 1 {name=l31 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 980 -900 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 -930 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -900 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {5 x 9.2 uA: 46 uA, 4.4 mA in M3 at tt} 1100 -920 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -780 0 0 {name=MN_4R
L=0.15
W=5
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
C {lab_pin.sym} 1020 -810 0 1 {name=l35 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 980 -780 0 0 {name=l36 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1020 -750 0 1 {name=l37 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 1020 -780 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {one finger of M4, its gate on VC2 like M4} 1100 -800 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -660 0 0 {name=MN_3R
L=0.15
W=5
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
C {lab_pin.sym} 1020 -690 0 1 {name=l39 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 980 -660 0 0 {name=l40 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1020 -630 0 1 {name=l41 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1020 -660 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {one finger of M3} 1100 -680 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/res_high_po.sym} 1000 -560 0 0 {name=R_S3R1
W=1.41
L=2.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -590 0 1 {name=l43 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1000 -530 0 1 {name=l44 sig_type=std_logic lab=r1}
C {lab_pin.sym} 980 -560 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {three R_S3 units in series: 2.8 kohm, the same
W 1.41 L 2.85 unit as R_S3, 90 times its 30 in parallel} 1040 -570 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1000 -480 0 0 {name=R_S3R2
W=1.41
L=2.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -510 0 1 {name=l46 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1000 -450 0 1 {name=l47 sig_type=std_logic lab=r2}
C {lab_pin.sym} 980 -480 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=R_S3R3
W=1.41
L=2.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -430 0 1 {name=l49 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1000 -370 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -400 0 0 {name=l51 sig_type=std_logic lab=VSS}

T {cascode gate} 1500 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -900 0 0 {name=MP_C
L=1
W=24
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
C {lab_pin.sym} 1620 -870 0 1 {name=l58 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1580 -900 0 0 {name=l59 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1620 -930 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -900 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {10 uA} 1700 -920 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/res_high_po.sym} 1600 -780 0 0 {name=R_C
W=0.35
L=47.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -810 0 1 {name=l62 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1600 -750 0 1 {name=l63 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1580 -780 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {50 kohm: VC sits about 0.5 V above one Vgs,
which leaves M1 and M3 0.5 V and the replica
cascodes 0.2 V of Vds at every corner} 1640 -790 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} 1600 -660 0 0 {name=MN_C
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
C {lab_pin.sym} 1620 -690 0 1 {name=l65 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1580 -660 0 0 {name=l66 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1620 -630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -660 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {10 uA/um like M2 and M4, so VC tracks their Vgs} 1700 -680 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -540 0 0 {name=C_VC0 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -570 0 1 {name=l69 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1600 -510 0 1 {name=l70 sig_type=std_logic lab=VSS}

T {detector bias} 2100 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -900 0 0 {name=MP_D
L=1
W=24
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
C {lab_pin.sym} 2220 -870 0 1 {name=l71 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2180 -900 0 0 {name=l72 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2220 -930 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -900 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {10 uA} 2300 -920 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/pfet_01v8.sym} 2200 -780 0 0 {name=MP_DEN
L=0.15
W=2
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
C {lab_pin.sym} 2220 -750 0 1 {name=l75 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2180 -780 0 0 {name=l76 sig_type=std_logic lab=det_b}
C {lab_pin.sym} 2220 -810 0 1 {name=l77 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2220 -780 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {on while DET_EN is high} 2300 -800 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} 2200 -660 0 0 {name=MN_BD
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
C {lab_pin.sym} 2220 -690 0 1 {name=l79 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2180 -660 0 0 {name=l80 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2220 -630 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -660 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {the detector's mirror diode, the same size as M1 of rf_detector} 2300 -680 0 0 0.2 0.2 {layer=4}

T {power-down and enable switches} -200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -320 0 0 {name=MN_PDREF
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
C {lab_pin.sym} -80 -350 0 1 {name=l83 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -120 -320 0 0 {name=l84 sig_type=std_logic lab=PD}
C {lab_pin.sym} -80 -290 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -320 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {takes the 10 uA off the reference diode} -60 -340 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MP_PD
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 -170 0 1 {name=l87 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -120 -200 0 0 {name=l88 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -80 -230 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -200 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {shuts every PMOS source} -60 -220 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=MN_PD1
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
C {lab_pin.sym} 320 -350 0 1 {name=l91 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 280 -320 0 0 {name=l92 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 -290 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -320 0 1 {name=l94 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 500 -320 0 0 {name=MN_PD2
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
C {lab_pin.sym} 520 -350 0 1 {name=l95 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 480 -320 0 0 {name=l96 sig_type=std_logic lab=PD}
C {lab_pin.sym} 520 -290 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -320 0 1 {name=l98 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 700 -320 0 0 {name=MN_PDC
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
C {lab_pin.sym} 720 -350 0 1 {name=l99 sig_type=std_logic lab=VC}
C {lab_pin.sym} 680 -320 0 0 {name=l100 sig_type=std_logic lab=PD}
C {lab_pin.sym} 720 -290 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -320 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {VB1, VB2 and VC to ground: with the cascodes
off too, the stacks leak far less than M1 alone} 780 -340 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} 2200 -540 0 0 {name=MN_DOFF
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
C {lab_pin.sym} 2220 -570 0 1 {name=l103 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2180 -540 0 0 {name=l104 sig_type=std_logic lab=det_b}
C {lab_pin.sym} 2220 -510 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -540 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {VBD at 0 V while DET_EN is low} 2300 -560 0 0 0.2 0.2 {layer=4}

T {estimated wire loads, dropped once the block is drawn} -200 -100 0 0 0.3 0.3 {}
C {capa.sym} -200 -20 0 0 {name=CW_PB m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -200 -50 0 1 {name=l107 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -200 10 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {capa.sym} -100 -20 0 0 {name=CW_VB1 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -100 -50 0 1 {name=l109 sig_type=std_logic lab=VB1}
C {lab_pin.sym} -100 10 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {capa.sym} 0 -20 0 0 {name=CW_VB2 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 0 -50 0 1 {name=l111 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 0 10 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {capa.sym} 100 -20 0 0 {name=CW_VC m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 100 -50 0 1 {name=l113 sig_type=std_logic lab=VC}
C {lab_pin.sym} 100 10 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 200 -20 0 0 {name=CW_VBD m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 200 -50 0 1 {name=l115 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 200 10 0 1 {name=l116 sig_type=std_logic lab=VSS}

T {stage 2 cascode gate} 2700 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -900 0 0 {name=MP_C2
L=1
W=24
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
C {lab_pin.sym} 2820 -870 0 1 {name=l117 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 2780 -900 0 0 {name=l118 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2820 -930 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -900 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {10 uA, a unit of the mirror row} 2900 -920 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/res_high_po.sym} 2800 -780 0 0 {name=R_C2
W=0.35
L=64
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 -810 0 1 {name=l121 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 2800 -750 0 1 {name=l122 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 2780 -780 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {68 kohm puts VC2 near 1.45 V: d3 sits near 0.8 V,
so M3 keeps 0.2 V of margin while s3 and d3 swing,
and MP_C2 keeps 0.1 V at ss and 1.7 V. Lower, M3
loses linearity (3 dB of IIP3 for 0.25 V at ss_hot)} 2840 -790 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} 2800 -660 0 0 {name=MN_C2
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
C {lab_pin.sym} 2820 -690 0 1 {name=l124 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 2780 -660 0 0 {name=l125 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 2820 -630 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -660 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {10 uA/um like M4, so VC2 tracks its Vgs} 2900 -680 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -540 0 0 {name=C_VC0B model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -570 0 1 {name=l128 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 2800 -510 0 1 {name=l129 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2800 -320 0 0 {name=MN_PDC2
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
C {lab_pin.sym} 2820 -350 0 1 {name=l130 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 2780 -320 0 0 {name=l131 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2820 -290 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -320 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {VC2 to ground in power-down} 2900 -340 0 0 0.2 0.2 {layer=4}

C {capa.sym} 300 -20 0 0 {name=CW_VC2 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 300 -50 0 1 {name=l134 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 300 10 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -900 0 0 {name=MP_SPARE
L=1
W=4.8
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
C {lab_pin.sym} 3420 -930 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 -900 0 0 {name=l201 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3420 -870 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 -900 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {the mirror unit that MP_1 gave up, kept on the
gate bar with its drain on VDD so the array stays
regular; it draws no current} 3500 -920 0 0 0.2 0.2 {layer=4}

