# stage2_block: second stage (M3, M4, R_S3, C12, C_TAP, C_OUT) with its bias replicas

# Coordinates are in um and snapped to the 5 nm grid.
proc stage2_um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc stage2_box {x1 y1 x2 y2} {
    box [stage2_um $x1] [stage2_um $y1] [stage2_um $x2] [stage2_um $y2]
}

proc stage2_rect {layer x1 y1 x2 y2} {
    stage2_box $x1 $y1 $x2 $y2
    paint $layer
}

# One via with both metals grown around it, so every enclosure rule holds
proc stage2_via {via x1 y1 x2 y2} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    set grow [dict get {via1 0.06 via2 0.06 via3 0.07 via4 0.14} $via]
    foreach metal [dict get $metals $via] {
        stage2_rect $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    stage2_rect $via $x1 $y1 $x2 $y2
}

# Vias from metal1 up to the named top via, all on one footprint
proc stage2_stack {top x1 y1 x2 y2} {
    foreach via {via1 via2 via3 via4} {
        stage2_via $via $x1 $y1 $x2 $y2
        if {$via eq $top} {
            break
        }
    }
}

proc stage2_pin {name layer x1 y1 x2 y2} {
    stage2_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Kit device with the lower left of its bounding box at x, y
proc stage2_device {name device x y args} {
    stage2_box $x $y $x $y
    magic::gencell sky130::$device $name {*}$args
}

# MIM cap turned over, so its bottom-plate strip is on the left
proc stage2_cap_flipped {name x y size} {
    stage2_device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $size l $size
    select cell $name
    sideways
    select clear
}

# Metal on one row of 5 um nfet fingers: widened stripes, via1 and metal2
# down or up to the given levels (low, high), for stripes from first by step
proc stage2_stripes {left ycenter first count step low high} {
    for {set index $first} {$index < $count} {incr index $step} {
        set x [expr {$left + 0.57 + 0.48 * $index}]
        stage2_rect metal1 [expr {$x - 0.13}] [expr {$ycenter - 2.5}] \
            [expr {$x + 0.13}] [expr {$ycenter + 2.5}]
        stage2_rect metal2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
        stage2_rect via1 [expr {$x - 0.13}] [expr {$ycenter - 2.4}] \
            [expr {$x + 0.13}] [expr {$ycenter + 2.4}]
    }
}

# Gate bars above and below a row of span um, joined by a strap on the left
proc stage2_gates {left ycenter span} {
    stage2_rect metal1 [expr {$left - 1.4}] [expr {$ycenter + 2.66}] \
        [expr {$left + $span + 0.5}] [expr {$ycenter + 3.5}]
    stage2_rect metal1 [expr {$left - 1.4}] [expr {$ycenter - 3.0}] \
        [expr {$left + $span + 0.5}] [expr {$ycenter - 2.66}]
    stage2_rect metal1 [expr {$left - 1.4}] [expr {$ycenter - 3.0}] \
        [expr {$left - 0.3}] [expr {$ycenter + 3.5}]
}

# Dummy nfet: gate, drain and source strapped to the ring's VSS metal1
proc stage2_dummy {xcenter ycenter} {
    stage2_rect metal1 [expr {$xcenter - 0.335}] [expr {$ycenter - 3.4}] \
        [expr {$xcenter + 0.335}] [expr {$ycenter + 2.89}]
}

proc stage2_block {} {
    load stage2_block
    box 0 0 0 0

    # Floorplan: 90 fingers of 0.48 um pitch a row, then dummy, replica,
    # dummy; the resistor array under M3 and on past its left end, so that
    # R_S3R lies under the replicas
    set left 40.0
    set row3 50.0
    set row4 60.57
    set fingers 90
    set span [expr {0.48 * $fingers}]
    set replica [expr {$left + $span + 3.51}]
    set dummy_a [expr {$left + $span + 1.93}]
    set dummy_b [expr {$left + $span + 5.09}]
    set units 35
    set shunts 30
    set unit0 [expr {$left - 13.68}]
    set array_y 42.07
    set unit_last [expr {$unit0 + 1.89 * ($units - 1)}]
    set tie_x0 [expr {$unit_last + 1.59}]
    set tie_x1 [expr {$unit_last + 2.19}]

    # Bias decoupling caps, bottom plates on the VSS bus
    stage2_device XC_VB2 sky130_fd_pr__cap_mim_m3_1 2 5 w 30 l 30
    stage2_device XC_VC2 sky130_fd_pr__cap_mim_m3_1 37 5 w 30 l 30

    # Interstage cap, two units with their bottom plates towards D1, above
    # C_TAP, whose bottom plate sits on the VSS strip along the top of C_VB2
    stage2_cap_flipped XC12a 4 54.5 11.7
    stage2_cap_flipped XC12b 4 68.2 11.7
    stage2_cap_flipped XC_TAP 4.5 37.8 14.7

    # Output cap, bottom plate towards D2
    stage2_cap_flipped XC_OUT 85 65.5 19

    # Source resistor array: dummy, R_S3 (30), R_S3R (3), dummy
    stage2_device XR_S3 sky130_fd_pr__res_high_po_1p41 \
        [expr {$unit0 - 1.27}] [expr {$array_y - 4.07}] \
        w 1.41 l 2.85 nx $units viagb 100

    # M3 and M4 rows: the stage device, dummy, replica, dummy in one shared ring
    foreach {row stage} [list $row3 3 $row4 4] {
        set y [expr {$row - 3.285}]
        stage2_device XM$stage sky130_fd_pr__nfet_01v8 $left $y \
            w 5 l 0.15 nf $fingers viagb 100
        foreach {name x} [list XD${stage}a $dummy_a XMN_${stage}R $replica XD${stage}b $dummy_b] {
            stage2_device $name sky130_fd_pr__nfet_01v8 [expr {$x - 0.79}] $y \
                w 5 l 0.15 nf 1 viagb 100
        }
    }

    # Single resistors, no rings (the substrate is tied at the rows)
    stage2_device XR_B2 sky130_fd_pr__res_high_po_0p69 22.7 39.09 \
        w 0.69 l 8.66 guard 0
    stage2_device XR_SH2 sky130_fd_pr__res_high_po_5p73 68.135 69.61 \
        w 5.73 l 1.67 guard 0

    # VSS bus along the bottom edge
    stage2_rect metal3 0 0 103 5

    # Ring bottoms of both rows as one VSS strip each
    foreach row [list $row3 $row4] {
        stage2_rect metal1 [expr {$left - 0.085}] [expr {$row - 3.4}] $tie_x1 [expr {$row - 3.17}]
        stage2_dummy $dummy_a $row
        stage2_dummy $dummy_b $row
    }

    # Lower gate pads of the replicas, grown to the minimum metal1 area
    foreach row [list $row3 $row4] {
        stage2_rect metal1 [expr {$replica - 0.145}] [expr {$row - 3.0}] \
            [expr {$replica + 0.145}] [expr {$row - 2.66}]
    }

    # Rows and array rings tied together at the right end
    stage2_rect metal1 $tie_x0 35.8 $tie_x1 [expr {$row4 - 3.17}]

    # M3: sources down to s3, drains up to d3
    set stripes [expr {$fingers + 1}]
    stage2_gates $left $row3 $span
    stage2_stripes $left $row3 0 $stripes 2 43.5 [expr {$row3 + 2.47}]
    stage2_stripes $left $row3 1 $stripes 2 [expr {$row3 - 2.47}] [expr {$row3 + 2.9}]

    # M4: sources down to d3, drains up to D2
    stage2_gates $left $row4 $span
    stage2_stripes $left $row4 0 $stripes 2 [expr {$row4 - 2.9}] [expr {$row4 + 2.47}]
    stage2_stripes $left $row4 1 $stripes 2 [expr {$row4 - 2.47}] [expr {$row4 + 2.9}]

    # s3, d3 and D2 bars
    set bar_right [expr {$left + $span + 0.7}]
    stage2_rect metal2 [expr {$left + 0.44}] 43.5 $bar_right [expr {$row3 - 2.9}]
    stage2_rect metal2 [expr {$left + 0.44}] [expr {$row3 + 2.9}] $bar_right [expr {$row4 - 2.9}]
    stage2_rect metal2 [expr {$left + 0.44}] [expr {$row4 + 2.9}] $bar_right [expr {$row4 + 7.0}]

    # Resistor pads
    set pad_bottom_low [expr {$array_y - 3.475}]
    set pad_bottom_high [expr {$array_y - 1.37}]
    set pad_top_low [expr {$array_y + 1.37}]
    set pad_top_high [expr {$array_y + 3.475}]

    # R_S3 tops to the s3 bar, short and wide
    stage2_rect metal2 [expr {$unit0 + 1.29}] 43.5 [expr {$left + 0.44}] [expr {$row3 - 2.9}]
    for {set unit 1} {$unit <= $shunts} {incr unit} {
        set x [expr {$unit0 + 1.89 * $unit}]
        stage2_rect via1 [expr {$x - 0.5}] [expr {$pad_top_low + 0.16}] \
            [expr {$x + 0.5}] [expr {$pad_top_high - 0.145}]
    }

    # VSS ends: R_S3 bottoms, R_S3R3 bottom and both dummies, down to the strip
    for {set unit 0} {$unit < $units} {incr unit} {
        if {$unit > $shunts && $unit < $units - 2} {
            continue
        }
        set x [expr {$unit0 + 1.89 * $unit}]
        stage2_rect metal1 [expr {$x - 0.655}] 37.9 [expr {$x + 0.655}] $pad_bottom_high
    }
    foreach unit [list 0 [expr {$units - 1}]] {
        set x [expr {$unit0 + 1.89 * $unit}]
        stage2_rect metal1 [expr {$x - 0.655}] 37.9 [expr {$x + 0.655}] $pad_top_high
    }
    stage2_rect metal1 [expr {$unit0 - 1.35}] 35.8 $tie_x1 38.1

    # VSS strip down to the plates of C_VB2, C_VC2 and C_TAP
    # The stage's VSS return runs through the bottom plates to the bus below.
    stage2_via via1 39.0 36.0 63.0 37.6
    stage2_via via2 39.0 36.0 63.0 37.6
    stage2_rect metal3 2.0 35.4 68.5 37.8

    # R_S3R string: src2 - r1 - r2 - VSS, alternating ends
    set string0 [expr {$shunts + 1}]
    foreach {first second low high} [list \
        $string0 [expr {$string0 + 1}] $pad_bottom_low $pad_bottom_high \
        [expr {$string0 + 1}] [expr {$string0 + 2}] $pad_top_low $pad_top_high] {
        set x1 [expr {$unit0 + 1.89 * $first - 0.655}]
        set x2 [expr {$unit0 + 1.89 * $second + 0.655}]
        stage2_rect metal1 $x1 [expr {$low + 0.2}] $x2 [expr {$high - 0.2}]
    }

    # src2: MN_3R source down to the top of R_S3R1
    set src2_x [expr {$replica + 0.22}]
    set string_x [expr {$unit0 + 1.89 * $string0}]
    stage2_rect metal1 [expr {$replica - 0.35}] [expr {$row3 - 2.5}] \
        [expr {$replica - 0.09}] [expr {$row3 + 2.5}]
    stage2_rect metal1 [expr {$replica + 0.09}] [expr {$row3 - 2.5}] \
        [expr {$replica + 0.35}] [expr {$row3 + 2.5}]
    stage2_rect via1 [expr {$src2_x - 0.13}] [expr {$row3 - 2.4}] \
        [expr {$src2_x + 0.13}] [expr {$row3 + 2.4}]
    stage2_rect metal2 [expr {$src2_x - 0.13}] 43.5 [expr {$src2_x + 0.13}] [expr {$row3 + 2.47}]
    stage2_rect metal2 [expr {$string_x - 0.6}] 43.5 [expr {$src2_x + 0.13}] 45.45
    stage2_rect via1 [expr {$string_x - 0.5}] [expr {$pad_top_low + 0.16}] \
        [expr {$string_x + 0.5}] [expr {$pad_top_high - 0.145}]

    # mid2: MN_3R drain up, MN_4R source down, through the channel
    set drain_x [expr {$replica - 0.22}]
    stage2_rect via1 [expr {$drain_x - 0.13}] [expr {$row3 - 2.4}] \
        [expr {$drain_x + 0.13}] [expr {$row3 + 2.4}]
    stage2_rect metal2 [expr {$drain_x - 0.13}] [expr {$row3 - 2.47}] \
        [expr {$drain_x + 0.13}] [expr {$row3 + 2.7}]
    stage2_rect metal2 [expr {$drain_x - 0.13}] [expr {$row3 + 2.7}] \
        [expr {$src2_x + 0.13}] [expr {$row4 - 2.7}]
    stage2_rect metal1 [expr {$replica - 0.35}] [expr {$row4 - 2.5}] \
        [expr {$replica - 0.09}] [expr {$row4 + 2.5}]
    stage2_rect metal1 [expr {$replica + 0.09}] [expr {$row4 - 2.5}] \
        [expr {$replica + 0.35}] [expr {$row4 + 2.5}]
    stage2_rect via1 [expr {$src2_x - 0.13}] [expr {$row4 - 2.4}] \
        [expr {$src2_x + 0.13}] [expr {$row4 + 2.4}]
    stage2_rect metal2 [expr {$src2_x - 0.13}] [expr {$row4 - 2.7}] \
        [expr {$src2_x + 0.13}] [expr {$row4 + 2.47}]

    # VB2: MN_4R drain and MN_3R gate on one metal2 line past the rows
    set vb2_x1 [expr {$left + $span + 4.06}]
    set vb2_x2 [expr {$left + $span + 4.5}]
    stage2_rect via1 [expr {$drain_x - 0.13}] [expr {$row4 - 2.4}] \
        [expr {$drain_x + 0.13}] [expr {$row4 + 2.4}]
    stage2_rect metal2 [expr {$drain_x - 0.13}] [expr {$row4 - 2.47}] \
        [expr {$drain_x + 0.13}] [expr {$row4 + 4.0}]
    stage2_rect metal2 [expr {$drain_x - 0.13}] [expr {$row4 + 3.3}] $vb2_x2 [expr {$row4 + 4.0}]
    stage2_rect metal2 $vb2_x1 39.0 $vb2_x2 [expr {$row4 + 4.0}]
    stage2_rect metal1 [expr {$replica - 0.145}] [expr {$row3 + 2.66}] \
        $vb2_x2 [expr {$row3 + 2.89}]
    stage2_rect metal1 $vb2_x1 [expr {$row3 + 2.66}] $vb2_x2 [expr {$row3 + 3.3}]
    stage2_rect via1 [expr {$vb2_x1 + 0.06}] [expr {$row3 + 2.72}] \
        [expr {$vb2_x2 - 0.06}] [expr {$row3 + 3.24}]
    stage2_via via2 [expr {$vb2_x1 + 0.06}] 39.15 [expr {$vb2_x2 - 0.06}] 40.35

    # VB2 along the array to R_B2, then down to C_VB2. The metal3 keeps
    # 1.34 um from C_TAP.
    stage2_rect metal3 22.55 39.0 $vb2_x2 40.5
    stage2_stack via2 22.795 39.25 23.295 40.35
    stage2_via via3 23.6 39.15 24.2 40.35
    stage2_rect metal4 23.4 34.5 24.4 40.5

    # g3: C12 and C_TAP top plates, R_B2 and the M3 gate strap
    stage2_rect metal4 16.7 47.5 19.2 79.9
    stage2_rect metal4 16.7 47.5 [expr {$left - 0.3}] 52.5
    stage2_stack via3 22.795 49.9 23.295 51.75
    stage2_stack via3 [expr {$left - 1.3}] [expr {$row3 - 2.4}] \
        [expr {$left - 0.4}] [expr {$row3 + 2.4}]

    # VC2: M4 gate strap and MN_4R gate on metal3 over the row
    set vc2_x [expr {$tie_x1 + 0.45}]
    stage2_stack via2 [expr {$left - 1.3}] [expr {$row4 - 2.4}] \
        [expr {$left - 0.4}] [expr {$row4 + 2.4}]
    stage2_rect metal3 [expr {$left - 1.4}] [expr {$row4 - 2.5}] \
        [expr {$left + $span + 2.2}] [expr {$row4 + 2.0}]
    stage2_rect metal3 [expr {$left + $span + 2.2}] [expr {$row4 - 2.5}] \
        [expr {$vc2_x + 2.0}] [expr {$row4 + 3.5}]
    stage2_rect metal1 [expr {$left + $span + 2.47}] [expr {$row4 + 2.66}] \
        [expr {$replica + 0.145}] [expr {$row4 + 2.89}]
    stage2_rect metal1 [expr {$left + $span + 2.47}] [expr {$row4 + 2.66}] \
        [expr {$left + $span + 2.91}] [expr {$row4 + 3.3}]
    stage2_via via1 [expr {$left + $span + 2.53}] [expr {$row4 + 2.72}] \
        [expr {$left + $span + 2.85}] [expr {$row4 + 3.24}]
    stage2_via via2 [expr {$left + $span + 2.53}] [expr {$row4 + 2.72}] \
        [expr {$left + $span + 2.85}] [expr {$row4 + 3.24}]

    # VC2 down the right side to C_VC2
    stage2_via via3 [expr {$vc2_x + 0.2}] [expr {$row4 - 2.2}] [expr {$vc2_x + 1.8}] [expr {$row4 + 3.2}]
    stage2_rect metal4 $vc2_x 36.0 [expr {$vc2_x + 2.0}] [expr {$row4 + 3.5}]
    stage2_rect metal4 60.0 36.0 [expr {$vc2_x + 2.0}] 38.0
    stage2_rect metal4 60.0 34.5 66.0 38.0

    # D2: drain bar up to metal5, across to C_OUT and R_SH2
    stage2_via via2 [expr {$left + 0.6}] [expr {$row4 + 3.1}] \
        [expr {$left + $span + 0.5}] [expr {$row4 + 6.8}]
    stage2_via via3 [expr {$left + 0.6}] [expr {$row4 + 3.1}] \
        [expr {$left + $span + 0.5}] [expr {$row4 + 6.8}]
    stage2_rect metal4 [expr {$left + 0.44}] [expr {$row4 + 3.0}] $bar_right 71.8
    stage2_rect metal4 $bar_right 66.06 85.52 71.8
    stage2_via via4 41.0 65.0 62.0 71.0
    stage2_rect metal5 35.0 64.0 63.0 86.0
    stage2_stack via3 68.5 69.9 73.5 71.5

    # VDD: top of R_SH2 up to the top edge
    stage2_stack via3 68.5 73.4 73.5 75.0
    stage2_rect metal4 68.3 73.2 73.7 86.0
    stage2_via via4 68.8 79.0 73.2 85.0
    stage2_rect metal5 67.5 78.5 74.5 86.0

    # RFOUT: C_OUT top plate to the top edge. The via4 row sits above the
    # plate, on metal4 that overlaps the generator's own top-plate metal4.
    stage2_rect metal4 90.0 84.0 105.0 86.0
    stage2_via via4 91.0 84.6 104.0 85.8
    stage2_rect metal5 84.0 83.6 109.0 86.0

    # D1: bottom plates of C12 to metal5 on the left edge
    stage2_rect metal4 0 54.1 4.52 84.34
    stage2_via via4 0.4 55.0 3.6 83.4
    stage2_rect metal5 0 54.1 4.52 84.34

    # Pins of the outer VB2 and VC2 plates
    stage2_rect metal4 12.0 0 18.0 5.6
    stage2_rect metal4 47.0 0 53.0 5.6

    # Ports
    stage2_pin D1 metal5 0 54.1 4.52 84.34
    stage2_pin D2 metal5 35.0 64.0 63.0 86.0
    stage2_pin RFOUT metal5 84.0 83.6 109.0 86.0
    stage2_pin VB2 metal4 12.0 0 18.0 5.6
    stage2_pin VC2 metal4 47.0 0 53.0 5.6
    stage2_pin VDD metal5 67.5 78.5 74.5 86.0
    stage2_pin VSS metal3 0 0 103 5

    select clear
    box 0 0 0 0
}
