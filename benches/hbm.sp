NAHLA 2 kV human-body-model zaps from RFIN to VSS and to VDD, unpowered
.include ../spice/nahla_top.spice
.include ../spice/package.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vzap=2000 to_vdd=0

* Testers: 100 pF charged to the zap voltage, 1.5 kohm, and 5.8 uH for a
* 10 ns rise of the current from 10 to 90 percent. The first returns to
* board ground for the zaps to VSS, the second to the board side of the
* VDD bond for the zaps to VDD. The idle one is left uncharged on RFIN
* through 1 Tohm, which opens it and still gives its nodes a DC path.
Chbm charged 0 100p ic={vzap*(1-to_vdd)}
Lhbm charged series 5.8u
Rhbm series rfin {1.5k+to_vdd*1e12}
Chbm_vdd charged_vdd vdd_board 100p ic={vzap*to_vdd}
Lhbm_vdd charged_vdd series_vdd 5.8u
Rhbm_vdd series_vdd rfin {1.5k+(1-to_vdd)*1e12}

* VDD is not driven. The megohm keeps the board supply defined for the
* solver and stands in for a supply that is switched off. In a zap to VDD
* it is the solver's DC path from the tester to board ground and nothing
* more, so the VSS and VSS_IN pins float as in the standard's
* pin-to-supply zap.
Rvdd vdd_board 0 1meg
Riref iref 0 10meg
Rpd pd 0 1k
Rdet det_en 0 1k
Rsel3 sel3 0 1k
Rsel2 sel2 0 1k
Rsel1 sel1 0 1k
Rsel0 sel0 0 1k

* Package: the grounds stay bonded to the board, which floats in a zap to
* VDD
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
+ i(lhbm_vdd) v(xdut.d1) v(xdut.xcore.d0) v(xdut.xcore.vc) l.xpkg.l_vdd#branch
define swing(a, b) vecmax(abs(a - b))
define larger(a, b) (a + b + abs(a - b)) / 2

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

* Zaps from RFIN to VDD, positive then negative
alterparam to_vdd=1
set polarity = pos
foreach zap 2000 -2000
  alterparam vzap=$zap
  reset
  tran 0.1n 600n 0 0.2n uic
  let m1_vgs_vdd_{$polarity}_v = swing(v(xdut.g1), v(xdut.s1))
  let m2_vds_vdd_{$polarity}_v = swing(v(xdut.d1), v(xdut.xcore.d0))
  let m2_vdg_vdd_{$polarity}_v = swing(v(xdut.d1), v(xdut.xcore.vc))
  let m2_vgs_vdd_{$polarity}_v = swing(v(xdut.xcore.vc), v(xdut.xcore.d0))
  print m1_vgs_vdd_{$polarity}_v m2_vds_vdd_{$polarity}_v m2_vdg_vdd_{$polarity}_v m2_vgs_vdd_{$polarity}_v

  * Pad to VDD, and the zap's current in the tester and the VDD bond
  let rfin_vdd_{$polarity}_v = swing(v(rfin), v(vdd))
  let zap_vdd_{$polarity}_ma = 1e3 * vecmax(abs(i(lhbm_vdd)))
  let l_vdd_vdd_{$polarity}_ma = 1e3 * vecmax(abs(l.xpkg.l_vdd#branch))
  print rfin_vdd_{$polarity}_v zap_vdd_{$polarity}_ma l_vdd_vdd_{$polarity}_ma
  set polarity = neg
end

* Peaks over both polarities of the zap to VDD, in the third and fourth
* transient plots
foreach device m1_vgs m2_vds m2_vdg m2_vgs
  let {$device}_vdd_peak_v = larger(tran3.{$device}_vdd_pos_v, tran4.{$device}_vdd_neg_v)
  print {$device}_vdd_peak_v
end
.endc
.end
