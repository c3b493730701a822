# bias_block: bias generator, RF detector and ATEST mux of the NAHLA core

# Geometry procs (microns)

proc bias_rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {set t $x0; set x0 $x1; set x1 $t}
    if {$y0 > $y1} {set t $y0; set y0 $y1; set y1 $t}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc bias_square {layer x y w {h ""}} {
    if {$h eq ""} {set h $w}
    bias_rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Stacked contacts from layer lo to layer hi (0 is local interconnect)
proc bias_via {x y lo hi {m2w ""}} {
    set cut {mcon via1 via2 via3 via4}
    set size {0.17 0.26 0.28 0.32 1.18}
    for {set k $lo} {$k < $hi} {incr k} {
        bias_square [lindex $cut $k] $x $y [lindex $size $k]
    }
    for {set k [expr {max($lo, 1)}]} {$k <= $hi} {incr k} {
        switch $k {
            1 {bias_square metal1 $x $y 0.32}
            2 {
                if {$m2w ne ""} {
                    bias_square metal2 $x $y $m2w 0.40
                } elseif {$hi > 2} {
                    bias_square metal2 $x $y 0.37
                } else {
                    bias_square metal2 $x $y 0.32
                }
            }
            3 {bias_square metal3 $x $y 0.5}
            4 {if {$hi > 4} {bias_square metal4 $x $y 1.4} else {bias_square metal4 $x $y 0.5}}
            5 {bias_square metal5 $x $y 2.0}
        }
    }
}

# Routing channels: one metal2 track a net, painted at the end over
# the span of everything that lands on it

proc bias_track {ch net y} {
    set ::bias_track_y($ch:$net) $y
    set ::bias_track_x($ch:$net) {}
}

proc bias_use {ch net x} {
    lappend ::bias_track_x($ch:$net) $x
    return $::bias_track_y($ch:$net)
}

# metal1 drop from a pin edge at y to its track, pin column x0..x1
proc bias_drop {ch net x0 x1 y} {
    set xc [expr {($x0 + $x1) / 2.0}]
    set yt [bias_use $ch $net $xc]
    bias_rect metal1 $x0 $y $x1 $yt
    bias_square metal1 $xc $yt 0.32 0.38
    bias_square via1 $xc $yt 0.26
}

# metal3 riser from a contact at (x, y) to its track
proc bias_rise {ch net x y} {
    set yt [bias_use $ch $net $x]
    bias_rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $yt
    bias_via $x $yt 2 3
}

proc bias_tracks {} {
    foreach key [array names ::bias_track_x] {
        set xs $::bias_track_x($key)
        if {[llength $xs] == 0} continue
        set xs [lsort -real $xs]
        set y $::bias_track_y($key)
        bias_rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.16}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.16}]
    }
}

proc bias_label {net layer x0 y0 x1 y1 {port 0}} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    if {$port} {port make}
}

# Kit devices, placed with their own origin at (cx, cy)

proc bias_dev {name dev cx cy params} {
    box values 0 0 0 0
    magic::gencell sky130::$dev $name {*}$params
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    set ab [instance list abutment]
    set bb [box values]
    # FIXED_BBOX comes back in the current units or in internal units
    set scale [expr {([lindex $ab 2] - [lindex $ab 0]) / double([lindex $fixed 2] - [lindex $fixed 0])}]
    set dx [expr {$cx - ([lindex $ab 0] - [lindex $fixed 0] * $scale)}]
    set dy [expr {$cy - ([lindex $ab 1] - [lindex $fixed 1] * $scale)}]
    move to [expr {round(([lindex $bb 0] + $dx) * 200) / 200.0}] \
        [expr {round(([lindex $bb 1] + $dy) * 200) / 200.0}]
    select clear
}

proc bias_cell {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    select clear
}

# Device sizes, generator options and pin shapes (local coordinates).
# PMOS kinds have the gate contact on top and are wired downwards, NMOS
# kinds the other way round; a D suffix is a dummy with its ring strapped.

set bias_kind [dict create]
set bias_on {guard 1 topc 1 botc 0 viagl 0 viagr 0 viagt 0 viagb 0}
set bias_under {guard 1 topc 0 botc 1 viagl 0 viagr 0 viagt 0 viagb 0}

dict set bias_kind PA [dict create dev sky130_fd_pr__pfet_01v8_lvt \
    par [concat {w 4 l 1 nf 1} $bias_on] \
    L {-0.76 -2.18 -0.53 1.82} R {0.53 -2.18 0.76 1.82} G {-0.48 2.025 0.48 2.255}]
dict set bias_kind PAD [dict create dev sky130_fd_pr__pfet_01v8_lvt \
    par [concat {w 4 l 1 nf 1} [dict replace $bias_on viagb 100]] \
    L {-0.76 -2.18 -0.53 1.82} block {-0.76 -2.77 0.76 2.255}]
# Bias mirror unit: W 4.8 um, one finger, so that W 24 is five units and
# five times W 22.08 is 23
dict set bias_kind PU [dict create dev sky130_fd_pr__pfet_01v8_lvt \
    par [concat {w 4.8 l 1 nf 1} $bias_on] \
    L {-0.76 -2.58 -0.53 2.22} R {0.53 -2.58 0.76 2.22} G {-0.48 2.425 0.48 2.655}]
dict set bias_kind PUD [dict create dev sky130_fd_pr__pfet_01v8_lvt \
    par [concat {w 4.8 l 1 nf 1} [dict replace $bias_on viagb 100]] \
    L {-0.76 -2.58 -0.53 2.22} block {-0.76 -3.17 0.76 2.655}]
dict set bias_kind N2 [dict create dev sky130_fd_pr__nfet_01v8 \
    par [concat {w 2 l 1 nf 1} $bias_under] \
    L {-0.76 -0.845 -0.53 1.155} R {0.53 -0.845 0.76 1.155} G {-0.48 -1.235 0.48 -1.005}]
