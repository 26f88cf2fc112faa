# geometry helpers
proc slitank_bias_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc slitank_bias_box {x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [slitank_bias_snap $x0]um [slitank_bias_snap $y0]um \
        [slitank_bias_snap $x1]um [slitank_bias_snap $y1]um
}

proc slitank_bias_paint {layer x0 y0 x1 y1} {
    slitank_bias_box $x0 $y0 $x1 $y1
    paint $layer
}

# via centred on (x, y), with the extra metal enclosure along dir
proc slitank_bias_via {type x y {w 0} {h 0} {dir v}} {
    switch $type {
        via1 {set size 0.26; set lower m1; set upper m2; set upgrow 0.05}
        via2 {set size 0.28; set lower m2; set upper m3; set upgrow 0.05}
        via3 {set size 0.32; set lower m3; set upper m4; set upgrow 0.01}
    }
    set grow 0.05
    if {$w < $size} {set w $size}
    if {$h < $size} {set h $size}
    set x0 [expr {$x - $w / 2.0}]
    set x1 [expr {$x + $w / 2.0}]
    set y0 [expr {$y - $h / 2.0}]
    set y1 [expr {$y + $h / 2.0}]
    if {$dir eq "v"} {
        slitank_bias_paint $lower $x0 [expr {$y0 - $grow}] $x1 [expr {$y1 + $grow}]
        slitank_bias_paint $upper $x0 [expr {$y0 - $upgrow}] $x1 [expr {$y1 + $upgrow}]
    } else {
        slitank_bias_paint $lower [expr {$x0 - $grow}] $y0 [expr {$x1 + $grow}] $y1
        slitank_bias_paint $upper [expr {$x0 - $upgrow}] $y0 [expr {$x1 + $upgrow}] $y1
    }
    if {$type eq "via3"} {
        slitank_bias_paint m3 [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
            [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    if {$type eq "via2"} {
        slitank_bias_paint m3 [expr {$x0 - $upgrow}] [expr {$y0 - $upgrow}] \
            [expr {$x1 + $upgrow}] [expr {$y1 + $upgrow}]
    }
    slitank_bias_paint $type $x0 $y0 $x1 $y1
}

# via1 and via2 on one spot, from m1 up to m3
proc slitank_bias_stack {x y} {
    slitank_bias_via via1 $x $y
    slitank_bias_via via2 $x $y
}

proc slitank_bias_label {name layer x0 y0 x1 y1 {port 0}} {
    slitank_bias_box $x0 $y0 $x1 $y1
    label $name c $layer
    if {$port} {port make}
    return [list $name $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {slitank_bias_snap $v}]]
}

# one generator cell per parameter set, placed by its centre
proc slitank_bias_device {name type params x y {orient 0}} {
    global slitank_bias_cells
    set key "$type $params"
    if {![info exists slitank_bias_cells($key)] || \
            [cellname list exists $slitank_bias_cells($key)] == 0} {
        box values 0 0 0 0
        magic::gencell sky130::$type $name {*}$params
        set slitank_bias_cells($key) [instance list celldef $name]
        select cell $name
        delete
    }
    select clear
    getcell $slitank_bias_cells($key) $orient child 0 0 parent \
        [slitank_bias_snap $x]um [slitank_bias_snap $y]um
    identify $name
    select clear
}

# mosfet with its gate contacts on top only, so that every diffusion column can
# drop to the tracks below; returns the offsets that its wiring needs
proc slitank_bias_mos {name type w l nf x y} {
    slitank_bias_device $name sky130_fd_pr__$type \
        [list w $w l $l nf $nf botc 0 viagl 100 viagr 100] $x $y
    switch -glob $type {
        pfet* {set shift 0.18; set pad 0.205; set ring 0.74; set side 0.63; set edge 0.57}
        nfet_03v3* {set shift 0.155; set pad 0.16; set ring 0.955; set side 0.785; set edge 0.67}
        default {set shift 0.155; set pad 0.16; set ring 0.715; set side 0.605; set edge 0.57}
    }
    set pitch [expr {$l + 0.29}]
    set top [expr {$y + $w / 2.0 - $shift}]
    return [dict create x $x nf $nf l $l pitch $pitch \
        bottom [expr {$y - $w / 2.0 - $shift}] top $top \
        pad0 [expr {$top + $pad}] pad1 [expr {$top + $pad + 0.23}] \
        ring [expr {$y - $w / 2.0 - $ring}] \
        side [expr {$y - $w / 2.0 - $side}] \
        sidex [expr {$nf * $pitch / 2.0 + $edge}]]
}

proc slitank_bias_node {device k} {
    dict with device {
        return [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
}

proc slitank_bias_finger {device i} {
    return [expr {[slitank_bias_node $device $i] + [dict get $device pitch] / 2.0}]
}

# drop each node whose net has a track to that track
proc slitank_bias_drops {device nets tracks} {
    set bottom [expr {[dict get $device bottom] + 0.1}]
    for {set k 0} {$k <= [dict get $device nf]} {incr k} {
        set net [lindex $nets $k]
        if {![dict exists $tracks $net]} continue
        set x [slitank_bias_node $device $k]
        set y [dict get $tracks $net]
        slitank_bias_paint m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $bottom
        slitank_bias_via via1 $x $y
    }
}

# guard ring sides down to the supply track
proc slitank_bias_ring {device y} {
    foreach s {-1 1} {
        set x [expr {[dict get $device x] + $s * [dict get $device sidex]}]
        slitank_bias_paint m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [dict get $device side]
        slitank_bias_via via1 $x $y
    }
}

# gate bar over the contacts of fingers first to last
proc slitank_bias_gate {device first last} {
    set half [expr {[dict get $device l] / 2.0 - 0.02}]
    slitank_bias_paint m1 [expr {[slitank_bias_finger $device $first] - $half}] [dict get $device pad0] \
        [expr {[slitank_bias_finger $device $last] + $half}] [dict get $device pad1]
}

# via above the gate bar at finger i; returns its centre
proc slitank_bias_gate_via {device i} {
    set x [slitank_bias_finger $device $i]
    set y [expr {[dict get $device pad1] + 0.25}]
    slitank_bias_paint m1 [expr {$x - 0.13}] [dict get $device pad0] [expr {$x + 0.13}] $y
    slitank_bias_via via1 $x $y
    return [list $x $y]
}

# join a drain column to the gate bar above it
proc slitank_bias_tie {device k} {
    set x [slitank_bias_node $device $k]
    slitank_bias_paint m1 [expr {$x - 0.115}] [expr {[dict get $device top] - 0.05}] \
        [expr {$x + 0.115}] [expr {[dict get $device pad0] + 0.05}]
}

# resistor contact ends: centre of the via on each end
proc slitank_bias_ends {x y l} {
    set end [expr {$l / 2.0 - 0.08 + 1.0775}]
    foreach s {1 -1} {
        set yc [expr {$y + $s * $end}]
        slitank_bias_paint m1 [expr {$x - 0.16}] [expr {$yc - 1.0525}] [expr {$x + 0.16}] [expr {$yc + 1.0525}]
    }
    return [list [expr {$y + $end}] [expr {$y - $end}]]
}

proc slitank_bias_track {y x0 x1 {h 0.32}} {
    slitank_bias_paint m2 $x0 [expr {$y - $h / 2.0}] $x1 [expr {$y + $h / 2.0}]
}

proc slitank_bias_line {x y0 y1} {
    slitank_bias_paint m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

proc draw_slitank_bias {} {
    # vbias leg, native replica and follower (finger width, length, fingers) and
    # the replica's gate resistor, um
    set leg_width 4
    set leg_length 2
    set leg_fingers 6
    set native_width 10
    set native_length 0.5
    set replica_fingers 1
    set follower_fingers 3
    set rg_length 48

    load slitank_bias -force
    select top cell
    select area
    delete
    erase labels
    select clear
    box values 0 0 0 0

    set xmin -101.0
    set xmax 100.0
    set ymin -40.0
    set ymax 40.0
    set pins {}

    # riser columns at the top edge, reaching the replica and the varactor bus
    set xiref -78.0
    set xgate -74.0
    set xvc -71.0
    set xraw -68.0

    # cascode row: the direct leg's cascode and the replica leg's beside it
    set c4 [slitank_bias_mos xm4 pfet_01v8_lvt 2 0.5 28 -58.0 31.5]
    set c5 [slitank_bias_mos xm5c pfet_01v8_lvt 2 0.5 2 -41.0 31.5]
    set t1 [expr {[dict get $c4 ring] - 0.55}]
    set cascode [dict create vdd $t1 d3 [expr {$t1 - 0.75}] d5 [expr {$t1 - 0.75}] \
        vc [expr {$t1 - 1.35}] vraw [expr {$t1 - 1.95}]]
    set nets4 {}
    for {set k 0} {$k <= 28} {incr k} {
        lappend nets4 [expr {$k % 2 ? "vc" : "d3"}]
    }
    slitank_bias_drops $c4 $nets4 $cascode
    slitank_bias_drops $c5 {d5 vraw d5} $cascode
    foreach device [list $c4 $c5] {
        slitank_bias_ring $device $t1
    }
    slitank_bias_track $t1 $xmin [expr {-41.0 + [dict get $c5 sidex] + 0.2}] 0.6
    slitank_bias_track [dict get $cascode d3] [expr {[slitank_bias_node $c4 0] - 0.2}] [expr {[slitank_bias_node $c4 28] + 0.2}]
    slitank_bias_track [dict get $cascode d5] [expr {[slitank_bias_node $c5 0] - 0.2}] [expr {[slitank_bias_node $c5 2] + 0.2}]
    slitank_bias_track [dict get $cascode vc] [expr {$xvc - 0.2}] [expr {[slitank_bias_node $c4 27] + 0.2}]
    slitank_bias_track [dict get $cascode vraw] [expr {$xraw - 0.2}] 3.2
    lappend pins [list vdd m2 $xmin [expr {$t1 - 0.3}] [expr {$xmin + 0.5}] [expr {$t1 + 0.3}]]

    # cascode gates, joined over the rings and taken down to nc
    slitank_bias_gate $c4 0 27
    slitank_bias_gate $c5 0 1
    lassign [slitank_bias_gate_via $c4 27] xa ygate
    lassign [slitank_bias_gate_via $c5 0] xb
    slitank_bias_track $ygate [expr {$xa - 0.2}] [expr {$xb + 0.2}] 0.36

    # pfet mirror as one row of 2 um fingers: xm5's two fingers at the ends, the
    # rest common-centroid about the middle, and an end dummy beyond each xm5 finger
    # tied to the xm5 drain, so that it carries no current
    set mirror [slitank_bias_mos xm1 pfet_01v8_lvt 2 1 38 -50.0 24.0]
    set slots {d3 n1 n1 d3 n1 n1 d3 n1 d3 n1 d3 n1 n1 d3 n1 n1 d3}
    set nets {d5 d5}
    foreach slot $slots {
        lappend nets vdd $slot
    }
    lappend nets vdd d5 d5
    set t1 [expr {[dict get $mirror ring] - 0.55}]
    set tracks [dict create vdd $t1 d3 [expr {$t1 - 0.75}] d5 [expr {$t1 - 1.35}]]
    slitank_bias_drops $mirror $nets $tracks
    slitank_bias_ring $mirror $t1
    slitank_bias_track $t1 $xmin [expr {-50.0 + [dict get $mirror sidex] + 0.2}] 0.6
    slitank_bias_track [dict get $tracks d3] [expr {[slitank_bias_node $mirror 3] - 0.2}] [expr {[slitank_bias_node $mirror 35] + 0.2}]
    slitank_bias_track [dict get $tracks d5] [expr {[slitank_bias_node $mirror 0] - 0.2}] [expr {[slitank_bias_node $mirror 38] + 0.2}]
    lappend pins [list vdd m2 $xmin [expr {$t1 - 0.3}] [expr {$xmin + 0.5}] [expr {$t1 + 0.3}]]

    # mirror gate with the diode's drains on it, dummies to their outer column
    slitank_bias_gate $mirror 1 36
    for {set k 0} {$k <= 38} {incr k} {
        if {[lindex $nets $k] eq "n1"} {
            slitank_bias_tie $mirror $k
        }
    }
    set half [expr {1.0 / 2.0 - 0.02}]
    foreach {k i} {0 0 38 37} {
        set x [slitank_bias_node $mirror $k]
        set xf [slitank_bias_finger $mirror $i]
        slitank_bias_paint m1 [expr {$x - 0.115}] [expr {[dict get $mirror top] - 0.05}] \
            [expr {$x + 0.115}] [dict get $mirror pad1]
        slitank_bias_paint m1 $x [dict get $mirror pad0] [expr {$xf + ($k ? -$half : $half)}] [dict get $mirror pad1]
    }

    # mirror drains to the cascode sources
    slitank_bias_via via2 -51.0 [dict get $tracks d3]
    slitank_bias_via via2 -51.0 [dict get $cascode d3]
    slitank_bias_line -51.0 [dict get $tracks d3] [dict get $cascode d3]
    slitank_bias_via via2 -41.0 [dict get $tracks d5]
    slitank_bias_via via2 -41.0 [dict get $cascode d5]
    slitank_bias_line -41.0 [dict get $tracks d5] [dict get $cascode d5]

    # sink row: the cascode on iref above the copy of the reference diode, and
    # the cascode bias and centre resistors beside them
    set sinkc [slitank_bias_mos xsinkc nfet_01v8_lvt 5 0.5 4 -70.0 12.0]
    set sink [slitank_bias_mos xsink nfet_01v8 1 0.4 3 -62.0 12.0]
    set t1 [expr {[dict get $sinkc ring] - 0.55}]
    set tracks [dict create vss $t1 ns [expr {$t1 - 0.75}] nc [expr {$t1 - 1.35}]]
    slitank_bias_drops $sinkc {ns nc ns nc ns} $tracks
    slitank_bias_drops $sink {vss ns vss ns} $tracks
    foreach device [list $sinkc $sink] {
        slitank_bias_ring $device $t1
    }
    set xrb [slitank_bias_finger $mirror 15]
    set xrc -48.0
    set rc_length 6.3
    slitank_bias_device xrb sky130_fd_pr__res_high_po_0p35 {l 2.0 viagl 100 viagr 100} $xrb 12.0
    slitank_bias_device xrc sky130_fd_pr__res_high_po_0p35 [list l $rc_length viagl 100 viagr 100] $xrc 12.0
    slitank_bias_track $t1 $xmin [expr {$xrc + 0.88}] 0.6
    slitank_bias_track [dict get $tracks ns] [expr {[slitank_bias_node $sinkc 0] - 0.2}] [expr {[slitank_bias_node $sink 3] + 0.2}]
    slitank_bias_track [dict get $tracks nc] [expr {[slitank_bias_node $sinkc 1] - 0.2}] -44.3
    lappend pins [list vss m2 $xmin [expr {$t1 - 0.3}] [expr {$xmin + 0.5}] [expr {$t1 + 0.3}]]

    # resistor rings to vss, xrc's foot on vss, xrb from the mirror gate to nc
    foreach {x l} [list $xrb 2.0 $xrc $rc_length] {
        set side [expr {12.0 - $l / 2.0 + 0.08 - 2.7}]
        foreach s {-1 1} {
            set xs [expr {$x + $s * 0.74}]
            slitank_bias_paint m1 [expr {$xs - 0.115}] $t1 [expr {$xs + 0.115}] [expr {$side + 0.1}]
            slitank_bias_via via1 $xs $t1
        }
    }
    lassign [slitank_bias_ends $xrc 12.0 $rc_length] vc_end vss_end
    slitank_bias_via via1 $xrc $t1
    lassign [slitank_bias_ends $xrb 12.0 2.0] n1_end nc_end
    slitank_bias_paint m1 [expr {$xrb - 0.115}] [dict get $tracks nc] [expr {$xrb + 0.115}] $nc_end
    slitank_bias_via via1 $xrb [dict get $tracks nc]
    lassign [slitank_bias_gate_via $mirror 15] x ygate
    slitank_bias_via via2 $xrb $ygate
    slitank_bias_stack $xrb $n1_end
    slitank_bias_line $xrb $n1_end $ygate

    # nc up to the cascode gates, vc down to the centre resistor
    set cascode_gate [expr {[dict get $c4 pad1] + 0.25}]
    slitank_bias_via via2 -44.5 [dict get $tracks nc]
    slitank_bias_via via2 -44.5 $cascode_gate
    slitank_bias_line -44.5 [dict get $tracks nc] $cascode_gate
    slitank_bias_via via2 $xrc [dict get $cascode vc]
    slitank_bias_stack $xrc $vc_end
    slitank_bias_line $xrc $vc_end [dict get $cascode vc]

    # filter: ten strips in series, vraw in and vgate out at the bottom
    set xf 10.0
    slitank_bias_device xrf sky130_fd_pr__res_high_po_0p35 {l 50 nx 10 viagl 100 viagr 100} $xf 0.0
    set end [expr {50 / 2.0 - 0.08 + 1.0775}]
    for {set i 0} {$i < 9} {incr i} {
        set y [expr {$i % 2 ? -$end : $end}]
        slitank_bias_paint m1 [expr {$xf + ($i - 4.5) * 0.83 - 0.125}] [expr {$y - 0.55}] \
            [expr {$xf + ($i - 3.5) * 0.83 + 0.125}] [expr {$y + 0.55}]
    }
    set xin [expr {$xf - 4.5 * 0.83}]
    set xout [expr {$xf + 4.5 * 0.83}]
    foreach x [list $xin $xout] {
        slitank_bias_paint m1 [expr {$x - 0.16}] [expr {-$end - 1.0525}] [expr {$x + 0.16}] [expr {-$end + 1.0525}]
        slitank_bias_via via1 $x -$end
    }
    slitank_bias_track -$end 3.0 $xin 0.36
    slitank_bias_via via2 3.0 -$end
    slitank_bias_via via2 3.0 [dict get $cascode vraw]
    slitank_bias_line 3.0 -$end [dict get $cascode vraw]
    slitank_bias_track -$end $xout 16.5 0.36
    slitank_bias_via via2 16.5 -$end

    # filter capacitor: nine units, bottom plates joined on met3 and taken down to
    # the vss track, top plates joined on met4 along the top edge
    set xc 60.0
    slitank_bias_device xcf sky130_fd_pr__cap_mim_m3_1 {w 23.2 l 23.2 nx 3 ny 3} $xc 0.0
    slitank_bias_paint m3 [expr {$xc - 38.79}] -39.6 [expr {$xc + 38.79}] 36.6
    slitank_bias_track -39.1 $xmin $xmax 1.0
    slitank_bias_paint via2 [expr {$xc - 38.0}] -39.5 [expr {$xc + 38.0}] -38.7
    foreach x {-26.99 -0.73 25.53} {
        slitank_bias_paint m4 [expr {$xc + $x - 0.26}] 37.0 [expr {$xc + $x + 0.26}] 38.2
    }
    slitank_bias_paint m4 [expr {$xgate - 0.3}] 37.7 [expr {$xc + 25.79}] 38.7
    slitank_bias_line 16.5 -$end 38.2
    slitank_bias_via via3 16.5 38.2
    lappend pins [list vss m2 $xmin -39.6 [expr {$xmin + 0.5}] -38.6]
    lappend pins [list vss m2 [expr {$xmax - 0.5}] -39.6 $xmax -38.6]

    # filter ring to vss
    foreach s {-1 1} {
        set x [expr {$xf + $s * 4.475}]
        slitank_bias_paint m1 [expr {$x - 0.115}] -39.1 [expr {$x + 0.115}] -27.5
        slitank_bias_via via1 $x -39.1
    }

    # iref from the top edge to the sink gates
    set yiref 39.3
    slitank_bias_track $yiref [expr {$xiref - 0.2}] 32.2 0.6
    slitank_bias_via via2 32.0 $yiref
    slitank_bias_line 32.0 $yiref $ymax
    slitank_bias_via via2 $xiref $yiref
    slitank_bias_gate $sinkc 0 3
    slitank_bias_gate $sink 0 2
    lassign [slitank_bias_gate_via $sinkc 2] xa ya
    lassign [slitank_bias_gate_via $sink 1] xb yb
    slitank_bias_via via2 $xiref $ya
    slitank_bias_line $xiref $ya $yiref
    slitank_bias_track $ya [expr {$xiref - 0.2}] [expr {$xb + 0.18}] 0.36
    slitank_bias_paint m2 [expr {$xb - 0.18}] $yb [expr {$xb + 0.18}] $ya

    # risers to the top edge
    slitank_bias_via via3 $xgate 38.2
    slitank_bias_line $xgate 38.2 $ymax
    slitank_bias_via via2 $xvc [dict get $cascode vc]
    slitank_bias_line $xvc [dict get $cascode vc] $ymax
    slitank_bias_via via2 $xraw [dict get $cascode vraw]
    slitank_bias_line $xraw [dict get $cascode vraw] $ymax
    foreach {net x} [list iref 32.0 vgate $xgate vc $xvc vraw $xraw] {
        lappend pins [slitank_bias_label $net m3 [expr {$x - 0.2}] [expr {$ymax - 0.5}] [expr {$x + 0.2}] $ymax]
    }

    # vbias leg right of the pfet mirror, its gate contacts level with the mirror's
    set y [expr {[dict get $mirror top] + 0.18 - $leg_width / 2.0}]
    set x [expr {-19.87 + $leg_fingers * ($leg_length + 0.29) / 2.0}]
    set leg [slitank_bias_mos xm6 pfet_01v8_lvt $leg_width $leg_length $leg_fingers $x $y]
    set t1 [expr {[dict get $leg ring] - 0.55}]
    set legtracks [dict create vdd $t1 vbg [expr {$t1 - 0.75}]]
    set nets {}
    for {set k 0} {$k <= $leg_fingers} {incr k} {
        lappend nets [expr {$k % 2 ? "vbg" : "vdd"}]
    }
    slitank_bias_drops $leg $nets $legtracks
    slitank_bias_ring $leg $t1
    slitank_bias_track [dict get $legtracks vbg] [expr {[slitank_bias_node $leg 1] - 0.2}] \
        [expr {[slitank_bias_node $leg [expr {$leg_fingers - 1}]] + 0.2}]
    slitank_bias_gate $leg 0 [expr {$leg_fingers - 1}]
    lassign [slitank_bias_gate_via $leg 0] xa ygate
    lassign [slitank_bias_gate_via $mirror 36] xb
    slitank_bias_track $ygate [expr {$xb - 0.2}] [expr {$xa + 0.2}] 0.36

    # its vdd track joins the mirror's at the mirror's ring
    set xjoin [expr {-50.0 + [dict get $mirror sidex]}]
    set mirror_vdd [expr {[dict get $mirror ring] - 0.55}]
    slitank_bias_paint m2 [expr {$xjoin - 0.13}] [expr {$t1 - 0.3}] [expr {$xjoin + 0.27}] [expr {$mirror_vdd + 0.3}]

    # native replica and follower side by side in one orientation, well apart
    # from thin-oxide diffusion for the hvi and native spacing rules
    set yn 5.0
    set xr -13.25
    set replica [slitank_bias_mos xrepb nfet_03v3_nvt $native_width $native_length $replica_fingers $xr $yn]
    set xf [expr {$xr + [dict get $replica sidex] + 1.3 + $follower_fingers * ($native_length + 0.29) / 2.0 + 0.67}]
    set follower [slitank_bias_mos xfol nfet_03v3_nvt $native_width $native_length $follower_fingers $xf $yn]
    set t1 [expr {[dict get $replica ring] - 0.55}]
    set tracks [dict create vss $t1 vdd [expr {$t1 - 0.75}] xg [expr {$t1 - 1.35}] vbias [expr {$t1 - 2.1}]]
    set replica_nets {}
    for {set k 0} {$k <= $replica_fingers} {incr k} {
        lappend replica_nets [expr {$k % 2 ? "xg" : "vbg"}]
    }
    slitank_bias_drops $replica $replica_nets $tracks
    set nets {}
    for {set k 0} {$k <= $follower_fingers} {incr k} {
        lappend nets [expr {$k % 2 ? "vdd" : "vbias"}]
    }
    slitank_bias_drops $follower $nets $tracks
    foreach device [list $replica $follower] {
        slitank_bias_ring $device $t1
    }

    # replica diode: its drain columns on the gate bar, stretched over the end columns
    slitank_bias_gate $replica 0 [expr {$replica_fingers - 1}]
    foreach k [lsearch -all $replica_nets vbg] {
        slitank_bias_tie $replica $k
    }
    foreach k [list 0 $replica_fingers] i [list 0 [expr {$replica_fingers - 1}]] {
        if {[lindex $replica_nets $k] ne "vbg"} continue
        slitank_bias_paint m1 [expr {[slitank_bias_node $replica $k] - 0.115}] [dict get $replica pad0] \
            [slitank_bias_finger $replica $i] [dict get $replica pad1]
    }

    # both gates on one track, vbg down to it from the leg's drains
    slitank_bias_gate $follower 0 [expr {$follower_fingers - 1}]
    lassign [slitank_bias_gate_via $replica 0] xa ygate
    lassign [slitank_bias_gate_via $follower [expr {$follower_fingers / 2}]] xb
    slitank_bias_track $ygate [expr {$xa - 0.2}] [expr {$xb + 0.2}] 0.36
    set xline [expr {($xr + [dict get $replica sidex] + $xf - [dict get $follower sidex]) / 2.0}]
    slitank_bias_via via2 $xline $ygate
    slitank_bias_via via2 $xline [dict get $legtracks vbg]
    slitank_bias_line $xline $ygate [dict get $legtracks vbg]

    # gate resistor flat below them, far end on vss, near end up to xg; one strip,
    # because every strip in series would add its own contact resistance
    set xe [expr {$xr - [dict get $replica sidex] - 1.0}]
    set end [expr {$rg_length / 2.0 - 0.08 + 1.0775}]
    set yr -8.0
    slitank_bias_device xrg sky130_fd_pr__res_high_po_0p35 [list l $rg_length viagl 100 viagr 100] \
        [expr {$xe - $end}] $yr 90
    set xv [expr {$xe - 2.0 * $end}]
    foreach x [list $xe $xv] {
        slitank_bias_paint m1 [expr {$x - 1.0525}] [expr {$yr - 0.16}] [expr {$x + 1.0525}] [expr {$yr + 0.16}]
    }
    slitank_bias_paint m1 [expr {$xv - 0.115}] -39.1 [expr {$xv + 0.115}] $yr
    slitank_bias_via via1 $xv -39.1
    slitank_bias_stack $xe $yr
    slitank_bias_via via2 $xe [dict get $tracks xg]
    slitank_bias_line $xe $yr [dict get $tracks xg]

    # vss down to the bottom track, vdd up to the leg's, vbias out to the left edge
    set xfr [expr {$xf + [dict get $follower sidex]}]
    set xs [expr {$xfr + 1.0}]
    set xd [expr {$xfr + 2.0}]
    slitank_bias_track $t1 [expr {$xr - [dict get $replica sidex] - 0.2}] [expr {$xs + 0.2}] 0.6
    slitank_bias_via via2 $xs $t1
    slitank_bias_via via2 $xs -39.1
    slitank_bias_line $xs -39.1 $t1
    slitank_bias_track [dict get $tracks vdd] [expr {[slitank_bias_node $follower 1] - 0.2}] [expr {$xd + 0.2}]
    slitank_bias_track [dict get $legtracks vdd] [expr {$xjoin - 0.13}] [expr {$xd + 0.2}] 0.6
    slitank_bias_via via2 $xd [dict get $tracks vdd]
    slitank_bias_via via2 $xd [dict get $legtracks vdd]
    slitank_bias_line $xd [dict get $tracks vdd] [dict get $legtracks vdd]
    slitank_bias_track [dict get $tracks xg] [expr {$xe - 0.2}] \
        [expr {[slitank_bias_node $replica $replica_fingers] + 0.2}]
    set y [dict get $tracks vbias]
    slitank_bias_track $y $xmin [expr {[slitank_bias_node $follower [expr {2 * ($follower_fingers / 2)}]] + 0.2}] 0.6
    lappend pins [list vbias m2 $xmin [expr {$y - 0.3}] [expr {$xmin + 0.5}] [expr {$y + 0.3}]]

    foreach pin $pins {
        if {[lindex $pin 0] in {vdd vss vbias}} {
            slitank_bias_label {*}$pin 1
        }
    }
    return [dict create bbox [list $xmin $ymin $xmax $ymax] pins $pins]
}

# the replica of the varactor device, drawn apart so that it sits beside the
# varactors: nfet_01v8 in their orientation, 5 um fingers at L = 0.5 um, drains on
# the gate bar, sources on vc
proc draw_slitank_bias_replica {} {
    load slitank_bias_replica -force
    select top cell
    select area
    delete
    erase labels
    select clear
    box values 0 0 0 0

    set xmin -3.0
    set xmax 2.5
    set replica [slitank_bias_mos xrep nfet_01v8 5 0.5 4 0.0 0.0]
    set t1 [expr {[dict get $replica ring] - 0.55}]
    set tracks [dict create vss $t1 vc [expr {$t1 - 0.75}]]
    slitank_bias_drops $replica {vc vraw vc vraw vc} $tracks
    slitank_bias_ring $replica $t1
    slitank_bias_gate $replica 0 3
    foreach k {1 3} {
        slitank_bias_tie $replica $k
    }
    lassign [slitank_bias_gate_via $replica 0] x ygate
    slitank_bias_track $ygate $xmin [expr {$x + 0.18}] 0.36
    slitank_bias_track $t1 $xmin [expr {[dict get $replica sidex] + 0.2}] 0.6
    slitank_bias_track [dict get $tracks vc] $xmin [expr {[slitank_bias_node $replica 4] + 0.2}]

    set pins {}
    foreach {net y h} [list vraw $ygate 0.36 vss $t1 0.6 vc [dict get $tracks vc] 0.32] {
        lappend pins [slitank_bias_label $net m2 $xmin [expr {$y - $h / 2.0}] [expr {$xmin + 0.5}] [expr {$y + $h / 2.0}] 1]
    }
    return [dict create bbox [list $xmin [expr {$t1 - 1.1}] $xmax 3.4] pins $pins]
}
