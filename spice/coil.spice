* Lumped coil: Q = 12 at 2.44 GHz, and the same series R at DC
.subckt coil a b ind=1n
L1 a mid {ind}
R1 mid b {2*3.14159265358979*2.44e9*ind/12}
.ends coil
