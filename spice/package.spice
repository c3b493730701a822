* Package between the macro's pins and the board: one bond on VDD from a
* decoupled board supply, down-bonds on VSS and on the input loop's VSS_IN
* to the paddle, and the paddle's vias to board ground (BOARD). The two
* down-bonds run side by side, so they are coupled.
.subckt package VDD_BOARD VDD VSS VSS_IN BOARD lvdd=1n rvdd=0.1 lvss=0.3n rvss=0.1 lvssin=0.5n rvssin=0.1
+ kbond=0.3 lpaddle=0.05n
* A bond of 0 nH is kept as 1 fH, so a sweep can start at zero
L_VDD VDD_BOARD vdd_bond {max(lvdd, 1f)}
R_VDD vdd_bond VDD {rvdd}
L_VSS VSS vss_bond {max(lvss, 1f)}
R_VSS vss_bond paddle {rvss}
L_VSS_IN VSS_IN vss_in_bond {max(lvssin, 1f)}
R_VSS_IN vss_in_bond paddle {rvssin}

* Both bonds are written from the die's pin to the paddle, so a positive
* k aids
K_BONDS L_VSS L_VSS_IN {kbond}
L_PADDLE paddle BOARD {max(lpaddle, 1f)}
.ends package
