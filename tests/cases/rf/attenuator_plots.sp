6 dB pi attenuator in 50 ohm, raw files of an sp analysis and of several plots
.temp 16.85
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
R1 rfin 0 150.48
R2 rfin rfout 37.35
R3 rfout 0 150.48

.control
set num_threads=1
sp lin 991 0.1G 10G
write sp.raw
noise v(rfout) V1 lin 9 2.40G 2.48G 1
setplot
write plots.raw sp1.all noise1.all noise2.all

* Same files as ASCII
set filetype=ascii
write sp_ascii.raw sp1.all
write plots_ascii.raw sp1.all noise1.all noise2.all
.endc
.end
