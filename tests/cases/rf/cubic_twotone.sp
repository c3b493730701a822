Memoryless cubic, two tones at 2.440 and 2.445 GHz, recorded as benches/twotone.sp records the macro
.param a1=2 a3=-50 emf=0.02 f1=2.440e9 f2=2.445e9

Vtone1 tone1 0 SIN(0 {emf} {f1})
Vtone2 tone2 tone1 SIN(0 {emf} {f2})

* The cube is written as a product, because ngspice's x^3 is |x|^3 for x < 0
Bamp rfout 0 V = {a1} * v(tone2) + {a3} * v(tone2) * v(tone2) * v(tone2)
Rload rfout 0 50

.control
set num_threads=1
save v(rfout) v(tone2)
tran 2p 320n 120n 2p
linearize v(rfout) v(tone2)
write twotone.raw v(rfout) v(tone2)
.endc
.end
