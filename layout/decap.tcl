# C_DEC: 80 units of cap_mim_m3_1, 30 x 30 um in 10 columns of 8, VDD on the top plates

proc decap_array {} {
    load decap_array
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cdec w 30 l 30 nx 10 ny 8
    select cell cdec
    move to 0 0
    select clear

    # The generator joins the units of a column only. Each column brings its
    # top plate and its bottom plate out as metal4 stubs at both ends, 16.4 um
    # apart, so the top plates are joined above the array and the bottom
    # plates below it, each bar 4 um clear of the other kind of stub.
    for {set column 0} {$column < 10} {incr column} {
        set x [expr {33.06 * $column}]
        box [expr {$x + 14.94}]um 252.8um [expr {$x + 15.46}]um 256.8um
        paint metal4
        box [expr {$x + 31.34}]um -4um [expr {$x + 31.86}]um 0um
        paint metal4
    }

    # supply bars
    box 0um 256.8um 329.4um 260.8um
    paint metal4
    label VDD c metal4
    box 0um -8um 329.4um -4um
    paint metal4
    label VSS c metal4
}
