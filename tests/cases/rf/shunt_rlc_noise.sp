Shunt series RLC across a 50 ohm line, resonant at f0, noise from 2.40 to 2.48 GHz with the source held at 290 K
* The resistor sits at 290 K, so the noise figure is that of a passive
* network and has a closed form.
.temp 16.85
.param f0=2.45e9 l=5n r=5

* Source and load resistors are noiseless, the source noise is added by the
* post script at 290 K.
Vs src 0 dc 0 ac 1
Rs src rfout 50 noisy=0
Rl rfout 0 50 noisy=0

R1 rfout a {r}
L1 a b {l}
C1 b 0 {1 / ((2 * 3.14159265358979 * f0) ** 2 * l)}

.control
set num_threads=1
ac lin 9 2.40G 2.48G
write ac.raw v(rfout)
noise v(rfout) Vs lin 9 2.40G 2.48G 1
setplot noise1
write noise.raw
.endc
.end
