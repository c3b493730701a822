Series RLC between two 50 ohm ports, resonant at f0, S-parameters on the sp bench's grid
.param f0=2.0e9 l=10n r=10

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50
R1 rfin a {r}
L1 a b {l}
C1 b rfout {1 / ((2 * 3.14159265358979 * f0) ** 2 * l)}

.control
set num_threads=1
sp lin 991 0.1G 10G
let Rbase=50
wrs2p series_rlc.s2p
.endc
.end