dict set bias_kind N2D [dict create dev sky130_fd_pr__nfet_01v8 \
    par [concat {w 2 l 1 nf 1} [dict replace $bias_under viagt 100]] \
    L {-0.76 -0.845 -0.53 1.155} block {-0.76 -1.235 0.76 1.745}]
dict set bias_kind NB [dict create dev sky130_fd_pr__nfet_01v8 \
    par [concat {w 1.68 l 0.18 nf 1} $bias_under] \
    L {-0.35 -0.685 -0.12 0.995} R {0.12 -0.685 0.35 0.995} G {-0.145 -1.075 0.145 -0.845}]
dict set bias_kind NBD [dict create dev sky130_fd_pr__nfet_01v8 \
    par [concat {w 1.68 l 0.18 nf 1} [dict replace $bias_under viagt 100]] \
    L {-0.35 -0.685 -0.12 0.995} block {-0.35 -1.075 0.35 1.585}]
dict set bias_kind N1 [dict create dev sky130_fd_pr__nfet_01v8 \
    par [concat {w 1 l 0.15 nf 1} [dict replace $bias_under viagl 100]] \
    L {-0.335 -0.345 -0.105 0.655} R {0.105 -0.345 0.335 0.655} \
    G {-0.145 -0.735 0.145 -0.505} ring {-0.905 -1.105 -0.675 1.105} exit 1.01]
dict set bias_kind N042 [dict create dev sky130_fd_pr__nfet_01v8 \
    par [concat {w 0.42 l 0.15 nf 1} [dict replace $bias_under viagl 100]] \
    L {-0.335 -0.055 -0.105 0.365} R {0.105 -0.055 0.335 0.365} \
    G {-0.145 -0.445 0.145 -0.215} ring {-0.905 -0.815 -0.675 0.815} exit 1.01]
dict set bias_kind P1 [dict create dev sky130_fd_pr__pfet_01v8 \
    par [concat {w 1 l 0.15 nf 1} [dict replace $bias_on viagl 100]] \
    L {-0.335 -0.68 -0.105 0.32} R {0.105 -0.68 0.335 0.32} \
    G {-0.145 0.525 0.145 0.755} ring {-0.905 -1.13 -0.675 1.13} exit 1.01]
dict set bias_kind P2 [dict create dev sky130_fd_pr__pfet_01v8 \
    par [concat {w 2 l 0.15 nf 1} [dict replace $bias_on viagl 100]] \
    L {-0.335 -1.18 -0.105 0.82} R {0.105 -1.18 0.335 0.82} \
    G {-0.145 1.025 0.145 1.255} ring {-0.905 -1.63 -0.675 1.63} exit 1.01]
dict set bias_kind P042 [dict create dev sky130_fd_pr__pfet_01v8 \
    par [concat {w 0.42 l 0.35 nf 1} [dict replace $bias_on viagl 100]] \
    L {-0.435 -0.39 -0.205 0.03} R {0.205 -0.39 0.435 0.03} \
    G {-0.155 0.235 0.155 0.465} ring {-1.005 -0.84 -0.775 0.84} exit 1.11]
# Mux devices: the generator's w is the width of one finger
dict set bias_kind NM [dict create dev sky130_fd_pr__nfet_01v8 \
    par [concat {w 4 l 0.15 nf 2} [dict replace $bias_under viagl 100]] \
    L {-0.595 -2.0 -0.365 2.0} M {-0.115 -2.0 0.115 2.0} R {0.365 -2.0 0.595 2.0} \
    GT {0.095 2.16 0.385 2.39} GB {-0.385 -2.39 -0.095 -2.16} ring {-1.165 -2.76 -0.935 2.76}]
dict set bias_kind PM [dict create dev sky130_fd_pr__pfet_01v8_lvt \
    par [concat {w 12 l 0.5 nf 2} [dict replace $bias_on viagl 100]] \
    L {-0.905 -6.18 -0.675 5.82} M {-0.115 -6.18 0.115 5.82} R {0.675 -6.18 0.905 5.82} \
    G {-0.625 6.025 0.625 6.255} ring {-1.475 -6.63 -1.245 6.63}]

proc bias_pin {kind pin cx cy} {
    lassign [dict get $::bias_kind $kind $pin] x0 y0 x1 y1
    return [list [expr {$cx + $x0}] [expr {$cy + $y0}] [expr {$cx + $x1}] [expr {$cy + $y1}]]
}

proc bias_place {name kind cx cy} {
    bias_dev $name [dict get $::bias_kind $kind dev] $cx $cy [dict get $::bias_kind $kind par]
}

# Pin of a placed device dropped to a channel track, up or down as the track lies
proc bias_pin_drop {ch net kind pin cx cy} {
    lassign [bias_pin $kind $pin $cx $cy] x0 y0 x1 y1
    if {$::bias_track_y($ch:$net) > $y1} {set y $y1} else {set y $y0}
    bias_drop $ch $net $x0 $x1 $y
}

# Single device gate led out to the right of its ring, then to its track:
# PMOS in metal1 down, NMOS through a metal3 riser so that it can cross
# the PMOS drops above
proc bias_gate {ch net kind cx cy {rise 0}} {
    lassign [bias_pin $kind G $cx $cy] x0 y0 x1 y1
    set xe [expr {$cx + [dict get $::bias_kind $kind exit]}]
    bias_rect metal1 $x0 $y0 [expr {$xe + 0.23}] $y1
    if {$rise} {
        set x [expr {$xe + 0.115}]
        set y [expr {($y0 + $y1) / 2.0}]
        bias_via $x $y 1 3
        bias_rise $ch $net $x $y
    } elseif {$::bias_track_y($ch:$net) > $y1} {
        bias_drop $ch $net $xe [expr {$xe + 0.23}] $y0
    } else {
        bias_drop $ch $net $xe [expr {$xe + 0.23}] $y1
    }
}

