# nahla_core: the three pieces and C_DEC placed and joined, ports labelled
# Run from build/layout by make layout, which keeps the GDS out of the tree.

set here [file dirname [file normalize [info script]]]
foreach piece {stage1 stage2 bias decap} {
    source [file join $here $piece.tcl]
}

# Rectangle on one layer, in um
proc core_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via stack over one rectangle, from metal LOW up to metal HIGH
proc core_stack {low high x1 y1 x2 y2} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    for {set level $low} {$level <= $high} {incr level} {
        core_rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        core_rect [lindex $vias [expr {$level - 1}]] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] \
            [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    }
}

# Port on a layer over a rectangle, painted in this cell so that the label
# sits on its own metal over the piece's pin
proc core_port {name layer x1 y1 x2 y2} {
    core_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Name for an inner net, on metal of this cell over the piece's wire
proc core_label {name layer x1 y1 x2 y2} {
    core_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Place a cell with the lower-left corner of its bounding box at x, y
proc core_place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
}

# pieces
stage1_block
stage2_block
bias_block
decap_array

load nahla_core

# Floorplan: the stages above the bias block, C_DEC on the right. The bias
# block leaves the bottom-left corner free for the VSS strap.
core_place bias_block 75 0
core_place stage1_block 0 160
core_place stage2_block 125 160
core_place decap_array 255 0
select clear

# VSS: a strap up the left side joins the stage buses to the bias block's
# metal5 strap, which runs on to C_DEC's bottom-plate bar; a metal5 strap
# across the channel and down over C_DEC's first column ties the far end.
# The left strap is metal5 alone: Magic's full DRC crashed at random (about
# one run in two) on the long left edge of a metal3 strap there.
core_rect metal5 28 0 58 158
core_rect metal3 28 148 58 164
core_stack 3 5 28 148 58 157
core_rect metal3 110 160 125 164
core_rect metal5 58 0.6 76 4.6
core_rect metal5 246 0.6 270 4.6
core_stack 4 5 258 0.6 268 4
core_rect metal5 28 140 264 150
core_rect metal5 256 0.6 264 150
core_rect metal3 200 150 220 161
core_stack 3 5 200 140 220 150

# VDD: a metal4 rail along the top edge meets C_DEC's top-plate bar; the
# bias block's metal5 strap comes up past stage 2 on metal4
core_rect metal4 0 258 253 268.8
core_rect metal4 253 264.8 256 268.8
core_rect metal4 69 254 71 259
core_rect metal5 192.5 238.5 199.5 262
core_stack 4 5 192.5 258 199.5 262
core_rect metal5 246 23 253 27
core_stack 4 5 247 23 253 27
core_rect metal4 247 23 253 268.8

# Stage 1 drain to stage 2 and to the top edge
core_rect metal5 89 229 105 268.8
core_rect metal5 104 229 126 244

# Stage 2 drain and RFOUT to the top edge; RFOUT down to the detector
core_rect metal5 160 224 188 268.8
core_rect metal5 209 243.6 228 268.8
core_rect metal5 228 243.6 234.5 246
core_rect metal5 229.5 154 234.5 246
core_stack 4 5 229.5 154 234.5 159
core_rect metal4 229.5 108 234.5 159

# Bias lines across the channel: metal2 tracks, metal3 risers from the bias
# block, metal4 drops from the stages
core_rect metal3 132.8 110 133.2 126
core_stack 2 3 132.25 124.75 133.75 126.25
core_rect metal2 62 124.75 133.75 126.25
core_stack 2 4 61.5 124.5 64.5 127
core_rect metal4 62 124.5 64 162

core_rect metal3 125.365 110 125.765 134
core_stack 2 3 124.815 133.25 126.315 134.75
core_rect metal2 124.815 133.25 177 134.75
core_stack 2 4 173 133 177 135.5
core_rect metal4 173 133 177 165.6

core_rect metal3 134.8 110 135.2 121
core_stack 2 3 134.25 119.75 135.75 121.25
core_rect metal2 80 119.75 135.75 121.25
core_stack 2 4 80 119.5 84 122
core_rect metal4 80 119.5 84 162

core_rect metal3 136.8 110 137.2 131
core_stack 3 4 136.3 129.5 138.5 131.5
core_rect metal4 137 129.5 143 165.6

# Ports, in the order of the schematic's subcircuit
core_port RFIN metal4 0 251.2 2 256
core_port ESD_OUT metal4 0 204 1.2 249
core_port G1 metal4 0 186 2 194
core_port S1 metal4 0 168.6 2 179.4
core_port D1 metal5 89 266.8 105 268.8
core_port D2 metal5 160 266.8 188 268.8
core_port RFOUT metal5 209 266.8 228 268.8
core_port IREF metal3 75.2 0 75.6 0.5
core_port ATEST metal3 172.3 0 172.7 0.5
core_port PD metal3 76.1 0 76.5 0.5
core_port DET_EN metal3 78.06 0 78.46 0.5
core_port SEL3 metal3 139.68 0 140.08 0.5
core_port SEL2 metal3 142.44 0 142.84 0.5
core_port SEL1 metal3 145.2 0 145.6 0.5
core_port SEL0 metal3 147.96 0 148.36 0.5
core_port VDD metal4 0 264 40 268.8
core_port VSS metal5 28 0 58 4

# Names for the nets that the benches probe: the bias lines on their
# tracks, and the bias block's own labels brought up to this cell
core_label VC metal2 100 124.75 101 126.25
core_label VC2 metal2 150 133.25 151 134.75
core_label VB1 metal2 100 119.75 101 121.25
core_label VB2 metal4 140 140 141 141
set x [lindex [lsort -real $::bias_track_x(M:VBD)] end]
set y $::bias_track_y(M:VBD)
core_label VBD metal2 [expr {$x + 74.8}] [expr {$y - 0.1}] [expr {$x + 75}] [expr {$y + 0.1}]
foreach track {M:pd_b M:det_b M:sel3_b M:sel2_b M:sel1_b M:sel0_b D:en_b} {
    set x [lindex [lsort -real $::bias_track_x($track)] 0]
    set y $::bias_track_y($track)
    core_label [lindex [split $track :] 1] metal2 [expr {$x + 75}] [expr {$y - 0.1}] \
        [expr {$x + 75.2}] [expr {$y + 0.1}]
}

# Stage 2's inner nets: s3 and d3 on its metal2 bars between the M3 and M4
# rows (in stage2.tcl the s3 bar spans y 43.5 to 47.1 and the d3 bar 52.9
# to 57.67, x 40.44 to 83.9), g3 on the metal4 from the C12 and C_TAP top
# plates to the M3 gate strap (x 16.7 to 39.7, y 47.5 to 52.5); the block
# is placed at 125, 160
core_label s3 metal2 170 204.8 171 205.8
core_label d3 metal2 170 214.8 171 215.8
core_label g3 metal4 155 209.5 156 210.5

# Stage 1's cascode node d0 on its lowest band (stage1.tcl, metal3 at y 9.0
# to 11.8)
core_label d0 metal3 40 170 41 171

gds write nahla_core.gds
quit -noprompt
