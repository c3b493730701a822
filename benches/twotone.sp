NAHLA two-tone intermodulation at four tone pairs in and below the band, package in place
.include ../spice/nahla_top.spice
.include ../spice/package.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* Available power of each tone from 50 ohm, and its EMF amplitude
.param pin_dbm=-40 f1=2.440e9 f2=2.445e9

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

Vtone1 tone1 0 SIN(0 {sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))} {f1})
Vtone2 tone2 tone1 SIN(0 {sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))} {f2})
Rsource tone2 rfin 50

* Package: bonds on VDD, VSS and VSS_IN, the coupled down-bonds on the
* paddle, source and load on board ground
.param lvdd=1n lvss=0.3n lvssin=0.5n kbond=0.3 lpaddle=0.05n
XPKG vdd_board vdd vss vss_in 0 package lvdd={lvdd} lvss={lvss} lvssin={lvssin}
+ kbond={kbond} lpaddle={lpaddle}
XDUT rfin rfout iref atest pd det_en sel3 sel2 sel1 sel0 vdd vss vss_in nahla_top
Rload rfout 0 50
Ratest atest 0 1meg
Catest atest 0 10p

.control
set num_threads=1
save v(rfout) v(tone2)

* Each pair settles for 60 ns, then a record of 200 ns, a whole number of
* periods of both tones and of their 5 MHz spacing
tran 2p 260n 60n 2p
linearize v(rfout) v(tone2)
write twotone.raw v(rfout) v(tone2)

* The band edges, then a pair below the band. reset reloads the circuit
* with the new tones, so every pair starts from its own operating point.
alterparam f1=2.400e9
alterparam f2=2.405e9
reset
tran 2p 260n 60n 2p
linearize v(rfout) v(tone2)
write twotone_2g4.raw v(rfout) v(tone2)

alterparam f1=2.475e9
alterparam f2=2.480e9
reset
tran 2p 260n 60n 2p
linearize v(rfout) v(tone2)
write twotone_2g475.raw v(rfout) v(tone2)

alterparam f1=1.900e9
alterparam f2=1.905e9
reset
tran 2p 260n 60n 2p
linearize v(rfout) v(tone2)
write twotone_1g9.raw v(rfout) v(tone2)
.endc
.end
