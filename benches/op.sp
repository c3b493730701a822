NAHLA operating point in normal mode, from a supply ramp
.include ../spice/nahla_top.spice
.include ../spice/package.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* Supply and reference current ramp up over 10 us, then settle for 20 us
Vdd vdd_board 0 PWL 0 0 10u {vdd}
Iref 0 iref PWL 0 0 10u 10u
Riref iref 0 10meg

* Mode lines held at the levels after reset
Rpd pd 0 1k
Rdet det_en 0 1k
Rsel3 sel3 0 1k
Rsel2 sel2 0 1k
Rsel1 sel1 0 1k
Rsel0 sel0 0 1k

* Package: bonds on VDD, VSS and VSS_IN, the coupled down-bonds on the
* paddle, source and load on board ground
.param lvdd=1n lvss=0.3n lvssin=0.5n kbond=0.3 lpaddle=0.05n
XPKG vdd_board vdd vss vss_in 0 package lvdd={lvdd} lvss={lvss} lvssin={lvssin}
+ kbond={kbond} lpaddle={lpaddle}
Rsource rfin 0 50
XDUT rfin rfout iref atest pd det_en sel3 sel2 sel1 sel0 vdd vss vss_in nahla_top
Rload rfout 0 50
Ratest atest 0 1meg
Catest atest 0 10p

.control
set num_threads=1
save v(vdd) v(xdut.s1) v(xdut.d1) v(xdut.d2) v(xdut.xcore.d0)
+ v(xdut.xcore.d3) v(xdut.xcore.s3) v(xdut.xcore.vc2) v(xdut.xcore.vc) v(xdut.xcore.vb1) v(xdut.xcore.vb2)

* The transient starts from zero with the supply, so no .op is tried: a
* failed one would silently become a transient of its own
tran 10n 30u 0 20n uic
write op.raw

* Every MOSFET's parameters at the last time point, which is what show
* reports after a transient (to its six digits, against vectors saved
* through a run). altshow gives each device its own block under its full
* name; the default table cuts names to 21 characters.
set altshow
show m : vds vdsat id > op_devices.txt
.endc
.end
