# C_DEC and C_DAMP, 40 MIM units of 30 x 30 um each in 5 columns of 8, and R_DAMP

proc decap_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc decap_array {} {
    load decap_array
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cdec w 30 l 30 nx 5 ny 8
    select cell cdec
    move to 0 0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cdamp w 30 l 30 nx 5 ny 8
    select cell cdamp
    move to 165.3um 0
    select clear

    # The generator joins the units of a column only. Each column brings its
    # top plate and its bottom plate out as metal4 stubs at both ends, 16.4 um
    # apart, so the top plates are joined above the arrays and the bottom
    # plates below them, each bar 4 um clear of the other kind of stub.
    for {set column 0} {$column < 10} {incr column} {
        set x [expr {33.06 * $column}]
        decap_rect metal4 [expr {$x + 14.94}] 252.8 [expr {$x + 15.46}] 256.8
        decap_rect metal4 [expr {$x + 31.34}] -4 [expr {$x + 31.86}] 0
    }

    # supply and damp bars
    decap_rect metal4 0 256.8 329.4 260.8
    label VDD c metal4
    decap_rect metal4 0 -8 164.1 -4
    label VSS c metal4
    decap_rect metal4 164.6 -8 329.4 -4
    label damp c metal4

    # R_DAMP under the damp bar, beside the VSS bar. The generator puts the
    # end contacts 2 um from the body by default, which at W 40 adds about
    # 4.6 ohm of head poly to the 2.9 ohm body; 0.2 um keeps the heads short.
    box 166.0um -7.63um 166.0um -7.63um
    magic::gencell sky130::sky130_fd_pr__res_generic_po XR_DAMP \
        w 40 l 2.4 guard 0 res_to_endcont 0.2
    select clear

    # Upper head up to the damp bar
    decap_rect metal1 166.02 -4.98 205.98 -4.38
    decap_rect metal2 166.1 -4.98 205.9 -4.38
    decap_rect metal3 166.1 -4.98 205.9 -4.38
    foreach via {via1 via2 via3} {
        decap_rect $via 166.2 -4.88 205.8 -4.48
    }

    # Lower head down to a metal3 VSS strip, which runs under both bars and
    # meets the VSS bar through a via3 field
    decap_rect metal1 166.02 -7.9 205.98 -7.3
    decap_rect metal2 166.1 -7.9 205.9 -7.3
    foreach via {via1 via2} {
        decap_rect $via 166.2 -7.8 205.8 -7.4
    }
    decap_rect metal3 134.0 -8.0 206.0 -5.35
    decap_rect via3 134.2 -7.8 163.8 -5.55
}
