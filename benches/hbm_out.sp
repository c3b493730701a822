NAHLA 2 kV human-body-model zaps from RFOUT to VSS and to VDD, unpowered
.include ../spice/nahla_top.spice
.include ../spice/package.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vzap=2000 to_vdd=0

* Testers: 100 pF charged to the zap voltage, 1.5 kohm, and 5.8 uH for a
* 10 ns rise of the current from 10 to 90 percent. The first returns to
* board ground for the zaps to VSS, the second to the board side of the
* VDD bond for the zaps to VDD. The idle one is left uncharged on RFOUT
* through 1 Tohm, which opens it and still gives its nodes a DC path.
Chbm charged 0 100p ic={vzap*(1-to_vdd)}
Lhbm charged series 5.8u
Rhbm series rfout {1.5k+to_vdd*1e12}
Chbm_vdd charged_vdd vdd_board 100p ic={vzap*to_vdd}
Lhbm_vdd charged_vdd series_vdd 5.8u
Rhbm_vdd series_vdd rfout {1.5k+(1-to_vdd)*1e12}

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
Rin rfin 0 50
Ratest atest 0 1meg
Catest atest 0 10p

* Resistor currents are saved for rf.hbm_figures, which finds the core's
* resistors on the zap's path in the netlist
.options savecurrents

.control
set num_threads=1
define swing(a, b) vecmax(abs(a - b))
define larger(a, b) (a + b + abs(a - b)) / 2

* Positive zap, then negative
set polarity = pos
foreach zap 2000 -2000
  alterparam vzap=$zap
  reset
  tran 0.1n 600n 0 0.2n uic
  write hbm_out_{$polarity}.raw

  * Thin-oxide devices that the zap reaches
  let m4_vds_{$polarity}_v = swing(v(xdut.d2), v(xdut.xcore.d3))
  let m4_vdg_{$polarity}_v = swing(v(xdut.d2), v(xdut.xcore.vc2))
  let m3_vds_{$polarity}_v = swing(v(xdut.xcore.d3), v(xdut.xcore.s3))
  let det_vgs_{$polarity}_v = swing(v(xdut.xcore.bias_block_0.rfg), v(vss))
  let det_vgd_{$polarity}_v = swing(v(xdut.xcore.bias_block_0.rfg), v(xdut.xcore.bias_block_0.mir))
  let det_switch_vdg_{$polarity}_v = swing(v(xdut.xcore.bias_block_0.rfg), v(xdut.xcore.en_b))
  let det_twin_vgs_{$polarity}_v = swing(v(xdut.xcore.vbd), v(vss))
  let rail_{$polarity}_v = swing(v(vdd), v(vss))
  print m4_vds_{$polarity}_v m4_vdg_{$polarity}_v m3_vds_{$polarity}_v det_vgs_{$polarity}_v
  print det_vgd_{$polarity}_v det_switch_vdg_{$polarity}_v det_twin_vgs_{$polarity}_v rail_{$polarity}_v

  * Pad, coils and bond
  let rfout_{$polarity}_v = swing(v(rfout), v(vss))
  let zap_{$polarity}_ma = 1e3 * vecmax(abs(i(lhbm)))
  let l_out_{$polarity}_ma = 1e3 * vecmax(abs(i(l.xdut.xl_out.l1)))
  let l_d2_{$polarity}_ma = 1e3 * vecmax(abs(i(l.xdut.xl_d2.l1)))
  let l_vss_{$polarity}_ma = 1e3 * vecmax(abs(i(l.xpkg.l_vss)))
  print rfout_{$polarity}_v zap_{$polarity}_ma l_out_{$polarity}_ma l_d2_{$polarity}_ma l_vss_{$polarity}_ma
  set polarity = neg
end

* Zaps from RFOUT to VDD, positive then negative. Only the zaps to VSS
* leave raw files, for rf.hbm_figures.
alterparam to_vdd=1
set polarity = pos
foreach zap 2000 -2000
  alterparam vzap=$zap
  reset
  tran 0.1n 600n 0 0.2n uic
  let m4_vds_vdd_{$polarity}_v = swing(v(xdut.d2), v(xdut.xcore.d3))
  let m4_vdg_vdd_{$polarity}_v = swing(v(xdut.d2), v(xdut.xcore.vc2))
  let m3_vds_vdd_{$polarity}_v = swing(v(xdut.xcore.d3), v(xdut.xcore.s3))
  let det_vgs_vdd_{$polarity}_v = swing(v(xdut.xcore.bias_block_0.rfg), v(vss))
  let det_vgd_vdd_{$polarity}_v = swing(v(xdut.xcore.bias_block_0.rfg), v(xdut.xcore.bias_block_0.mir))
  let det_switch_vdg_vdd_{$polarity}_v = swing(v(xdut.xcore.bias_block_0.rfg), v(xdut.xcore.en_b))
  let det_twin_vgs_vdd_{$polarity}_v = swing(v(xdut.xcore.vbd), v(vss))
  let rail_vdd_{$polarity}_v = swing(v(vdd), v(vss))
  print m4_vds_vdd_{$polarity}_v m4_vdg_vdd_{$polarity}_v m3_vds_vdd_{$polarity}_v det_vgs_vdd_{$polarity}_v
  print det_vgd_vdd_{$polarity}_v det_switch_vdg_vdd_{$polarity}_v det_twin_vgs_vdd_{$polarity}_v rail_vdd_{$polarity}_v

  * Pad to VDD, coils and bonds
  let rfout_vdd_{$polarity}_v = swing(v(rfout), v(vdd))
  let zap_vdd_{$polarity}_ma = 1e3 * vecmax(abs(i(lhbm_vdd)))
  let l_out_vdd_{$polarity}_ma = 1e3 * vecmax(abs(i(l.xdut.xl_out.l1)))
  let l_d2_vdd_{$polarity}_ma = 1e3 * vecmax(abs(i(l.xdut.xl_d2.l1)))
  let l_vss_vdd_{$polarity}_ma = 1e3 * vecmax(abs(i(l.xpkg.l_vss)))
  let l_vdd_vdd_{$polarity}_ma = 1e3 * vecmax(abs(i(l.xpkg.l_vdd)))
  print rfout_vdd_{$polarity}_v zap_vdd_{$polarity}_ma l_out_vdd_{$polarity}_ma l_d2_vdd_{$polarity}_ma
  print l_vss_vdd_{$polarity}_ma l_vdd_vdd_{$polarity}_ma
  set polarity = neg
end

* Each device's peak over both polarities of each zap, and the worst of
* them. The four transient plots run VSS positive and negative, then VDD
* positive and negative.
let out_peak_v = 0
foreach device m4_vds m4_vdg m3_vds det_vgs det_vgd det_switch_vdg det_twin_vgs rail
  let {$device}_peak_v = larger(tran1.{$device}_pos_v, tran2.{$device}_neg_v)
  let {$device}_vdd_peak_v = larger(tran3.{$device}_vdd_pos_v, tran4.{$device}_vdd_neg_v)
  let out_peak_v = larger(out_peak_v, larger({$device}_peak_v, {$device}_vdd_peak_v))
  print {$device}_peak_v {$device}_vdd_peak_v
end
print out_peak_v
.endc
.end
