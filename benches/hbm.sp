NAHLA 2 kV human-body-model zap from RFIN to VSS, unpowered
.include ../spice/nahla_top.spice
.include ../spice/package.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vzap=2000

* Tester: 100 pF charged to the zap voltage, 1.5 kohm, and 5.8 uH for a
* 10 ns rise of the current from 10 to 90 percent
Chbm charged 0 100p ic={vzap}
Lhbm charged series 5.8u
Rhbm series rfin 1.5k

* VDD is not driven. The megohm keeps the board supply defined for the
* solver and stands in for a supply that is switched off.
Rvdd vdd_board 0 1meg
Riref iref 0 10meg
Rpd pd 0 1k
Rdet det_en 0 1k
Rsel3 sel3 0 1k
Rsel2 sel2 0 1k
Rsel1 sel1 0 1k
Rsel0 sel0 0 1k

* Package: the grounds stay bonded to the board
.param lvdd=1n lvss=0.3n lvssin=0.5n kbond=0.3 lpaddle=0.05n
XPKG vdd_board vdd vss vss_in 0 package lvdd={lvdd} lvss={lvss} lvssin={lvssin}
+ kbond={kbond} lpaddle={lpaddle}
XDUT rfin rfout iref atest pd det_en sel3 sel2 sel1 sel0 vdd vss vss_in nahla_top
Rout rfout 0 50
Ratest atest 0 1meg
Catest atest 0 10p

.control
set num_threads=1
save v(rfin) v(xdut.g1) v(xdut.s1) v(vdd) i(lhbm)

* Positive zap
tran 0.1n 600n 0 0.2n uic
let vgs = v(xdut.g1) - v(xdut.s1)
meas tran gate_max_pos max vgs
meas tran gate_min_pos min vgs
meas tran pad_max_pos max v(rfin)
meas tran vdd_max_pos max v(vdd)
meas tran current_peak_pos max i(lhbm)
meas tran rise_pos trig i(lhbm) val=0.133 rise=1 targ i(lhbm) val=1.2 rise=1

* Negative zap
alterparam vzap=-2000
reset
tran 0.1n 600n 0 0.2n uic
let vgs = v(xdut.g1) - v(xdut.s1)
meas tran gate_max_neg max vgs
meas tran gate_min_neg min vgs
meas tran pad_min_neg min v(rfin)
meas tran vdd_min_neg min v(vdd)
meas tran current_peak_neg min i(lhbm)

* The positive zap's measures stay in the first transient plot
let peaks = vector(4)
let peaks[0] = abs(tran1.gate_max_pos)
let peaks[1] = abs(tran1.gate_min_pos)
let peaks[2] = abs(gate_max_neg)
let peaks[3] = abs(gate_min_neg)
let vgs_peak_v = vecmax(peaks)
print vgs_peak_v
.endc
.end
