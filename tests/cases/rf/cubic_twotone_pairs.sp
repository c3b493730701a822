Memoryless cubic at the four tone pairs of benches/twotone.sp, each pair with a cubic term of its own
.param a1=2 a3=-50 emf=0.02 f1=2.440e9 f2=2.445e9

Vtone1 tone1 0 SIN(0 {emf} {f1})
Vtone2 tone2 tone1 SIN(0 {emf} {f2})

* The cube is written as a product, because ngspice's x^3 is |x|^3 for x < 0
Bamp rfout 0 V = {a1} * v(tone2) + {a3} * v(tone2) * v(tone2) * v(tone2)
Rload rfout 0 50

.control
set num_threads=1
save v(rfout) v(tone2)
tran 2p 260n 60n 2p
linearize v(rfout) v(tone2)
write twotone.raw v(rfout) v(tone2)

alterparam f1=2.400e9
alterparam f2=2.405e9
alterparam a3=-80
reset
tran 2p 260n 60n 2p
linearize v(rfout) v(tone2)
write twotone_2g4.raw v(rfout) v(tone2)

alterparam f1=2.475e9
alterparam f2=2.480e9
alterparam a3=-120
reset
tran 2p 260n 60n 2p
linearize v(rfout) v(tone2)
write twotone_2g475.raw v(rfout) v(tone2)

alterparam f1=1.900e9
alterparam f2=1.905e9
alterparam a3=-400
reset
tran 2p 260n 60n 2p
linearize v(rfout) v(tone2)
write twotone_1g9.raw v(rfout) v(tone2)
.endc
.end