# NMOS drain through a metal3 riser from the top of its strip
proc bias_pin_rise {ch net kind pin cx cy} {
    lassign [bias_pin $kind $pin $cx $cy] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {$y1 - 0.16}]
    bias_via $x $y 1 3
    bias_rise $ch $net $x $y
}

# One single device with source, drain, gate and ring all to tracks
proc bias_single {ch name kind cx cy s d g ring} {
    bias_place $name $kind $cx $cy
    set nmos [string match N* $kind]
    bias_pin_drop $ch $s $kind L $cx $cy
    if {$nmos} {
        bias_pin_rise $ch $d $kind R $cx $cy
    } else {
        bias_pin_drop $ch $d $kind R $cx $cy
    }
    if {$g ne ""} {bias_gate $ch $g $kind $cx $cy $nmos}
    bias_pin_drop $ch $ring $kind ring $cx $cy
}

# Dummy: gate, drain, source and ring joined, then to the rail track
proc bias_dummy {ch name kind cx cy rail} {
    bias_place $name $kind $cx $cy
    lassign [bias_pin $kind block $cx $cy] x0 y0 x1 y1
    bias_rect metal1 $x0 $y0 $x1 $y1
    lassign [bias_pin $kind L $cx $cy] lx0 ly0 lx1 ly1
    if {$::bias_track_y($ch:$rail) > $y1} {set y $y1} else {set y $y0}
    bias_drop $ch $rail $lx0 $lx1 $y
}

# Inverter pin (kit inv_1 at x, y): A or Y on local interconnect
proc bias_invpin {pin x y} {
    if {$pin eq "A"} {return [list [expr {$x + 0.42}] [expr {$y + 1.19}]]}
    return [list [expr {$x + 0.885}] [expr {$y + 1.90}]]
}

# PMOS mirror row on a 2.43 um pitch from x0, every source on VDD and a
# dummy at each end. DEVICES pairs each unit with its drain net; the gate bus
# across the units reaches the track of GATE in metal2 at the diode unit.
proc bias_pmos_row {ch dummy x0 yp devices diode gate} {
    set k 0
    foreach {dev net} [concat D VDD $devices D VDD] {
        set cx [expr {$x0 + 2.43 * $k}]
        if {$dev eq "D"} {
            bias_dummy $ch $dummy$k PAD $cx $yp VDD
        } else {
            bias_place $dev PA $cx $yp
            bias_pin_drop $ch VDD PA L $cx $yp
            bias_pin_drop $ch $net PA R $cx $yp
            if {$dev eq $diode} {set xtap $cx}
        }
        incr k
    }
    bias_rect metal1 [expr {$x0 + 2.43 - 0.48}] [expr {$yp + 2.025}] \
        [expr {$x0 + 2.43 * ($k - 2) + 0.48}] [expr {$yp + 2.255}]
    bias_square metal1 $xtap [expr {$yp + 2.14}] 0.32 0.38
    bias_square via1 $xtap [expr {$yp + 2.14}] 0.26
    bias_square metal2 $xtap [expr {$yp + 2.14}] 0.32 0.38
    set yt [bias_use $ch $gate $xtap]
    bias_rect metal2 [expr {$xtap - 0.16}] $yt [expr {$xtap + 0.16}] [expr {$yp + 2.14}]
}

# Pin of a mirror unit, turned upside down in a flipped row
proc bias_unit_pin {kind pin cx cy flip} {
    lassign [dict get $::bias_kind $kind $pin] x0 y0 x1 y1
    if {$flip} {
        set t $y0
        set y0 [expr {-$y1}]
        set y1 [expr {-$t}]
    }
    return [list [expr {$cx + $x0}] [expr {$cy + $y0}] [expr {$cx + $x1}] [expr {$cy + $y1}]]
}

proc bias_unit_drop {ch net kind pin cx cy flip} {
    lassign [bias_unit_pin $kind $pin $cx $cy $flip] x0 y0 x1 y1
    if {$::bias_track_y($ch:$net) > $y1} {set y $y1} else {set y $y0}
    bias_drop $ch $net $x0 $x1 $y
}

# One row of the bias PMOS mirror on a 2.43 um pitch from x0, a code a
# slot: a key of UNITS (instance name and drain net), or D or X for a
# dummy. Sources drop to the VDD track of channel ch, drains to their own.
# A flipped row has its gate bar below and its pins wired upwards. Returns
# the x of the first and last gate of the row.
proc bias_mirror_row {ch x0 yp flip codes units} {
    set k 0
    set gates {}
    foreach code [split $codes ""] {
        set cx [expr {$x0 + 2.43 * $k}]
        if {$code eq "D" || $code eq "X"} {
            set name bias_dm[expr {round($yp)}]_$k
            bias_place $name PUD $cx $yp
            if {$flip} {bias_flip $name $cx $yp}
            lassign [bias_unit_pin PUD block $cx $yp $flip] x1 y1 x2 y2
            bias_rect metal1 $x1 $y1 $x2 $y2
            bias_unit_drop $ch VDD PUD L $cx $yp $flip
            # Two dummies side by side get their ring straps joined, which
            # would otherwise end 0.05 um apart.
            if {$k > 0 && [string first [string index $codes [expr {$k - 1}]] DX] >= 0} {
                set y1 [expr {$flip ? $yp + 2.94 : $yp - 3.17}]
                bias_rect metal1 [expr {$cx - 2.43}] $y1 $cx [expr {$y1 + 0.23}]
            }
        } else {
            lassign [dict get $units $code] prefix net
            set index [incr ::bias_unit_count($prefix)]
            set name ${prefix}_[expr {$index - 1}]
            bias_place $name PU $cx $yp
            if {$flip} {bias_flip $name $cx $yp}
            bias_unit_drop $ch VDD PU L $cx $yp $flip
            bias_unit_drop $ch $net PU R $cx $yp $flip
            lappend gates $cx
        }
        incr k
    }
    set first [lindex [lsort -real $gates] 0]
    set last [lindex [lsort -real $gates] end]
    lassign [bias_unit_pin PU G 0 $yp $flip] g0 y1 g1 y2
    bias_rect metal1 [expr {$first - 0.48}] $y1 [expr {$last + 0.48}] $y2
    return [list $first $last]
}

