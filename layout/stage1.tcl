# stage1_block: first LNA stage, C_ESD and the first-stage bias replicas

# Paint one rectangle, coordinates in um
proc stage1_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Rectangle with its vias: metal layers from first to last with the cut areas between
proc stage1_stack {first last x1 y1 x2 y2} {
    set metals {locali metal1 metal2 metal3 metal4 metal5}
    set cuts {mcon via1 via2 via3 via4}
    set lo [lsearch $metals $first]
    set hi [lsearch $metals $last]
    for {set i $lo} {$i <= $hi} {incr i} {
        stage1_rect [lindex $metals $i] $x1 $y1 $x2 $y2
    }
    # cut areas sit inside the metal by the largest enclosure of either side
    for {set i $lo} {$i < $hi} {incr i} {
        set inset [lindex {0.06 0.06 0.065 0.065 0.19} $i]
        stage1_rect [lindex $cuts $i] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Place a generated device with its origin at (x, y) um
proc stage1_device {gencell name x y {orient 0} args} {
    box 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$args
    select cell $name
    if {$orient != 0} {
        rotate $orient
    }
    set bb [box values]
    set w [magic::i2u [expr {[lindex $bb 2] - [lindex $bb 0]}]]
    set h [magic::i2u [expr {[lindex $bb 3] - [lindex $bb 1]}]]
    move to [format %.3fum [expr {$x - $w / 2.0}]] [format %.3fum [expr {$y - $h / 2.0}]]
    select clear
}

# Pin label over a rectangle
proc stage1_pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# One row of the M1/M2 array: 50 fingers of 5 um, gate contacted at both finger ends
proc stage1_row {name x y} {
    # Below an L of min_allc (0.26 um) the generator puts the gate contact on
    # one end of each finger only, alternating; min_allc 0 keeps both ends.
    stage1_device sky130_fd_pr__nfet_01v8 $name $x $y 0 w 5 l 0.15 nf 50 min_allc 0

    # Gate bars, top and bottom. The generator's pads of neighbouring fingers
    # sit 0.15 um apart, so poly and li are filled in between them.
    foreach s {1 -1} {
        set p1 [expr {$y + $s * 2.61}]
        set p2 [expr {$y + $s * 2.94}]
        stage1_rect poly [expr {$x - 11.925}] [expr {min($p1, $p2)}] [expr {$x + 11.925}] [expr {max($p1, $p2)}]
        set l1 [expr {$y + $s * 2.69}]
        set l2 [expr {$y + $s * 2.86}]
        stage1_rect locali [expr {$x - 11.925}] [expr {min($l1, $l2)}] [expr {$x + 11.925}] [expr {max($l1, $l2)}]
        set m1 [expr {$y + $s * 2.64}]
        set m2 [expr {$y + $s * 2.96}]
        stage1_rect metal1 [expr {$x - 13.6}] [expr {min($m1, $m2)}] [expr {$x + 13.6}] [expr {max($m1, $m2)}]
        stage1_rect metal2 [expr {$x - 13.6}] [expr {min($m1, $m2)}] [expr {$x + 13.6}] [expr {max($m1, $m2)}]
        set v1 [expr {$y + $s * 2.67}]
        set v2 [expr {$y + $s * 2.93}]
        stage1_rect via1 [expr {$x - 13.57}] [expr {min($v1, $v2)}] [expr {$x + 13.57}] [expr {max($v1, $v2)}]
    }
}

# Via stack from a stripe of a row into the band above (1) or below (-1) the
# row centre. Metal2 covers only that half of the stripe and stops short of
# the gate bar: neighbouring metal2 then belongs to one net, which keeps the
# drain-source and gate-drain coupling of the stripes low.
proc stage1_tap {x y i side} {
    set sx [expr {$x - 12.0 + 0.48 * $i}]
    set a [expr {$y + $side * 0.27}]
    set b [expr {$y + $side * 2.33}]
    set lo [expr {min($a, $b)}]
    set hi [expr {max($a, $b)}]
    stage1_rect metal1 [expr {$sx - 0.13}] $lo [expr {$sx + 0.13}] $hi
    stage1_rect metal2 [expr {$sx - 0.14}] $lo [expr {$sx + 0.14}] $hi
    stage1_rect via1 [expr {$sx - 0.13}] [expr {$lo + 0.03}] [expr {$sx + 0.13}] [expr {$hi - 0.03}]
    stage1_rect via2 [expr {$sx - 0.14}] [expr {$lo + 0.08}] [expr {$sx + 0.14}] [expr {$hi - 0.08}]
}

# P-well strap on a shared ring line of the array
proc stage1_ring_tap {x y} {
    stage1_rect metal1 [expr {$x - 15.6}] [expr {$y - 0.145}] [expr {$x + 15.6}] [expr {$y + 0.145}]
    stage1_rect mcon [expr {$x - 12.1}] [expr {$y - 0.085}] [expr {$x + 12.1}] [expr {$y + 0.085}]
}

# Isolated p-well round a box (M1's p-well): deep n-well under it, and an
# n-well ring of the given width whose inner edge is the box, with an n-tap
# all round and metal1 on its top side. The deep n-well edge lies 1.03 um
# inside the ring's inner edge, as the rules ask; they also ask 0.4 um
# outside it, so the ring must be 1.43 um wide at least.
proc stage1_isolated_well {x1 y1 x2 y2 ring} {
    set inside 1.03
    stage1_rect dnwell [expr {$x1 - $inside}] [expr {$y1 - $inside}] [expr {$x2 + $inside}] [expr {$y2 + $inside}]
    foreach {a b c d} [list \
            [expr {$x1 - $ring}] [expr {$y1 - $ring}] $x1 [expr {$y2 + $ring}] \
            $x2 [expr {$y1 - $ring}] [expr {$x2 + $ring}] [expr {$y2 + $ring}] \
            $x1 [expr {$y1 - $ring}] $x2 $y1 \
            $x1 $y2 $x2 [expr {$y2 + $ring}]] {
        stage1_rect nwell $a $b $c $d
    }

    # n-tap 0.5 um wide along the middle of the ring
    set half [expr {$ring / 2.0}]
    set lo [expr {$x1 - $half - 0.25}]
    set hi [expr {$x2 + $half + 0.25}]
    set bo [expr {$y1 - $half - 0.25}]
    set to [expr {$y2 + $half + 0.25}]
    foreach {a b c d} [list $lo $bo [expr {$lo + 0.5}] $to \
            [expr {$hi - 0.5}] $bo $hi $to \
            $lo $bo $hi [expr {$bo + 0.5}] \
            $lo [expr {$to - 0.5}] $hi $to] {
        stage1_rect nsubdiff $a $b $c $d
        stage1_rect locali $a $b $c $d
    }
    foreach {a b c d} [list [expr {$lo + 0.1}] [expr {$bo + 0.3}] [expr {$lo + 0.4}] [expr {$to - 0.3}] \
            [expr {$hi - 0.4}] [expr {$bo + 0.3}] [expr {$hi - 0.1}] [expr {$to - 0.3}] \
            [expr {$lo + 0.3}] [expr {$bo + 0.1}] [expr {$hi - 0.3}] [expr {$bo + 0.4}] \
            [expr {$lo + 0.3}] [expr {$to - 0.4}] [expr {$hi - 0.3}] [expr {$to - 0.1}]] {
        stage1_rect nsubdiffcont $a $b $c $d
    }
    stage1_rect mcon [expr {$lo + 0.3}] [expr {$to - 0.37}] [expr {$hi - 0.3}] [expr {$to - 0.13}]
}

# Resistor head of a 0.35 um res_high_po at (x, y): its metal1 is 0.25 um
# wide, too narrow for a via1, so a wider pad goes over it
proc stage1_head_pad {x y} {
    stage1_rect metal1 [expr {$x - 0.35}] [expr {$y - 1.0}] [expr {$x + 0.35}] [expr {$y + 1.0}]
}

proc stage1_block {} {
    cellname create stage1_block
    load stage1_block

    # Array: four M1 rows under two M2 rows, each pair of neighbours on a
    # 6.57 um row pitch so that their rings coincide. M1 sits in the
    # isolated p-well and M2 on the substrate, so the n-well ring runs
    # between row 4 and row 5, whose p-wells (3.55 um from the row centre)
    # touch its two edges.
    set xa 44.0
    set pitch 6.57
    set ring 1.43
    for {set k 1} {$k <= 4} {incr k} {
        set y($k) [expr {12.0 + ($k - 1) * $pitch}]
    }
    set y(5) [expr {$y(4) + 3.55 + $ring + 3.55}]
    set y(6) [expr {$y(5) + $pitch}]
    for {set k 1} {$k <= 4} {incr k} {
        stage1_row M1_$k $xa $y($k)
    }
    for {set k 5} {$k <= 6} {incr k} {
        stage1_row M2_$k $xa $y($k)
    }

    # Band taps: even stripes are d0, odd stripes S1 in M1 rows and D1 in M2
    # rows. Each stripe lands on the band of its net above or below the row
    # centre, so that bands alternate d0, S1, d0, S1, d0, D1, d0 upwards.
    for {set k 1} {$k <= 6} {incr k} {
        set evenside [expr {($k % 2) ? -1 : 1}]
        for {set i 0} {$i <= 50} {incr i} {
            if {$i % 2 == 0} {
                stage1_tap $xa $y($k) $i $evenside
            } else {
                stage1_tap $xa $y($k) $i [expr {-$evenside}]
            }
        }
    }

    # Bands on metal3 and metal4
    set band(0) [list [expr {$y(1) - 3.0}] [expr {$y(1) - 0.2}]]
    for {set k 1} {$k <= 5} {incr k} {
        set band($k) [list [expr {$y($k) + 0.2}] [expr {$y([expr {$k + 1}]) - 0.2}]]
    }
    set band(6) [list [expr {$y(6) + 0.2}] [expr {$y(6) + 3.0}]]
    for {set b 0} {$b <= 6} {incr b} {
        lassign $band($b) b1 b2
        set x1 [expr {$xa - 12.4}]
        set x2 [expr {$xa + 12.4}]
        if {$b == 1 || $b == 3} {set x1 [expr {$xa - 17.5}]}
        if {$b % 2 == 0} {set x2 [expr {$xa + 17.5}]}
        stage1_rect metal3 $x1 $b1 $x2 $b2
        if {$b != 6} {
            stage1_rect metal4 $x1 $b1 $x2 $b2
            stage1_rect via3 [expr {$xa - 12.2}] [expr {$b1 + 0.1}] [expr {$xa + 12.2}] [expr {$b2 - 0.1}]
        }
    }

    # S1 spine on the left, d0 spine on the right
    stage1_rect metal3 [expr {$xa - 17.5}] [lindex $band(1) 0] [expr {$xa - 12.8}] [lindex $band(3) 1]
    stage1_rect metal4 [expr {$xa - 17.5}] [lindex $band(1) 0] [expr {$xa - 12.8}] [lindex $band(3) 1]
    stage1_rect metal3 [expr {$xa + 12.8}] [lindex $band(0) 0] [expr {$xa + 17.5}] [lindex $band(6) 1]
    # the d0 spine stays off metal4 above band 4, where D1 rises
    stage1_rect metal4 [expr {$xa + 12.8}] [lindex $band(0) 0] [expr {$xa + 17.5}] [lindex $band(4) 1]
    stage1_rect via3 [expr {$xa + 13.0}] [expr {[lindex $band(0) 0] + 0.1}] [expr {$xa + 17.3}] [expr {[lindex $band(4) 1] - 0.1}]
    stage1_rect via3 [expr {$xa - 17.3}] [expr {[lindex $band(1) 0] + 0.1}] [expr {$xa - 13.0}] [expr {[lindex $band(3) 1] - 0.1}]

    # Gate spines on metal2 at both row ends, tied below the array (G1) and
    # above it (VC) so that every gate bar is fed from both ends. The G1
    # spines and link are wide, since their resistance adds to the gate's.
    set g1lo [expr {$y(1) - 5.6}]
    set g1hi [expr {$y(4) + 2.96}]
    set vclo [expr {$y(5) - 2.96}]
    set vchi [expr {$y(6) + 4.3}]
    stage1_rect metal2 24.5 $g1lo [expr {$xa - 13.0}] $g1hi
    stage1_rect metal2 [expr {$xa + 13.0}] $g1lo [expr {$xa + 17.0}] $g1hi
    stage1_rect metal2 [expr {$xa - 13.6}] $g1lo [expr {$xa + 13.6}] [expr {$g1lo + 1.9}]
    foreach s {-1 1} {
        set x1 [expr {$xa + $s * 13.0}]
        set x2 [expr {$xa + $s * 13.6}]
        stage1_rect metal2 [expr {min($x1, $x2)}] $vclo [expr {max($x1, $x2)}] $vchi
    }
    stage1_rect metal2 [expr {$xa - 13.6}] [expr {$vchi - 0.6}] [expr {$xa + 13.6}] $vchi

    # M1 sits in an isolated p-well on S1. The M1 rows' own p-wells merge
    # into one from 31.165 to 56.835 um and 8.45 to 35.26 um, and the n-well
    # ring goes round that.
    set well_top [expr {$y(4) + 3.55}]
    stage1_isolated_well [expr {$xa - 12.835}] [expr {$y(1) - 3.55}] \
        [expr {$xa + 12.835}] $well_top $ring

    # P-well straps on every ring line, joined by metal1 spines outside the
    # gate spines: S1 for the M1 rows, VSS for the M2 rows. The left S1
    # spine rises to the S1 spine on metal3 just above the G1 spine.
    for {set k 1} {$k <= 6} {incr k} {
        stage1_ring_tap $xa [expr {$y($k) - 3.285}]
    }
    stage1_ring_tap $xa [expr {$y(4) + 3.285}]
    stage1_ring_tap $xa [expr {$y(6) + 3.285}]
    foreach s {-1 1} {
        set x1 [expr {$xa + $s * 14.6}]
        set x2 [expr {$xa + $s * 15.6}]
        stage1_rect metal1 [expr {min($x1, $x2)}] [expr {$y(1) - 3.43}] [expr {max($x1, $x2)}] [expr {$y(4) + 3.43}]
        stage1_rect metal1 [expr {min($x1, $x2)}] [expr {$y(5) - 3.43}] [expr {max($x1, $x2)}] [expr {$y(6) + 3.43}]
    }
    set riser [expr {$y(4) + 3.29}]
    stage1_stack metal1 metal3 [expr {$xa - 15.6}] $riser [expr {$xa - 14.6}] [expr {$riser + 1.5}]
    stage1_rect metal3 [expr {$xa - 17.5}] [lindex $band(3) 1] [expr {$xa - 12.8}] [expr {$riser + 1.5}]

    # M2 rows' VSS spine to the replicas' VSS spine
    stage1_rect metal1 [expr {$xa + 15.6}] [expr {$y(5) - 0.5}] 60.5 [expr {$y(5) + 0.5}]

    # VDD to the ring: metal1 along its top side, then metal2 up past the M2
    # rows and the D1 bar to the head of XR_SH1
    set vdd_y [expr {$well_top + $ring / 2.0}]
    stage1_rect metal1 [expr {$xa - 14.035}] [expr {$vdd_y - 0.3}] 60.0 [expr {$vdd_y + 0.3}]
    stage1_rect via1 59.2 [expr {$vdd_y - 0.15}] 59.8 [expr {$vdd_y + 0.15}]
    stage1_rect metal2 59.0 [expr {$vdd_y - 0.35}] 60.0 93.0
    stage1_rect metal2 59.0 91.5 70.0 93.0

    # S1 strap to the left edge on metal3, metal4 and metal5. From the pin to
    # the spine it is 26.5 um long and 10.8 um wide, 2.45 squares. Metal3 and
    # metal4 at 0.047 ohm/sq and metal5 at 0.0285 ohm/sq in parallel give
    # 0.0129 ohm/sq, so the strap is 0.032 ohm. Band 1 runs straight on from
    # the strap and band 3 comes in through 2.6 squares of spine (0.061 ohm
    # on metal3 and metal4). Each band is 4 squares with its current spread
    # along it, so bands and spine add about 0.025 ohm. The via1 and via2
    # stacks of the 100 source stripes, near 2.3 ohm each, add 0.023 ohm.
    # The source bus is thus about 0.08 ohm from pin to contacts.
    stage1_rect metal3 0 8.6 26.5 18.6
    stage1_rect metal4 0 8.6 26.5 19.4
    stage1_rect via3 0.2 8.8 26.3 18.4
    stage1_rect metal5 0 8.6 26.3 19.4
    stage1_rect via4 0.3 8.8 26.1 19.2

    # C_GS between the S1 strap and the G1 feed; its bottom-plate strip is
    # turned down onto the S1 strap
    stage1_device sky130_fd_pr__cap_mim_m3_1 C_GS 11.0 30.0 90 w 20 l 20

    # G1: top plate of C_GS to the pin and down to the left gate spine
    stage1_rect metal4 0 26.0 2.0 34.0
    stage1_rect metal4 20.0 21.0 26.0 34.0
    stage1_stack metal2 metal4 24.5 19.9 26.0 34.0

    # C_ESD, two metal3 MIMs beside the RFIN and ESD_OUT pins with a metal4
    # MIM stacked on each. The metal4 MIM is turned round to keep its plate
    # off the RFIN strip of the MIM below. Its cap edge sits 1.35 um from
    # that strip, because Magic wants 1.34 um to metal4 that does not
    # surround the cap, and it must still cover the lower top-plate contact.
    stage1_device sky130_fd_pr__cap_mim_m3_1 C_ESD_1 15.7 53.8 0 w 23 l 23
    stage1_device sky130_fd_pr__cap_mim_m3_1 C_ESD_2 15.7 78.8 0 w 23 l 23
    stage1_device sky130_fd_pr__cap_mim_m3_2 C_ESD2_1 13.38 53.8 180 w 23 l 23
    stage1_device sky130_fd_pr__cap_mim_m3_2 C_ESD2_2 13.38 78.8 180 w 23 l 23

    # ESD_OUT plates and strips joined between the units
    stage1_rect metal4 0 42.495 1.2 90.105
    stage1_rect metal4 0.19 65.6 26.68 67.0
    stage1_rect metal5 0.08 65.6 1.68 67.0

    # RFIN on metal4 and metal5 down the right side and across the top. The
    # top bar's metal4 stays 1.4 um above the upper metal4 MIM for the same
    # Magic rule.
    stage1_rect metal4 27.63 42.16 29.63 96.0
    stage1_rect metal5 26.0 42.38 29.63 96.0
    stage1_rect via4 27.82 42.57 29.44 95.81
    stage1_rect metal4 0 91.7 27.63 96.0
    stage1_rect metal4 0 91.2 2.0 91.7
    stage1_rect metal5 3.36 90.0 27.63 96.0
    stage1_rect metal5 0 92.4 3.36 96.0
    stage1_rect via4 0.19 92.59 26.6 95.81

    # VC from its pin to MN_2R's gate, to C_VC1's top plate and on metal3
    # over the d0 spine to the array's right gate spine
    set vc_y [expr {$y(6) + 3.7}]
    stage1_stack metal2 metal4 62.2 [expr {$y(5) - 0.78}] 63.8 [expr {$y(5) + 3.02}]
    stage1_rect metal4 62.0 0 64.0 [expr {$vc_y + 1.0}]
    stage1_rect metal4 62.0 $vc_y 77.6 [expr {$vc_y + 1.0}]
    stage1_stack metal3 metal4 62.0 $vc_y 64.0 [expr {$vc_y + 1.0}]
    stage1_rect metal3 57.0 $vc_y 64.0 [expr {$vc_y + 1.0}]
    stage1_stack metal2 metal3 57.0 $vc_y 58.0 [expr {$vc_y + 1.0}]

    # C_VB1 below C_VC1 at the right edge. C_VB1's bottom plate goes to an
    # S1 bar, C_VC1's to a VSS bar that a metal4 strip beside the S1 bar
    # brings up from the VSS bus.
    stage1_device sky130_fd_pr__cap_mim_m3_1 C_VB1 93.0 21.0 0 w 30 l 30
    stage1_device sky130_fd_pr__cap_mim_m3_1 C_VC1 93.0 52.8 0 w 30 l 30
    stage1_rect metal4 108.4 5.0 110.0 36.3
    stage1_rect metal4 108.4 37.5 112.0 67.7
    stage1_rect metal4 110.4 0 112.0 37.5
    stage1_stack metal3 metal4 110.4 0 112.0 4.0

    # S1 to the bar on metal5 from band 1. The strap is kept narrow and
    # meets band 1 only near the array's right end, since it crosses the d0
    # spine and runs beside the d0 bands.
    stage1_rect metal5 50.0 13.3 110.0 17.3
    stage1_rect via4 50.2 13.5 56.2 17.1
    stage1_rect via4 108.6 13.5 109.8 17.1

    # VSS bus along the bottom edge
    stage1_rect metal3 27.5 0 112.0 4.0

    # XR_B1 under the array, from the G1 link to vb1_filtered
    stage1_device sky130_fd_pr__res_high_po_0p69 XR_B1 44.0 5.4 90 l 8.66
    stage1_rect via1 37.8 5.135 39.5 5.665
    stage1_rect metal2 37.7 5.0 39.6 8.3
    stage1_rect via1 48.45 5.135 50.2 5.665
    stage1_rect metal2 48.35 4.9 65.6 5.9

    # VB1 from its pin to MN_2R's drain and to XR_FVB1
    stage1_rect metal4 72.0 0 84.0 2.0
    stage1_rect metal4 72.0 0 74.0 6.6
    stage1_stack metal2 metal4 72.0 4.6 74.0 6.6
    stage1_rect metal2 68.4 4.9 75.65 5.9
    stage1_device sky130_fd_pr__res_high_po_0p35 XR_FVB1 75.3 12.0 0 l 9.5
    stage1_head_pad 75.3 6.25
    stage1_rect via1 75.15 5.35 75.45 7.15
    stage1_rect metal2 74.95 4.9 75.65 7.25

    # vb1_filtered from XR_FVB1 and XR_B1 to C_VB1's top plate
    stage1_head_pad 75.3 17.75
    stage1_stack metal1 metal4 74.95 16.75 75.65 18.75
    stage1_rect metal2 64.6 4.9 65.6 19.0
    stage1_stack metal2 metal4 64.6 16.0 66.2 19.0
    stage1_rect metal4 64.6 16.0 77.6 19.0

    # Replicas beside their stage devices, same 5 um fingers, a dummy at each end
    set yr1 $y(2)
    set yr2 $y(5)
    stage1_device sky130_fd_pr__nfet_01v8 MN_1R 69.0 $yr1 0 w 5 l 0.15 nf 2 min_allc 0
    stage1_device sky130_fd_pr__nfet_01v8 MN_1R_DL 67.16 $yr1 0 w 5 l 0.15 nf 1
    stage1_device sky130_fd_pr__nfet_01v8 MN_1R_DR 70.84 $yr1 0 w 5 l 0.15 nf 1
    stage1_device sky130_fd_pr__nfet_01v8 MN_2R 68.78 $yr2 0 w 5 l 0.15 nf 1
    stage1_device sky130_fd_pr__nfet_01v8 MN_2R_DL 67.2 $yr2 0 w 5 l 0.15 nf 1
    stage1_device sky130_fd_pr__nfet_01v8 MN_2R_DR 70.36 $yr2 0 w 5 l 0.15 nf 1

    # Dummies, every terminal on VSS
    foreach {cx cy} [list 67.16 $yr1 70.84 $yr1 67.2 $yr2 70.36 $yr2] {
        stage1_rect metal1 [expr {$cx - 0.34}] [expr {$cy - 2.96}] [expr {$cx + 0.34}] [expr {$cy + 2.96}]
        stage1_rect metal1 [expr {$cx - 0.905}] [expr {$cy - 0.5}] [expr {$cx + 0.905}] [expr {$cy + 0.5}]
        foreach s {-1 1} {
            set r1 [expr {$cx + $s * 0.705}]
            set r2 [expr {$cx + $s * 0.875}]
            stage1_rect metal1 [expr {min($r1, $r2) - 0.03}] [expr {$cy - 1.56}] [expr {max($r1, $r2) + 0.03}] [expr {$cy + 1.56}]
            stage1_rect mcon [expr {min($r1, $r2)}] [expr {$cy - 1.5}] [expr {max($r1, $r2)}] [expr {$cy + 1.5}]
        }
    }
    # Replica rings to a VSS spine of their own, down to the VSS bus
    stage1_rect metal1 60.5 0.6 61.5 [expr {$yr2 + 0.5}]
    stage1_stack metal1 metal3 60.5 0.6 61.5 3.4
    stage1_rect metal1 60.5 [expr {$yr1 - 0.5}] 66.5 [expr {$yr1 + 0.5}]
    stage1_rect metal1 60.5 [expr {$yr2 - 0.5}] 66.5 [expr {$yr2 + 0.5}]

    # MN_1R: outer stripes to the ring, middle stripe (mid1) and gate bars
    stage1_rect metal1 67.835 [expr {$yr1 - 0.5}] 68.635 [expr {$yr1 + 0.5}]
    stage1_rect metal1 69.365 [expr {$yr1 - 0.5}] 70.165 [expr {$yr1 + 0.5}]
    foreach s {1 -1} {
        set p1 [expr {$yr1 + $s * 2.61}]
        set p2 [expr {$yr1 + $s * 2.94}]
        stage1_rect poly 68.595 [expr {min($p1, $p2)}] 69.405 [expr {max($p1, $p2)}]
        set l1 [expr {$yr1 + $s * 2.69}]
        set l2 [expr {$yr1 + $s * 2.86}]
        stage1_rect locali 68.595 [expr {min($l1, $l2)}] 69.405 [expr {max($l1, $l2)}]
        set m1 [expr {$yr1 + $s * 2.64}]
        set m2 [expr {$yr1 + $s * 2.96}]
        stage1_rect metal1 68.37 [expr {min($m1, $m2)}] 69.405 [expr {max($m1, $m2)}]
        set v1 [expr {$yr1 + $s * 2.67}]
        set v2 [expr {$yr1 + $s * 2.93}]
        stage1_rect via1 68.4 [expr {min($v1, $v2)}] 68.69 [expr {max($v1, $v2)}]
    }
    stage1_rect metal1 68.87 [expr {$yr1 - 2.48}] 69.13 [expr {$yr1 + 2.48}]
    stage1_rect via1 68.87 [expr {$yr1 - 2.45}] 69.13 [expr {$yr1 + 2.45}]

    # MN_2R: drain (VB1) on the left stripe, source (mid1) on the right
    foreach sx {68.56 69.0} {
        stage1_rect metal1 [expr {$sx - 0.13}] [expr {$yr2 - 2.48}] [expr {$sx + 0.13}] [expr {$yr2 + 2.48}]
        stage1_rect via1 [expr {$sx - 0.13}] [expr {$yr2 - 2.45}] [expr {$sx + 0.13}] [expr {$yr2 + 2.45}]
    }
    stage1_rect metal1 68.6 [expr {$yr2 + 2.64}] 68.96 [expr {$yr2 + 2.96}]
    stage1_rect metal1 68.6 [expr {$yr2 - 2.96}] 68.96 [expr {$yr2 - 2.64}]
    stage1_rect via1 68.63 [expr {$yr2 + 2.67}] 68.93 [expr {$yr2 + 2.93}]
    stage1_rect metal2 63.0 [expr {$yr2 + 2.64}] 68.96 [expr {$yr2 + 2.96}]

    # VB1 and mid1 verticals on metal2
    stage1_rect metal2 68.4 4.9 68.69 [expr {$yr2 + 2.48}]
    stage1_rect metal2 68.87 [expr {$yr1 - 2.48}] 69.13 [expr {$yr2 + 2.48}]

    # D1 from band 5 up over band 6 and across to its pin
    set d1_top [expr {$y(6) + 5.15}]
    stage1_rect metal4 [expr {$xa - 12.4}] [lindex $band(5) 0] [expr {$xa + 12.4}] $d1_top
    stage1_rect metal4 46.4 $d1_top 56.4 79.0
    stage1_rect metal4 46.4 69.0 105.0 79.0
    stage1_rect metal5 46.4 69.0 105.0 79.0
    stage1_rect via4 46.6 69.2 104.8 78.8
    stage1_rect metal5 89.0 69.0 105.0 96.0

    # XR_SH1 above the D1 bar
    stage1_device sky130_fd_pr__res_high_po_1p41 XR_SH1 70.0 87.0 0 l 0.94
    stage1_rect via1 69.5 84.7 70.5 86.35
    stage1_rect metal2 69.4 76.0 70.6 86.45
    stage1_stack metal2 metal4 69.4 76.0 70.6 78.5
    stage1_rect via1 69.5 87.65 70.5 89.3
    stage1_rect metal2 69.4 87.55 70.6 93.0
    stage1_stack metal2 metal4 69.0 92.0 71.0 94.0
    stage1_rect metal4 69.0 92.0 71.0 96.0

    # Pins
    stage1_pin RFIN metal4 0 91.2 2.0 96.0
    stage1_pin ESD_OUT metal4 0 44.0 1.2 89.0
    stage1_pin G1 metal4 0 26.0 2.0 34.0
    stage1_pin S1 metal4 0 8.6 2.0 19.4
    stage1_pin D1 metal5 89.0 94.0 105.0 96.0
    stage1_pin VDD metal4 69.0 94.0 71.0 96.0
    stage1_pin VB1 metal4 80.0 0 84.0 2.0
    stage1_pin VC metal4 62.0 0 64.0 2.0
    stage1_pin VSS metal3 28.0 0 58.0 4.0
    select clear
}
