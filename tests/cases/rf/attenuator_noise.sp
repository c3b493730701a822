6 dB pi attenuator in 50 ohm, noise at 2.44 GHz
* The attenuator sits at 290 K, so its noise figure equals its loss.
.temp 16.85

* Source and load resistors are noiseless, the source noise is added by the
* post script at 290 K.
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
Rl rfout 0 50 noisy=0

R1 rfin 0 150.48
R2 rfin rfout 37.35
R3 rfout 0 150.48

.control
set num_threads=1
noise v(rfout) Vs lin 1 2.44G 2.44G 1
setplot noise1
write noise.raw
ac lin 1 2.44G 2.44G
write ac.raw v(rfout)

* Same plots as ASCII
set filetype=ascii
setplot noise1
write noise_ascii.raw
setplot ac1
write ac_ascii.raw v(rfout)
.endc
.end
