6 dB pi attenuator with 1 pF across rfout, ports exchanged, S-parameters
V1 rfout 0 dc 0 ac 1 portnum 1 z0 50
V2 rfin 0 dc 0 ac 1 portnum 2 z0 50
R1 rfin 0 150.48
R2 rfin rfout 37.35
R3 rfout 0 150.48
C1 rfout 0 1p

.control
set num_threads=1
sp lin 991 0.1G 10G
let Rbase=50
wrs2p attenuator_cap_swapped.s2p
.endc
.end
