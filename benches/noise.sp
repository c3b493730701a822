NAHLA noise figure from 2.40 to 2.48 GHz with the source held at 290 K
.include ../spice/nahla_top.spice
.include ../spice/package.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.options sparse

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

* Source and load are noiseless; rf.nf_figures adds the source's 4kT0R at
* 290 K, because ngspice would give it the corner's temperature.
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
* Package: bonds on VDD, VSS and VSS_IN, the coupled down-bonds on the
* paddle, source and load on board ground
.param lvdd=1n lvss=0.3n lvssin=0.5n kbond=0.3 lpaddle=0.05n
XPKG vdd_board vdd vss vss_in 0 package lvdd={lvdd} lvss={lvss} lvssin={lvssin}
+ kbond={kbond} lpaddle={lpaddle}
XDUT rfin rfout iref atest pd det_en sel3 sel2 sel1 sel0 vdd vss vss_in nahla_top
Rl rfout 0 50 noisy=0
Ratest atest 0 1meg
Catest atest 0 10p

.control
set num_threads=1
* 10 MHz steps put 2.44 GHz on the grid
ac lin 9 2.40g 2.48g
write ac.raw v(rfout)
noise v(rfout) vs lin 9 2.40g 2.48g 1
setplot noise1
write noise.raw

* Again at 2.44 GHz without the hand estimates of gate poly, input wiring and
* source bus resistance
alter r.xdut.r_wire_in = 1m
alter r.xdut.r_gpoly = 1m
alter r.xdut.r_sbus = 1m
ac lin 1 2.44g 2.44g
write ac_bare.raw v(rfout)
noise v(rfout) vs lin 1 2.44g 2.44g 1
* The band's run left its integrated noise in noise2
setplot noise3
write noise_bare.raw
.endc
.end
