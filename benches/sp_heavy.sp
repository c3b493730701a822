NAHLA S-parameters from 0.1 to 10 GHz in normal mode, every bond of the package 1.5 times its default
.include ../spice/nahla_top.spice
.include ../spice/package.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

Vdd vdd_board 0 {vdd}
Iref 0 iref 10u
Riref iref 0 10meg

* mode lines held at the levels after reset
Rpd pd 0 1k
Rdet det_en 0 1k
Rsel3 sel3 0 1k
Rsel2 sel2 0 1k
Rsel1 sel1 0 1k
Rsel0 sel0 0 1k

* Package: bonds on VDD, VSS and VSS_IN, the coupled down-bonds on the
* paddle, source and load on board ground. Every bond is 1.5 times its
* default, with the down-bonds coupled more tightly and a longer paddle path.
.param lvdd=1.5n lvss=0.45n lvssin=0.75n kbond=0.5 lpaddle=0.2n
XPKG vdd_board vdd vss vss_in 0 package lvdd={lvdd} lvss={lvss} lvssin={lvssin}
+ kbond={kbond} lpaddle={lpaddle}
XDUT rfin rfout iref atest pd det_en sel3 sel2 sel1 sel0 vdd vss vss_in nahla_top
Ratest atest 0 1meg
Catest atest 0 10p

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
* 10 MHz steps put 2.44 GHz on the grid
sp lin 991 0.1g 10g
let Rbase=50
wrs2p nahla.s2p
.endc
.end