# Turn a placed unit upside down about its own centre
proc bias_flip {name cx cy} {
    select cell $name
    upsidedown
    set bb [box values]
    set w [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    move to [expr {round(($cx - $w / 2.0) * 200) / 200.0}] \
        [expr {round(($cy - $h / 2.0) * 200) / 200.0}]
    select clear
}

# Metal3 riser for one net down through the channels listed from the top,
# with a via on the net's track in each
proc bias_riser {net x channels} {
    set ys {}
    foreach ch $channels {
        set y [bias_use $ch $net $x]
        bias_via $x $y 2 3
        lappend ys $y
    }
    bias_rect metal3 [expr {$x - 0.2}] [lindex $ys end] [expr {$x + 0.2}] [lindex $ys 0]
}

proc bias_vss_tie {x ytop} {
    bias_rect metal3 [expr {$x - 0.2}] 2.6 [expr {$x + 0.2}] $ytop
    bias_via $x 2.6 3 5
}

proc bias_vdd_tie {x ybot} {
    bias_rect metal3 [expr {$x - 0.2}] $ybot [expr {$x + 0.2}] 24.6
    bias_via $x 24.6 3 5
}

proc bias_block {} {
    array unset ::bias_track_x
    array unset ::bias_track_y
    set units_before [units]
    load bias_block
    units microns
    addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    set inv sky130_fd_sc_hd__inv_1
    set tap sky130_fd_sc_hd__tapvpwrvgnd_1

    set width 172.0
    set height 110.0

    # Main channel under the caps, one metal2 track a net
    set slot 0
    foreach row {
        {VSS} {VB1} {VB2} {VBD} {DET_EN} {IREF VC2 DET} {PD nc2 ATEST} {VC sel3_b}
        {nc sel2_b} {pd_b sel1_b} {det_b sel0_b} {nd sel3_buf} {sel2_buf}
        {sel1_buf} {VDD} {pbias sel0_buf}
    } {
        foreach net $row {bias_track M $net [expr {11.0 + 0.7 * $slot}]}
        incr slot
    }

    # Channels of the upper mirror rows: P between the second and third
    # row, Q over the fourth
    set slot 0
    foreach net {VDD VB1 VB2 VC nd VC2 pbias} {
        bias_track P $net [expr {34.9 + 0.7 * $slot}]
        incr slot
    }
    set slot 0
    foreach net {VDD VB1 VB2} {
        bias_track Q $net [expr {51.8 + 0.7 * $slot}]
        incr slot
    }

    # Detector channel, between its NMOS and PMOS rows
    set slot 0
    foreach net {VSS VBD rfg DET en_b en_buf DET_EN VDD mir} {
        bias_track D $net [expr {83.4 + 0.7 * $slot}]
        incr slot
    }

    # Supply straps
    bias_rect metal5 0 0.6 $width 4.6
    bias_rect metal5 0 23.0 $width 27.0
    bias_label VSS metal5 0 0.6 $width 4.6 1
    bias_label VDD metal5 0 23.0 $width 27.0 1

    # ---------------------------------------------------------------
    # Bias generator

    # Mode-line inverters X_PD and X_DE
    set yr 5.4
    bias_cell $tap bias_tap0 1.0 $yr
    bias_cell $inv X_PD 1.46 $yr
    bias_cell $inv X_DE 2.84 $yr
    bias_rect metal1 0.3 [expr {$yr - 0.24}] 1.0 [expr {$yr + 0.24}]
    bias_drop M VSS 0.3 0.53 $yr
    bias_rect metal1 4.22 [expr {$yr + 2.48}] 4.93 [expr {$yr + 2.96}]
    bias_drop M VDD 4.7 4.93 [expr {$yr + 2.96}]

    lassign [bias_invpin A 1.46 $yr] xa ya
    bias_via $xa $ya 0 2
    bias_rect metal2 1.1 [expr {$ya - 0.16}] $xa [expr {$ya + 0.16}]
    bias_via 1.3 $ya 2 3
    bias_rect metal3 1.1 0 1.5 $ya
    bias_rise M PD 1.3 $ya
    bias_label PD metal3 1.1 0 1.5 0.5 1

    lassign [bias_invpin Y 1.46 $yr] xy yy
    bias_via $xy $yy 0 3
    bias_rise M pd_b $xy $yy

    lassign [bias_invpin A 2.84 $yr] xa ya
    bias_via $xa $ya 0 3
    bias_rect metal3 [expr {$xa - 0.2}] 0 [expr {$xa + 0.2}] $ya
    bias_rise M DET_EN $xa $ya
    bias_label DET_EN metal3 [expr {$xa - 0.2}] 0 [expr {$xa + 0.2}] 0.5 1

    lassign [bias_invpin Y 2.84 $yr] xy yy
    bias_via $xy $yy 0 2
    bias_rect metal2 $xy [expr {$yy - 0.16}] 4.6 [expr {$yy + 0.16}]
    bias_via 4.6 $yy 2 3
    bias_rise M det_b 4.6 $yy

    # IREF pin
    bias_rect metal3 0.2 0 0.6 1.0
    bias_rise M IREF 0.4 0.5
    bias_label IREF metal3 0.2 0 0.6 0.5 1

    # Reference mirror MN_REF and MN_MIR, dummies at both ends
    set yn 8.8
    set x0 7.715
    bias_dummy M bias_dn0 N2D $x0 $yn VSS
    set xref [expr {$x0 + 2.43}]
    set xmir [expr {$x0 + 4.86}]
    bias_place XMN_REF N2 $xref $yn
    bias_place XMN_MIR N2 $xmir $yn
    bias_dummy M bias_dn1 N2D [expr {$x0 + 7.29}] $yn VSS
    bias_rect metal1 [expr {$xref - 0.48}] [expr {$yn - 1.235}] [expr {$xmir + 0.48}] [expr {$yn - 1.005}]
    bias_rect metal1 [expr {$xref + 0.53}] [expr {$yn - 1.005}] [expr {$xref + 0.76}] [expr {$yn - 0.845}]
    bias_pin_drop M VSS N2 L $xref $yn
    bias_pin_rise M IREF N2 R $xref $yn
    bias_pin_drop M VSS N2 L $xmir $yn
    bias_pin_rise M pbias N2 R $xmir $yn

    # Power-down switches and the VC diode
    set yn 9.3
    bias_single M XMN_PDREF N1 19.0 $yn VSS IREF PD VSS
    bias_single M XMN_PD1 N1 22.0 $yn VSS VB1 PD VSS
    bias_single M XMN_PD2 N1 25.0 $yn VSS VB2 PD VSS
    bias_single M XMN_PDC N1 28.0 $yn VSS VC PD VSS
    bias_single M XMN_C N1 31.0 $yn VSS nc "" VSS
    bias_rect metal1 30.855 [expr {$yn - 0.735}] 31.335 [expr {$yn - 0.505}]
    bias_rect metal1 31.105 [expr {$yn - 0.505}] 31.335 [expr {$yn - 0.345}]
    bias_single M XMN_DOFF N1 34.0 $yn VSS VBD det_b VSS

    # VC2 power-down switch and diode
    bias_single M XMN_PDC2 N1 37.0 $yn VSS VC2 PD VSS
    bias_single M XMN_C2 N1 40.0 $yn VSS nc2 "" VSS
    bias_rect metal1 39.855 [expr {$yn - 0.735}] 40.335 [expr {$yn - 0.505}]
    bias_rect metal1 40.105 [expr {$yn - 0.505}] 40.335 [expr {$yn - 0.345}]

    # PMOS mirror: 65 units of W 4.8 um in four rows of 17 with a dummy at
    # each end, MP_1 (22 units, A) and MP_2 (23, B) round MP_REF (5, R),
    # MP_C (5, C), MP_D (5, N) and MP_C2 (5, E); X is a spare dummy, and Y
    # a unit on the gate bar with its drain on VDD, shorted. Each
    # row mirrors the one on the other side of the centre but for the odd
    # units, which sit next to it, so MP_1 and MP_2 have their centroids
    # within 0.25 um of the centre and the others within 1.1 um. Rows one
    # and two share their rings and gate bars and so do rows three and
    # four; the upper pair sits 0.61 um to the right, so that the drops of
    # rows two and three into channel P never meet.
    array unset ::bias_unit_count
    set units [dict create A {XMP_1 VB1} B {XMP_2 VB2} R {XMP_REF pbias} \
        C {XMP_C VC} N {XMP_D nd} E {XMP_C2 VC2} Y {XMP_SPARE VDD}]
    set codes(1) DXABBAABBAABBAABBAD
    set codes(2) DABACRNENRYENRCBABD
    set codes(3) DBABCRNEBCEENRCABAD
    set codes(4) DABBAABBAABBAABBAXD
    set rows {1 M 1.48 25.2 0 2 P 1.48 31.31 1 3 P 2.09 42.1 0 4 Q 2.09 48.21 1}
    foreach {row ch x0 yp flip} $rows {
        set span($row) [bias_mirror_row $ch $x0 $yp $flip $codes($row) $units]
        set rowy($row) $yp
    }

    # Gate bars of each pair joined across their shared ring line, and
    # tied to pbias from the middle unit of the lower row of the pair
    foreach {lower upper ch x0} {1 2 M 1.48 3 4 P 2.09} {
        set first [expr {max([lindex $span($lower) 0], [lindex $span($upper) 0])}]
        set last [expr {min([lindex $span($lower) 1], [lindex $span($upper) 1])}]
        set ylow [expr {$rowy($lower) + 2.425}]
        set yhigh [expr {$rowy($upper) - 2.425}]
        bias_rect metal1 [expr {$first - 0.48}] $ylow [expr {$last + 0.48}] $yhigh
        set xtap [expr {$x0 + 2.43 * 9}]
        set ytap [expr {($ylow + $yhigh) / 2.0}]
        bias_square via1 $xtap $ytap 0.26
        bias_square metal2 $xtap $ytap 0.32 0.38
        set yt [bias_use $ch pbias $xtap]
        bias_rect metal2 [expr {$xtap - 0.16}] $yt [expr {$xtap + 0.16}] $ytap
    }

    # Channels P and Q down to the main channel, clear of the NMOS risers
    foreach {net x} {VDD 5.6 VB1 6.45 VB2 7.3} {
        bias_riser $net $x {Q P M}
    }
    foreach {net x} {VC 8.15 nd 9.0 pbias 9.85 VC2 32.7} {
        bias_riser $net $x {P M}
    }

    # Power-down pull-up and detector-bias switch, right of the mirror
    bias_single M XMP_PD P1 56.0 23.8 VDD pbias pd_b VDD
    bias_single M XMP_DEN P2 59.4 24.3 nd VBD det_b VDD

    # C_PB over the mirror: top plate to the VDD strap, bottom plate to pbias
    bias_dev XC_PB sky130_fd_pr__cap_mim_m3_1 14.0 62.0 {w 10 l 10}
    bias_rect metal4 12.0 24.0 14.0 57.5
    bias_via 13.0 24.9 4 5
    bias_rect metal3 19.63 [bias_use P pbias 19.78] 19.93 57.2
    bias_via 19.78 $::bias_track_y(P:pbias) 2 3

    # C_VC0: top plate to the VC output riser, bottom plate to VSS
    bias_dev XC_VC0 sky130_fd_pr__cap_mim_m3_1 36.0 67.5 {w 20 l 20}
    bias_rect metal4 36.0 55.2 37.0 58.0
    bias_rect metal4 36.0 55.2 58.25 56.2
    bias_via 58.0 55.7 3 4
    bias_rect metal3 46.63 2.6 46.93 57.6
    bias_via 46.78 [bias_use M VSS 46.78] 2 3
    bias_via 46.78 2.6 3 5

    # R_C: nc at the bottom head, VC at the top head
    bias_dev XR_C sky130_fd_pr__res_high_po_0p35 54.0 57.0 \
        {w 0.35 l 47.5 viagl 100}
    bias_via 54.0 32.2 1 3
    bias_rise M nc 54.0 32.2
    bias_via 54.0 81.8 1 2
    bias_rect metal2 54.0 81.64 58.0 81.96
    bias_via 58.0 81.8 2 3
    bias_drop M VSS 53.145 53.375 31.0

    # C_VC0B above C_VC0, bottom plates joined at the right edge
    bias_dev XC_VC0B sky130_fd_pr__cap_mim_m3_1 36.0 89.5 {w 20 l 20}
    bias_rect metal3 45.6 77.6 46.93 79.4

    # R_C2 as two units of 32 um in series, joined at the top: nc2 at the
    # left unit's bottom head, VC2 at the right one's. Its ring meets the
    # ring of R_C under the heads.
    bias_dev XR_C2 sky130_fd_pr__res_high_po_0p35 50.15 48.0 \
        {w 0.35 l 32 nx 2 viagl 100}
    bias_rect metal1 49.61 64.7 50.69 65.3
    bias_via 49.735 31.0 1 3
    bias_rise M nc2 49.735 31.0
    bias_via 50.565 31.0 1 3
    bias_rect metal1 48.88 29.3 53.375 29.5
    bias_rect metal1 53.145 29.3 53.375 30.8

    # C_VC0B top plate over to the VC2 riser
    bias_rect metal4 36.0 99.0 37.0 102.0
    bias_rect metal4 36.0 101.0 50.815 102.0
    bias_via 50.565 101.5 3 4

    # Bias outputs to the top edge
    foreach {net x} {VC2 50.565 VC 58.0 VB1 60.0 VB2 62.0} {
        bias_rect metal3 [expr {$x - 0.2}] $::bias_track_y(M:$net) [expr {$x + 0.2}] $height
        bias_via $x [bias_use M $net $x] 2 3
        bias_label $net metal3 [expr {$x - 0.2}] [expr {$height - 0.5}] [expr {$x + 0.2}] $height 1
    }

    # ---------------------------------------------------------------
    # ATEST mux

    set yr 5.4
    bias_cell $tap mux_tap0 64.0 $yr
    bias_rect metal1 63.4 [expr {$yr - 0.24}] 64.0 [expr {$yr + 0.24}]
    bias_drop M VSS 63.4 63.63 $yr
    bias_rect metal1 75.5 [expr {$yr + 2.48}] 76.2 [expr {$yr + 2.96}]
    bias_drop M VDD 75.97 76.2 [expr {$yr + 2.96}]
    set k 0
    foreach sel {3 2 1 0} {
        set xa [expr {64.46 + 2.76 * $k}]
        set xb [expr {$xa + 1.38}]
        bias_cell $inv mux_inv${sel}a $xa $yr
        bias_cell $inv mux_inv${sel}b $xb $yr

        lassign [bias_invpin A $xa $yr] px py
        bias_via $px $py 0 3
        bias_rect metal3 [expr {$px - 0.2}] 0 [expr {$px + 0.2}] $py
        bias_label SEL$sel metal3 [expr {$px - 0.2}] 0 [expr {$px + 0.2}] 0.5 1

        lassign [bias_invpin Y $xa $yr] yx yy
        lassign [bias_invpin A $xb $yr] ax ay
        bias_via $yx $yy 0 2
        bias_via $ax $ay 0 2
        bias_rect metal2 $yx [expr {$yy - 0.185}] [expr {$ax + 0.16}] [expr {$yy + 0.185}]
        bias_rect metal2 [expr {$ax - 0.16}] $ay [expr {$ax + 0.16}] [expr {$yy + 0.185}]
        set rx [expr {$xa + 1.35}]
        bias_square metal2 $rx $yy 0.37 0.37
        bias_via $rx $yy 2 3
        bias_rise M sel${sel}_b $rx $yy

        lassign [bias_invpin Y $xb $yr] bx by
        bias_via $bx $by 0 3 0.28
        bias_rise M sel${sel}_buf $bx $by
        incr k
    }

    # Transmission gates, one column a select line
    set k 0
    foreach sel {3 2 1 0} in {DET VB1 VB2 VBD} {
        set cx [expr {79.0 + 5.0 * $k}]

        # NMOS: outer fingers ATEST, middle finger the input
        set yc 5.8
        bias_place XMN$sel NM $cx $yc
        bias_pin_drop M ATEST NM L $cx $yc
        bias_via [expr {$cx - 0.48}] [expr {$yc + 1.0}] 1 2
        bias_via [expr {$cx + 0.48}] [expr {$yc + 1.0}] 1 2
        bias_rect metal2 [expr {$cx - 0.48}] [expr {$yc + 0.84}] [expr {$cx + 0.48}] [expr {$yc + 1.16}]
        bias_via $cx [expr {$yc - 1.0}] 1 3
        bias_rise M $in $cx [expr {$yc - 1.0}]
        bias_pin_drop M VSS NM ring $cx $yc
        # Gate fingers are contacted at opposite ends, joined in metal2
        set xe [expr {$cx + 1.4}]
        bias_rect metal1 [expr {$cx + 0.095}] [expr {$yc + 2.16}] [expr {$xe + 0.23}] [expr {$yc + 2.39}]
        bias_drop M sel${sel}_buf $xe [expr {$xe + 0.23}] [expr {$yc + 2.16}]
        bias_rect metal1 [expr {$cx - 0.43}] [expr {$yc - 2.6}] [expr {$cx - 0.05}] [expr {$yc - 2.16}]
        bias_square via1 [expr {$cx - 0.24}] [expr {$yc - 2.41}] 0.26
        bias_square metal2 [expr {$cx - 0.24}] [expr {$yc - 2.41}] 0.38 0.32
        bias_square via1 [expr {$xe + 0.115}] [expr {$yc + 2.6}] 0.26
        bias_rect metal1 [expr {$xe - 0.045}] [expr {$yc + 2.16}] [expr {$xe + 0.275}] [expr {$yc + 2.79}]
        bias_rect metal2 [expr {$cx - 1.95}] [expr {$yc - 2.56}] [expr {$cx - 0.24}] [expr {$yc - 2.26}]
        bias_rect metal2 [expr {$cx - 1.95}] [expr {$yc - 2.56}] [expr {$cx - 1.65}] [expr {$yc + 2.75}]
        bias_rect metal2 [expr {$cx - 1.95}] [expr {$yc + 2.45}] [expr {$xe + 0.275}] [expr {$yc + 2.75}]

        # PMOS: outer fingers ATEST, middle finger the input
        set yc 28.8
        bias_place XMP$sel PM $cx $yc
        bias_pin_drop M ATEST PM R $cx $yc
        # Left finger joins the right one in metal2, clear of the NMOS drop
        bias_via [expr {$cx - 0.79}] [expr {$yc - 4.0}] 1 2
        bias_via [expr {$cx + 0.79}] [expr {$yc - 4.0}] 1 2
        bias_rect metal2 [expr {$cx - 0.79}] [expr {$yc - 4.16}] [expr {$cx + 0.79}] [expr {$yc - 3.84}]
        bias_pin_drop M $in PM M $cx $yc
        bias_pin_drop M VDD PM ring $cx $yc
        set xe [expr {$cx + 2.2}]
        bias_rect metal1 [expr {$cx - 0.625}] [expr {$yc + 6.025}] [expr {$xe + 0.23}] [expr {$yc + 6.255}]
        bias_drop M sel${sel}_b $xe [expr {$xe + 0.23}] [expr {$yc + 6.255}]
        incr k
    }

    # ATEST pin
    bias_rect metal3 97.3 0 97.7 1.0
    bias_rise M ATEST 97.5 0.5
    bias_label ATEST metal3 97.3 0 97.7 0.5 1

    # ---------------------------------------------------------------
    # RF detector

    # Detector links between its own channel and the main channel
    foreach {net x} {VSS 98.6 VDD 99.4 VBD 100.2 DET_EN 101.0 DET 101.8} {
        set y0 [bias_use M $net $x]
        set y1 [bias_use D $net $x]
        bias_rect metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
        bias_via $x $y0 2 3
        bias_via $x $y1 2 3
    }

    # x1 and x2
    set yr 79.8
    bias_cell $tap det_tap0 144.0 $yr
    bias_cell $inv det_x1 144.46 $yr
    bias_cell $inv det_x2 145.84 $yr
    bias_rect metal1 143.4 [expr {$yr - 0.24}] 144.0 [expr {$yr + 0.24}]
    bias_drop D VSS 143.4 143.63 $yr
    bias_rect metal1 147.22 [expr {$yr + 2.48}] 148.03 [expr {$yr + 2.96}]
    bias_drop D VDD 147.8 148.03 [expr {$yr + 2.96}]
    lassign [bias_invpin A 144.46 $yr] px py
    bias_via $px $py 0 3
    bias_rise D DET_EN $px $py
    lassign [bias_invpin Y 144.46 $yr] yx yy
    lassign [bias_invpin A 145.84 $yr] ax ay
    bias_via $yx $yy 0 2
    bias_via $ax $ay 0 2
    bias_rect metal2 $yx [expr {$yy - 0.185}] [expr {$ax + 0.16}] [expr {$yy + 0.185}]
    bias_rect metal2 [expr {$ax - 0.16}] $ay [expr {$ax + 0.16}] [expr {$yy + 0.185}]
    set rx [expr {144.46 + 1.35}]
    bias_square metal2 $rx $yy 0.37 0.37
    bias_via $rx $yy 2 3
    bias_rise D en_b $rx $yy
    lassign [bias_invpin Y 145.84 $yr] bx by
    bias_via $bx $by 0 3 0.28
    bias_rise D en_buf $bx $by

    # Square-law device XM1 beside its bias twin XMN_BD, same orientation,
    # one dummy each side
    set yn 81.2
    set x0 150.805
    bias_dummy D det_dn0 NBD $x0 $yn VSS
    set xbd [expr {$x0 + 1.61}]
    set xm1 [expr {$x0 + 3.22}]
    bias_place XMN_BD NB $xbd $yn
    bias_place XM1 NB $xm1 $yn
    bias_dummy D det_dn1 NBD [expr {$x0 + 4.83}] $yn VSS
    bias_pin_drop D VSS NB L $xbd $yn
    bias_pin_rise D VBD NB R $xbd $yn
    bias_rect metal1 [expr {$xbd + 0.12}] [expr {$yn - 1.075}] [expr {$xbd + 0.35}] [expr {$yn - 0.685}]
    bias_pin_drop D VSS NB L $xm1 $yn
    bias_pin_rise D mir NB R $xm1 $yn
    # XM1 gate leaves under the row, its riser clear of the drain riser
    set xg [expr {$xm1 + 2.3}]
    bias_rect metal1 [expr {$xm1 - 0.145}] [expr {$yn - 2.0}] [expr {$xm1 + 0.145}] [expr {$yn - 0.845}]
    bias_rect metal1 [expr {$xm1 - 0.145}] [expr {$yn - 2.0}] $xg [expr {$yn - 1.77}]
    bias_via $xg [expr {$yn - 1.885}] 1 3
    bias_rise D rfg $xg [expr {$yn - 1.885}]

    # Clamp MP_RFG under XM1, an off PMOS in its own well: drain up to the
    # gate wire in metal2, gate and source to the left side of its ring, and
    # the right side of the ring out to a VDD riser clear of the gate riser
    set yc [expr {$yn - 4.7}]
    set xc [expr {$xm1 - 0.22}]
    bias_dev XMP_RFG sky130_fd_pr__pfet_01v8 $xc $yc \
        [concat {w 0.42 l 0.15 nf 1} [dict replace $::bias_on viagl 100 viagr 100]]
    set yrfg [expr {$yc - 0.18}]
    bias_via $xm1 $yrfg 1 2
    bias_rect metal2 [expr {$xm1 - 0.16}] $yrfg [expr {$xm1 + 0.16}] [expr {$yn - 1.7}]
    bias_via $xm1 [expr {$yn - 1.7}] 1 2
    bias_rect metal1 [expr {$xc - 0.905}] [expr {$yc + 0.235}] [expr {$xc + 0.145}] [expr {$yc + 0.465}]
    bias_rect metal1 [expr {$xc - 0.905}] [expr {$yc - 0.39}] [expr {$xc - 0.105}] [expr {$yc + 0.03}]
    set xv [expr {$xm1 + 3.275}]
    bias_rect metal1 [expr {$xc + 0.675}] [expr {$yc - 0.16}] $xv [expr {$yc + 0.16}]
    bias_via $xv $yc 1 3
    bias_rise D VDD $xv $yc

    bias_single D XM2 N042 159.0 $yn VSS rfg en_b VSS
    bias_single D XM7 N1 162.0 $yn VSS DET en_b VSS

    # PMOS mirror: diode XM3 between the output halves XM4 and XM5
    bias_pmos_row D det_dp 151.215 92.9 {XM4 DET XM3 mir XM5 DET} XM3 mir

    bias_single D XM6 P042 165.5 93.0 VDD mir en_buf VDD

    # C1 at the RFOUT pin; its bottom plate is rfg
    bias_dev XC1 sky130_fd_pr__cap_mim_m3_1 157.0 101.0 {w 7 l 7}
    bias_rect metal4 155.0 104.0 159.0 $height
    bias_label RFOUT metal4 155.0 [expr {$height - 0.5}] 159.0 $height 1
    bias_rect metal3 161.13 [bias_use D rfg 161.28] 161.43 98.0
    bias_via 161.28 $::bias_track_y(D:rfg) 2 3

    # R1 from rfg (top) to VBD (bottom), full height at the right edge
    bias_dev XR1 sky130_fd_pr__res_high_po_0p35 170.0 55.7 \
        {w 0.35 l 100 viagl 100}
    bias_via 170.0 106.7 1 4
    bias_rect metal4 169.75 103.8 170.25 106.95
    bias_rect metal4 161.0 103.8 170.25 104.3
    bias_via 170.0 4.7 1 3
    bias_rect metal3 169.8 4.7 170.2 [bias_use M VBD 170.0]
    bias_via 170.0 $::bias_track_y(M:VBD) 2 3

    # C2 and R2 on DET
    # The generator clamps a MIM side to 30 um unless its own wmax and
    # lmax are raised; 31 um passes both DRC decks
    bias_dev XC2 sky130_fd_pr__cap_mim_m3_1 121.0 46.0 \
        {w 31 l 31 wmax 31 lmax 31}
    bias_rect metal4 101.6 44.0 106.0 46.0
    bias_via 101.8 45.0 3 4
    bias_rect metal3 137.13 2.6 137.43 30.6
    bias_via 137.28 2.6 3 5

    bias_dev XR2 sky130_fd_pr__res_high_po_1p41 140.5 64.0 \
        {w 1.41 l 64 viagl 100}
    bias_via 140.5 97.0 1 3
    bias_rise D DET 140.5 97.0

    # Ring ties of R1 and R2 and the bottom head of R2 to VSS
    bias_rect metal1 139.115 30.2 140.0 30.8
    bias_rect metal1 139.115 2.3 139.345 30.8
    bias_rect metal1 139.115 2.3 140.0 2.9
    bias_via 140.0 2.6 1 5
    bias_rect metal1 169.145 2.3 169.375 4.0
    bias_rect metal1 167.5 2.3 169.375 2.9
    bias_via 167.5 2.6 1 5

    # ---------------------------------------------------------------
    # Supply ties to the straps

    foreach x {17.5 63.0 76.7 98.6} {
        bias_vss_tie $x [bias_use M VSS $x]
        bias_via $x $::bias_track_y(M:VSS) 2 3
    }
    foreach x {44.0 77.2 97.0} {
        bias_vdd_tie $x [bias_use M VDD $x]
        bias_via $x $::bias_track_y(M:VDD) 2 3
    }

    bias_tracks

    # Internal net names
    foreach net {pbias nc nd pd_b det_b sel3_b sel2_b sel1_b sel0_b
                 sel3_buf sel2_buf sel1_buf sel0_buf} {
        set x [lindex [lsort -real $::bias_track_x(M:$net)] 0]
        set y $::bias_track_y(M:$net)
        bias_label $net metal2 $x [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    }
    foreach net {VBD DET} {
        set x [lindex [lsort -real $::bias_track_x(M:$net)] end]
        set y $::bias_track_y(M:$net)
        bias_label $net metal2 [expr {$x - 0.2}] [expr {$y - 0.1}] $x [expr {$y + 0.1}]
    }
    foreach net {rfg mir en_b en_buf} {
        set x [lindex [lsort -real $::bias_track_x(D:$net)] 0]
        set y $::bias_track_y(D:$net)
        bias_label $net metal2 $x [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    }

    select clear
    box values 0 0 0 0
    units {*}$units_before
}
