# unit mims and switch fingers per bit, lsb first
set slitank_bank_units {1 2 4 8 16}
set slitank_bank_fingers {5 10 20 40 80}

# fixed pair side, retrimmed after extraction
set slitank_bank_fixed 8.9

# geometry helpers
proc slitank_bank_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc slitank_bank_box {x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [slitank_bank_snap $x0]um [slitank_bank_snap $y0]um \
        [slitank_bank_snap $x1]um [slitank_bank_snap $y1]um
}

proc slitank_bank_paint {layer x0 y0 x1 y1} {
    slitank_bank_box $x0 $y0 $x1 $y1
    paint $layer
}

# via centred on (x, y), with the extra metal enclosure along dir
proc slitank_bank_via {type x y {w 0} {h 0} {dir v}} {
    switch $type {
        via1 {set size 0.26; set lower m1; set upper m2; set grow 0.05; set upgrow 0.05}
        via2 {set size 0.28; set lower m2; set upper m3; set grow 0.05; set upgrow 0.05}
        via3 {set size 0.32; set lower m3; set upper m4; set grow 0.05; set upgrow 0.01}
    }
    if {$w < $size} {set w $size}
    if {$h < $size} {set h $size}
    set x0 [expr {$x - $w / 2.0}]
    set x1 [expr {$x + $w / 2.0}]
    set y0 [expr {$y - $h / 2.0}]
    set y1 [expr {$y + $h / 2.0}]
    if {$dir eq "v"} {
        slitank_bank_paint $lower $x0 [expr {$y0 - $grow}] $x1 [expr {$y1 + $grow}]
        slitank_bank_paint $upper $x0 [expr {$y0 - $upgrow}] $x1 [expr {$y1 + $upgrow}]
    } else {
        slitank_bank_paint $lower [expr {$x0 - $grow}] $y0 [expr {$x1 + $grow}] $y1
        slitank_bank_paint $upper [expr {$x0 - $upgrow}] $y0 [expr {$x1 + $upgrow}] $y1
    }
    if {$type eq "via3"} {
        slitank_bank_paint m3 [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
            [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    if {$type eq "via2"} {
        slitank_bank_paint m3 [expr {$x0 - $upgrow}] [expr {$y0 - $upgrow}] \
            [expr {$x1 + $upgrow}] [expr {$y1 + $upgrow}]
    }
    slitank_bank_paint $type $x0 $y0 $x1 $y1
}

# via1 and via2 on one spot, from m1 up to m3
proc slitank_bank_stack {x y {dir v}} {
    slitank_bank_via via1 $x $y 0 0 $dir
    slitank_bank_via via2 $x $y 0 0 $dir
}

proc slitank_bank_label {name layer x0 y0 x1 y1 {port 0}} {
    slitank_bank_box $x0 $y0 $x1 $y1
    label $name c $layer
    if {$port} {port make}
}

# one generator cell per parameter set, placed by its origin
proc slitank_bank_device {name type params x y {orient 0}} {
    global slitank_bank_cells
    set key "$type $params"
    if {![info exists slitank_bank_cells($key)] || \
            [cellname list exists $slitank_bank_cells($key)] == 0} {
        box values 0 0 0 0
        magic::gencell sky130::$type $name {*}$params
        set slitank_bank_cells($key) [instance list celldef $name]
        select cell $name
        delete
    }
    select clear
    getcell $slitank_bank_cells($key) $orient child 0 0 parent \
        [slitank_bank_snap $x]um [slitank_bank_snap $y]um
    identify $name
    select clear
}

# floating switch on the centre line, split into rows of at most 80 fingers
proc slitank_bank_switch {name fingers yb plane} {
    set rows [expr {($fingers + 79) / 80}]
    set nf [expr {$fingers / $rows}]
    set half [expr {0.24 * $nf}]
    for {set i 0} {$i < $rows} {incr i} {
        set yc [expr {$yb + 7.0 * $i}]

        # the generator takes the width per finger
        slitank_bank_device ${name}_$i sky130_fd_pr__nfet_01v8 \
            [list w 2.5 l 0.15 nf $nf viagt 100] 0 $yc

        # source and drain strips onto two m2 buses
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {-$half + 0.48 * $j}]
            if {$j % 2 == 0} {
                slitank_bank_via via1 $x [expr {$yc + 0.6}]
            } else {
                slitank_bank_via via1 $x [expr {$yc - 0.6}]
            }
        }
        slitank_bank_paint m2 [expr {-$half - 1.3}] [expr {$yc + 0.3}] \
            [expr {$half + 0.13}] [expr {$yc + 1.0}]
        slitank_bank_paint m2 [expr {-$half - 0.13}] [expr {$yc - 1.0}] \
            [expr {$half + 1.3}] [expr {$yc - 0.3}]
        slitank_bank_via via2 [expr {-$half - 1.0}] [expr {$yc + 0.65}] 0.5 0.5
        slitank_bank_via via2 [expr {$half + 1.0}] [expr {$yc - 0.65}] 0.5 0.5
        slitank_bank_paint m3 [expr {-$half - 0.75}] [expr {$yc + 0.3}] \
            [expr {-$plane}] [expr {$yc + 1.0}]
        slitank_bank_paint m3 [expr {$half + 0.75}] [expr {$yc - 1.0}] \
            $plane [expr {$yc - 0.3}]

        # gate bars joined at the left end
        slitank_bank_paint m1 [expr {-$half - 0.62}] [expr {$yc + 1.41}] \
            [expr {$half - 0.1}] [expr {$yc + 1.64}]
        slitank_bank_paint m1 [expr {-$half - 0.62}] [expr {$yc - 1.64}] \
            [expr {$half - 0.1}] [expr {$yc - 1.41}]
        slitank_bank_paint m1 [expr {-$half - 0.62}] [expr {$yc - 2.9}] \
            [expr {-$half - 0.34}] [expr {$yc + 1.64}]
        slitank_bank_paint m1 [expr {-$half - 1.6}] [expr {$yc - 2.9}] \
            [expr {-$half - 0.34}] [expr {$yc - 2.6}]

        # ring to the vss spine at the right end
        slitank_bank_paint m1 [expr {$half + 0.3}] [expr {$yc + 1.95}] \
            [expr {$half + 1.6}] [expr {$yc + 2.12}]
    }

    # gate spine on the left, vss spine on the right
    set ytop [expr {$yb + 7.0 * ($rows - 1)}]
    slitank_bank_paint m1 [expr {-$half - 1.6}] [expr {$yb - 2.9}] \
        [expr {-$half - 1.3}] [expr {$ytop - 2.6}]
    slitank_bank_paint m1 [expr {-$half - 0.62}] [expr {$yb - 3.95}] \
        [expr {-$half - 0.34}] [expr {$yb - 2.6}]
    slitank_bank_via via1 [expr {-$half - 0.48}] [expr {$yb - 3.75}]
    slitank_bank_paint m1 [expr {$half + 1.3}] [expr {$yb + 1.95}] \
        [expr {$half + 1.6}] [expr {$ytop + 2.85}]
    slitank_bank_via via1 [expr {$half + 1.45}] [expr {$ytop + 2.65}]
    return $ytop
}

# nfet or pfet with nf fingers at (s * u, y); +u points away from the centre
proc slitank_bank_mos {name type w nf s u y} {
    set orient [expr {$s > 0 ? 0 : "h"}]
    set l [expr {$type eq "sky130_fd_pr__nfet_01v8" ? 0.15 : 0.35}]
    slitank_bank_device $name $type [list w $w l $l nf $nf viagr 100] \
        [expr {$s * $u}] $y $orient
}

# single-finger nfet: drain up to m3, source up to the vlow track, ring up
# to the vss track, gate down to the control track
proc slitank_bank_tied {name w s u yb} {
    slitank_bank_mos $name sky130_fd_pr__nfet_01v8 $w 1 $s $u $yb
    set xd [expr {$s * ($u - 0.22)}]
    set xs [expr {$s * ($u + 0.22)}]
    set xr [expr {$s * ($u + 0.79)}]
    slitank_bank_stack $xd $yb
    slitank_bank_via via1 $xs $yb
    slitank_bank_paint m2 [expr {$xs - 0.13}] [expr {$yb - 0.18}] [expr {$xs + 0.13}] [expr {$yb + 1.95}]
    slitank_bank_paint m1 [expr {$xr - 0.085}] $yb [expr {$xr + 0.085}] [expr {$yb + 2.85}]
    slitank_bank_via via1 $xr [expr {$yb + 2.65}]

    # the unused top gate contact is below minimum m1 area on its own
    slitank_bank_paint m1 [expr {$s * ($u - 0.145)}] [expr {$yb + $w / 2.0 + 0.16}] \
        [expr {$s * ($u + 0.145)}] [expr {$yb + $w / 2.0 + 0.55}]
    slitank_bank_paint m1 [expr {$s * ($u - 0.145)}] [expr {$yb - $w / 2.0 - 0.16}] \
        [expr {$s * ($u + 0.145)}] [expr {$yb - 3.95}]
    slitank_bank_via via1 [expr {$s * $u}] [expr {$yb - 3.75}]
}

# periphery of one side of a bit: pull-down, bias resistor and, on the
# left, the control inverter
proc slitank_bank_side {s yb columns pd rb inverter nets} {
    upvar $columns g
    set uplane [dict get $nets plane]
    set upd [dict get $g pd]
    set urb [dict get $g rb]
    set name [dict get $nets name]

    # pull-down
    slitank_bank_tied xpd$name $pd $s $upd $yb

    # bias resistor
    set length [dict get $rb l]
    slitank_bank_device xrb$name sky130_fd_pr__res_high_po_0p35 \
        [list l $length viagl 100 viagr 100] [expr {$s * $urb}] $yb 90
    set tin [expr {$s * ($urb - $length / 2.0 - 1.0)}]
    set tout [expr {$s * ($urb + $length / 2.0 + 1.0)}]
    slitank_bank_stack $tin $yb h
    slitank_bank_paint m3 [expr {$s * ($uplane - 0.5)}] [expr {$yb - 0.35}] \
        $tin [expr {$yb + 0.35}]
    slitank_bank_via via1 $tout $yb 0 0 h
    slitank_bank_paint m2 [expr {$tout - 0.14}] [expr {$yb - 3.35}] \
        [expr {$tout + 0.14}] $yb
    slitank_bank_paint m1 [expr {$s * $urb - 0.13}] [expr {$yb + 0.66}] \
        [expr {$s * $urb + 0.13}] [expr {$yb + 2.85}]
    slitank_bank_via via1 [expr {$s * $urb}] [expr {$yb + 2.65}]
    set ureach [expr {$upd + 0.9}]

    # control inverter
    if {$inverter ne ""} {
        set uin [dict get $g invn]
        set uip [dict get $g invp]
        set wn [dict get $inverter wn]
        set wp [dict get $inverter wp]
        set nfp [dict get $inverter nfp]
        slitank_bank_via via2 $tout $yb
        slitank_bank_tied xinv${name}n $wn $s $uin $yb
        # lvt pull-up from vbias
        set wf [expr {$wp / $nfp}]
        slitank_bank_mos xinv${name}p sky130_fd_pr__pfet_01v8_lvt $wf $nfp $s $uip $yb
        set first [expr {-0.32 * $nfp}]
        if {$nfp == 1} {
            set yd $yb
            set ys $yb
        } else {
            set yd [expr {$yb + $wf / 4.0}]
            set ys [expr {$yb - $wf / 4.0}]
        }
        for {set j 0} {$j <= $nfp} {incr j} {
            set x [expr {$s * ($uip + $first + 0.64 * $j)}]
            if {$j % 2 == 0} {
                slitank_bank_via via1 $x $yd
            } else {
                slitank_bank_via via1 $x $ys
            }
        }

        # drains to the resistor on m3
        set xd [expr {$s * ($uip + $first)}]
        set xlast [expr {$s * ($uip + $first + 0.64 * (2 * ($nfp / 2)))}]
        slitank_bank_paint m2 [expr {$xd - $s * 0.13}] [expr {$yd - 0.18}] \
            [expr {$xlast + $s * 0.13}] [expr {$yd + 0.18}]
        slitank_bank_via via2 $xd $yd
        slitank_bank_paint m3 [expr {$xd - 0.19}] [expr {$yb - 0.19}] [expr {$xd + 0.19}] $yd
        slitank_bank_paint m3 $tout [expr {$yb - 0.19}] $xd [expr {$yb + 0.19}]

        # sources and nwell ring to the vbias bus
        set uvbias [dict get $g vbias]
        set xsource [expr {$s * ($uip + $first + 0.64)}]
        slitank_bank_via via1 [expr {$s * ($uip + 0.32 * $nfp + 0.57)}] $ys
        slitank_bank_paint m2 [expr {$xsource - $s * 0.13}] [expr {$ys - 0.18}] \
            [expr {$s * $uvbias}] [expr {$ys + 0.18}]
        slitank_bank_via via2 [expr {$s * $uvbias}] $ys 1.0 0.28

        # gate contacts
        set gy [expr {$yb - $wf / 2.0 - 0.205}]
        set gx0 [expr {$s * ($uip - 0.32 * ($nfp - 1) - 0.155)}]
        set gx1 [expr {$s * ($uip + 0.32 * ($nfp - 1) + 0.155)}]
        slitank_bank_paint m1 $gx0 $gy $gx1 [expr {$gy - 0.23}]
        slitank_bank_paint m1 $gx0 [expr {2 * $yb - $gy}] $gx1 [expr {2 * $yb - $gy + 0.35}]
        slitank_bank_paint m1 [expr {$s * $uip - 0.155}] $gy \
            [expr {$s * $uip + 0.155}] [expr {$yb - 3.95}]
        slitank_bank_via via1 [expr {$s * $uip}] [expr {$yb - 3.75}]
    }

    # vss track of the row
    set uvss [dict get $g vss]
    slitank_bank_paint m2 [expr {$s * $ureach}] [expr {$yb + 2.45}] \
        [expr {$s * ($uvss + 1.0)}] [expr {$yb + 2.85}]
    slitank_bank_via via2 [expr {$s * $uvss}] [expr {$yb + 2.65}] 1.0 0.28 h
    return [list $tin $tout]
}

# control input from the left edge, inverted control across the bank
proc slitank_bank_controls {port inverted yb toutl toutr uleft uvss upd} {
    slitank_bank_paint m2 [expr {-$uleft}] [expr {$yb - 3.95}] \
        [expr {$upd + 0.2}] [expr {$yb - 3.55}]
    slitank_bank_paint m2 [expr {-$uleft}] [expr {$yb - 3.95}] \
        [expr {-$uvss + 1.5}] [expr {$yb - 2.95}]
    set rect [list [expr {-$uleft}] [expr {$yb - 3.95}] [expr {-$uleft + 0.5}] [expr {$yb - 2.95}]]
    slitank_bank_label $port m2 {*}$rect 1
    slitank_bank_paint m2 [expr {$toutl - 0.14}] [expr {$yb - 3.35}] \
        [expr {$toutr + 0.14}] [expr {$yb - 2.95}]
    slitank_bank_label $inverted m2 -1.0 [expr {$yb - 3.35}] 1.0 [expr {$yb - 2.95}]
    return [list $port m2 {*}$rect]
}

# start clamp, with the divider's foot resistor beside it
proc slitank_bank_start {yc uvssr uvlow yvlow} {
    set cx [expr {$uvssr - 39.0}]
    set rx [expr {$cx + 13.0}]
    set sx [expr {$cx + 18.5}]
    set ux [expr {$uvssr - 9.4}]
    set uy [expr {$yc - 1.0}]
    set ys [expr {$yc - 8.3}]
    set yvss [expr {$yc - 5.8}]

    slitank_bank_device xclamp sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 20} $cx $yc
    slitank_bank_device xrlow sky130_fd_pr__res_high_po_2p85 {l 1.05} $rx $yc
    slitank_bank_device xrstart sky130_fd_pr__res_high_po_0p35 {l 22} [expr {$cx + 6.5}] $ys 90
    slitank_bank_device xcstart sky130_fd_pr__cap_mim_m3_1 {w 14 l 14} $ux $uy

    # clamp drains up to the vlow bar, sources down to the source bar
    for {set j 0} {$j <= 20} {incr j} {
        set x [expr {$cx - 4.8 + 0.48 * $j}]
        if {$j % 2} {
            slitank_bank_via via1 $x [expr {$yc + 1.9}]
        } else {
            slitank_bank_via via1 $x [expr {$yc - 1.9}]
        }
    }
    slitank_bank_paint m2 [expr {$cx - 4.45}] [expr {$yc + 1.6}] \
        [expr {$rx + 0.13}] [expr {$yc + 2.2}]
    slitank_bank_paint m2 [expr {$cx - 4.93}] [expr {$yc - 2.2}] \
        [expr {$cx + 4.93}] [expr {$yc - 1.6}]

    # gate bars joined at the right end, then out to start
    slitank_bank_paint m1 [expr {$cx - 4.76}] [expr {$yc + 2.66}] \
        [expr {$cx + 5.42}] [expr {$yc + 2.89}]
    slitank_bank_paint m1 [expr {$cx - 4.76}] [expr {$yc - 2.89}] \
        [expr {$cx + 5.42}] [expr {$yc - 2.66}]
    slitank_bank_paint m1 [expr {$cx + 5.14}] [expr {$yc - 2.89}] \
        [expr {$cx + 5.42}] [expr {$yc + 2.89}]
    slitank_bank_paint m1 [expr {$cx + 5.14}] [expr {$yc - 0.2}] \
        [expr {$cx + 6.1}] [expr {$yc + 0.2}]
    slitank_bank_via via1 [expr {$cx + 6.0}] $yc
    slitank_bank_paint m2 [expr {$cx + 5.87}] [expr {$yc - 0.18}] \
        [expr {$sx + 0.3}] [expr {$yc + 0.18}]
    slitank_bank_label start m2 [expr {$cx + 7.0}] [expr {$yc - 0.18}] \
        [expr {$cx + 8.0}] [expr {$yc + 0.18}]

    # vlow resistor: top to the vlow bar, bottom to the vss track
    slitank_bank_via via1 $rx [expr {$yc + 1.9}]
    slitank_bank_via via1 $rx [expr {$yc - 1.8}]
    slitank_bank_paint m2 [expr {$rx - 0.13}] [expr {$yvss - 0.3}] \
        [expr {$rx + 0.13}] [expr {$yc - 1.62}]

    # vlow bar down to the vlow crossing on m3
    set xv [expr {$cx + 8.0}]
    slitank_bank_via via2 $xv [expr {$yc + 1.9}]
    slitank_bank_paint m3 [expr {$xv - 0.3}] [expr {$yvlow - 0.3}] \
        [expr {$xv + 0.3}] [expr {$yc + 2.2}]
    slitank_bank_via via2 $xv $yvlow

    # vss track to the vss bus, from the clamp sources and the start resistor
    slitank_bank_paint m2 [expr {$cx - 5.7}] [expr {$yvss - 0.3}] \
        [expr {$uvssr + 0.6}] [expr {$yvss + 0.3}]
    slitank_bank_via via2 $uvssr $yvss 1.0 0.4
    slitank_bank_paint m2 [expr {$cx - 4.93}] $yvss [expr {$cx - 4.33}] [expr {$yc - 1.6}]
    slitank_bank_via via1 [expr {$cx - 5.5}] $ys 0 0 h
    slitank_bank_paint m2 [expr {$cx - 5.63}] $ys [expr {$cx - 5.37}] $yvss

    # start: resistor end, gate line and the capacitor's top plate
    slitank_bank_stack $sx $ys h
    slitank_bank_paint m3 [expr {$sx - 0.3}] [expr {$ys - 0.2}] [expr {$sx + 0.3}] [expr {$yc + 0.3}]
    slitank_bank_via via2 $sx $yc
    slitank_bank_paint m3 [expr {$sx - 0.3}] [expr {$yc - 0.3}] [expr {$ux - 9.4}] [expr {$yc + 0.3}]
    slitank_bank_via via3 [expr {$ux - 9.5}] $yc
    slitank_bank_paint m4 [expr {$ux - 9.8}] [expr {$yc - 1.2}] [expr {$ux - 7.0}] [expr {$yc + 1.2}]

    # capacitor's bottom plate up to the vdd track
    slitank_bank_paint m3 [expr {$ux - 3.0}] [expr {$uy + 6.5}] [expr {$ux + 3.0}] [expr {$uy + 8.25}]
    slitank_bank_via via2 $ux [expr {$uy + 7.7}] 5.0 0.6
}

# vlow track of a row, from the left inverter's source to the vlow bus
proc slitank_bank_vlow {yb uin uvlow} {
    slitank_bank_paint m2 [expr {-$uin - 0.35}] [expr {$yb + 1.55}] \
        [expr {$uvlow + 0.6}] [expr {$yb + 1.95}]
    slitank_bank_via via2 $uvlow [expr {$yb + 1.75}] 1.0 0.28 h
}

proc draw_slitank_bank {} {
    global slitank_bank_units slitank_bank_fingers

    load slitank_bank -force
    select top cell
    select area
    delete
    erase labels
    select clear
    box values 0 0 0 0

    # unit grid
    set pitchx 7.4
    set pitchy 7.0
    set ufirst 34.0
    set uinner [expr {$ufirst - 3.295}]
    set columns {}
    set mimrows {}
    foreach units $slitank_bank_units {
        set rows 1
        while {$rows * $rows * 4 <= $units} {set rows [expr {$rows * 2}]}
        lappend columns [expr {($units + $rows - 1) / $rows}]
        lappend mimrows $rows
    }
    set maxcols [tcl::mathfunc::max {*}$columns]
    set uarray [expr {$ufirst + ($maxcols - 1) * $pitchx + 3.295}]
    set range [expr {$uinner + 28.86}]
    if {$range > $uarray} {set uarray $range}

    # periphery columns, counted outwards from the centre
    set upd [expr {$uarray + 2.3}]
    set urb [expr {$upd + 1.1 + 0.6 + 11.64}]
    set uin [expr {$urb + 11.64 + 0.6 + 1.1}]
    set uip [expr {$uin + 1.1 + 1.0 + 1.8}]
    set uvss [expr {$uip + 3.8}]
    set uvbias [expr {$uip + 6.8}]
    set uleft [expr {$uip + 8.8}]
    set uvssr [expr {$urb + 13.8}]
    set uvlow [expr {$urb + 16.8}]
    set uright [expr {$urb + 18.8}]
    set left [dict create pd $upd rb $urb invn $uin invp $uip vss $uvss vbias $uvbias]
    set right [dict create pd $upd rb $urb vss $uvssr]
    set pins {}

    # binary bank, bit 0 at the bottom
    set yb 5.0
    set bottom [expr {$yb - 4.2}]
    set pd {0.42 0.42 0.42 1 1}
    set wp {1 1 1 2 4}
    for {set k 0} {$k < [llength $slitank_bank_units]} {incr k} {
        set units [lindex $slitank_bank_units $k]
        set cols [lindex $columns $k]
        set rows [lindex $mimrows $k]
        set uouter [expr {$ufirst + ($cols - 1) * $pitchx}]
        foreach s {-1 1} side {p n} {
            set orient [expr {$s > 0 ? 0 : "h"}]
            for {set i 0} {$i < $units} {incr i} {
                set col [expr {$i / $rows}]
                set y [expr {$yb + ($i % $rows) * $pitchy}]
                set u [expr {$ufirst + $col * $pitchx}]
                slitank_bank_device xc$k${side}_$i sky130_fd_pr__cap_mim_m3_1 \
                    {w 4.73 l 4.73} [expr {$s * $u}] $y $orient

                # the first column is joined to the rail over its whole plate,
                # since a short stub leaves a notch that fails met4.5a against the wide rail
                set y0 [expr {$col == 0 ? -2.17 : 2.0}]
                set inner [expr {$col == 0 ? 29.5 : $u - 2.9}]
                slitank_bank_paint m4 [expr {$s * $inner}] [expr {$y + $y0}] \
                    [expr {$s * ($u + 1.44)}] [expr {$y + 2.9}]
            }
            for {set row 0} {$row < $rows} {incr row} {
                set y [expr {$yb + $row * $pitchy}]
                slitank_bank_paint m4 [expr {$s * 29.5}] [expr {$y + 2.9}] \
                    [expr {$s * ($uouter + 1.44)}] [expr {$y + 3.9}]
            }
            slitank_bank_paint m3 [expr {$s * $uinner}] [expr {$yb - 2.565}] \
                [expr {$s * ($uouter + 3.295)}] [expr {$yb + ($rows - 1) * $pitchy + 2.565}]
            slitank_bank_label n$k$side m3 [expr {$s * $uinner}] [expr {$yb - 2.0}] \
                [expr {$s * ($uinner + 2.0)}] $yb
        }
        slitank_bank_switch xs$k [lindex $slitank_bank_fingers $k] $yb [expr {$uinner + 0.5}]

        # periphery
        set plane [expr {$uouter + 3.295}]
        set inverter [dict create wn 0.5 wp [lindex $wp $k] nfp 1]
        set rb [dict create l 17.45]
        lassign [slitank_bank_side -1 $yb left [lindex $pd $k] $rb $inverter \
            [dict create name ${k}p plane $plane]] tin toutl
        lassign [slitank_bank_side 1 $yb right [lindex $pd $k] $rb {} \
            [dict create name ${k}n plane $plane]] tin toutr

        # control tracks and the vss and vlow tracks across the bank
        lappend pins [slitank_bank_controls b$k n${k}b $yb $toutl $toutr $uleft $uvss $upd]
        slitank_bank_paint m2 [expr {-$uvss - 1.0}] [expr {$yb + 2.45}] \
            [expr {$uvssr + 1.0}] [expr {$yb + 2.85}]
        slitank_bank_vlow $yb $uin $uvlow

        set yb [expr {$yb + $rows * $pitchy}]
    }

    # fixed pair
    global slitank_bank_fixed
    set half [expr {$slitank_bank_fixed / 2.0}]
    set yf $yb
    set yc [expr {$yf + 10.0}]
    set ufix [expr {$uinner + 0.93 + $half}]
    slitank_bank_device xcfixp sky130_fd_pr__cap_mim_m3_1 \
        [list w $slitank_bank_fixed l $slitank_bank_fixed] [expr {-$ufix}] $yc h
    slitank_bank_device xcfixn sky130_fd_pr__cap_mim_m3_1 \
        [list w $slitank_bank_fixed l $slitank_bank_fixed] $ufix $yc 0

    # each bottom plate runs under both rails on m3 and rises into the far one
    foreach s {-1 1} {
        slitank_bank_paint m4 [expr {$s * 29.5}] [expr {$yc - $half + 0.45}] \
            [expr {$s * ($ufix - $half - 0.035)}] [expr {$yc + $half - 0.45}]
        set ybar [expr {$yc - $s * 3.0}]
        slitank_bank_paint m3 [expr {$s * ($uinner + 0.5)}] [expr {$ybar - 1.0}] \
            [expr {-$s * 25.0}] [expr {$ybar + 1.0}]
        slitank_bank_paint via3 [expr {-$s * 8.0}] [expr {$ybar - 0.7}] \
            [expr {-$s * 24.0}] [expr {$ybar + 0.7}]
    }

    # vlow divider from vbias, and the vbias capacitor
    set udiv [expr {$upd + 0.2}]
    slitank_bank_device xrbot sky130_fd_pr__res_high_po_0p35 {l 5.535 viagl 100} \
        [expr {-$udiv}] [expr {$yf + 5.0}]
    set ucb [expr {$udiv + 1.005 + 1.0 + 10.93}]
    slitank_bank_device xcbias sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} \
        [expr {-$ucb}] [expr {$yf + 10.5}]
    set xdiv [expr {-$udiv}]
    set xring [expr {-$udiv - 0.74}]

    # vbias in at the divider's top, vdd across the bank, vss at its ring
    slitank_bank_paint m1 [expr {$xdiv - 0.125}] [expr {$yf + 9.5}] \
        [expr {$xdiv + 0.125}] [expr {$yf + 11.4}]
    slitank_bank_via via1 $xdiv [expr {$yf + 11.2}]
    slitank_bank_paint m2 [expr {-$uleft}] [expr {$yf + 10.7}] \
        [expr {$xdiv + 0.13}] [expr {$yf + 11.7}]
    slitank_bank_via via2 [expr {-$uvbias}] [expr {$yf + 11.2}] 1.0 0.6
    slitank_bank_paint m2 [expr {-$uleft}] [expr {$yf + 19.5}] \
        $uright [expr {$yf + 20.5}]
    slitank_bank_via via1 $xdiv [expr {$yf + 1.1}]
    slitank_bank_via via1 $xring [expr {$yf + 1.1}]
    slitank_bank_paint m1 [expr {$xring - 0.085}] [expr {$yf + 1.0}] \
        [expr {$xring + 0.085}] [expr {$yf + 10.0}]
    slitank_bank_paint m2 [expr {-$uleft}] [expr {$yf + 0.6}] \
        [expr {$xring + 0.13}] [expr {$yf + 1.6}]
    slitank_bank_via via2 [expr {-$uvss}] [expr {$yf + 1.1}] 1.0 0.6
    slitank_bank_paint m2 $uvssr [expr {$yf + 0.6}] $uright [expr {$yf + 1.6}]
    slitank_bank_via via2 $uvssr [expr {$yf + 1.1}] 1.0 0.6

    # vlow from the divider's foot across to the vlow bus and the right edge
    set yvlow [expr {$yf + 2.55}]
    slitank_bank_paint m2 [expr {$xdiv - 0.13}] [expr {$yf + 0.92}] \
        [expr {$xdiv + 0.13}] [expr {$yvlow + 0.35}]
    slitank_bank_paint m2 [expr {$xdiv - 0.13}] [expr {$yvlow - 0.35}] \
        $uright [expr {$yvlow + 0.35}]
    slitank_bank_via via2 $uvlow $yvlow 1.0 0.5

    # bias capacitor plates
    slitank_bank_paint m3 [expr {-$ucb - 10.6}] [expr {$yf + 2.0}] \
        [expr {-$uvss}] [expr {$yf + 19.0}]
    slitank_bank_paint m4 [expr {-$uvbias - 1.0}] [expr {$yf + 8.5}] \
        [expr {-$ucb - 10.535 + 0.5}] [expr {$yf + 12.5}]
    slitank_bank_paint via3 [expr {-$uvbias - 0.5}] [expr {$yf + 9.0}] \
        [expr {-$uvbias + 0.5}] [expr {$yf + 12.0}]

    # vlow capacitor above bit 4 on the right, flipped so that its top
    # plate reaches over the vss bus to the vlow bus
    set ucl [expr {$uvssr - 16.0}]
    set ycl [expr {$yf - 12.5}]
    slitank_bank_device xclow sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} $ucl $ycl h
    slitank_bank_paint m3 [expr {$ucl + 10.5}] [expr {$ycl - 8.0}] \
        [expr {$uvssr - 0.5}] [expr {$ycl + 8.0}]
    slitank_bank_paint m4 [expr {$ucl + 10.035}] [expr {$ycl - 4.0}] \
        [expr {$uvlow + 0.7}] [expr {$ycl + 4.0}]
    slitank_bank_via via3 $uvlow $ycl 1.0 7.0

    # start clamp and vlow resistor in the fixed pair's row on the right
    slitank_bank_start [expr {$yf + 13.3}] $uvssr $uvlow $yvlow

    # range pair, lengthened downwards only
    set yb [expr {$yf + 28.0}]
    set yc [expr {$yb + 10.0}]
    set lrange 29.5
    set ymim [expr {$yc - ($lrange - 27.0) / 2.0}]
    set urange [expr {$uinner + 14.43}]
    slitank_bank_device xcrp sky130_fd_pr__cap_mim_m3_1 [list w 27 l $lrange] \
        [expr {-$urange}] $ymim h
    slitank_bank_device xcrn sky130_fd_pr__cap_mim_m3_1 [list w 27 l $lrange] \
        $urange $ymim 0
    foreach s {-1 1} side {p n} {
        slitank_bank_paint m4 [expr {$s * 29.5}] [expr {$ymim - $lrange / 2.0 + 0.5}] \
            [expr {$s * ($urange - 14.035 + 0.5)}] [expr {$ymim + $lrange / 2.0 - 0.5}]
        slitank_bank_label range$side m3 [expr {$s * $uinner}] [expr {$yc - 2.0}] \
            [expr {$s * ($uinner + 2.0)}] [expr {$yc + 2.0}]
    }
    lappend pins [list rangep m3 [expr {-$uinner - 2.0}] [expr {$yc - 2.0}] \
        [expr {-$uinner}] [expr {$yc + 2.0}]]
    set ytop [slitank_bank_switch xsr 240 $yb [expr {$uinner + 0.5}]]

    # range periphery
    set inverter [dict create wn 1 wp 12 nfp 3]
    set rb [dict create l 3.97]
    lassign [slitank_bank_side -1 $yb left 6 $rb $inverter \
        [dict create name rp plane $range]] tin toutl
    lassign [slitank_bank_side 1 $yb right 6 $rb {} \
        [dict create name rn plane $range]] tin toutr
    lappend pins [slitank_bank_controls range rangeb $yb $toutl $toutr $uleft $uvss $upd]
    slitank_bank_vlow $yb $uin $uvlow
    slitank_bank_paint m2 [expr {-$uvss - 1.0}] [expr {$ytop + 2.45}] \
        [expr {$uvssr + 1.0}] [expr {$ytop + 2.85}]
    slitank_bank_via via2 [expr {-$uvss}] [expr {$ytop + 2.65}] 1.0 0.28 h
    slitank_bank_via via2 $uvssr [expr {$ytop + 2.65}] 1.0 0.28 h
    set top [expr {$yc + 14.2}]

    # supply buses and tank strips
    slitank_bank_paint m3 [expr {-$uvss - 1.0}] $bottom [expr {-$uvss + 1.0}] $top
    slitank_bank_paint m3 [expr {-$uvbias - 1.0}] $bottom [expr {-$uvbias + 1.0}] $top
    slitank_bank_paint m3 [expr {$uvssr - 1.0}] $bottom [expr {$uvssr + 1.0}] $top
    slitank_bank_paint m3 [expr {$uvlow - 1.0}] $bottom [expr {$uvlow + 1.0}] $top
    slitank_bank_paint m4 -30.0 $bottom -4.0 $top
    slitank_bank_paint m4 4.0 $bottom 30.0 $top

    # ports
    set ports [list \
        vss [list [expr {-$uleft}] [expr {$yf + 0.6}] [expr {-$uleft + 0.5}] [expr {$yf + 1.6}]] \
        vss [list [expr {$uright - 0.5}] [expr {$yf + 0.6}] $uright [expr {$yf + 1.6}]] \
        vbias [list [expr {-$uleft}] [expr {$yf + 10.7}] [expr {-$uleft + 0.5}] [expr {$yf + 11.7}]] \
        vdd [list [expr {-$uleft}] [expr {$yf + 19.5}] [expr {-$uleft + 0.5}] [expr {$yf + 20.5}]] \
        vdd [list [expr {$uright - 0.5}] [expr {$yf + 19.5}] $uright [expr {$yf + 20.5}]] \
        vlow [list [expr {$uright - 0.5}] [expr {$yvlow - 0.35}] $uright [expr {$yvlow + 0.35}]]]
    foreach {name rect} $ports {
        slitank_bank_label $name m2 {*}$rect 1
        lappend pins [list $name m2 {*}$rect]
    }
    set ymid [expr {($bottom + $top) / 2.0}]
    slitank_bank_label tankp m4 -20.0 [expr {$ymid - 1.0}] -14.0 [expr {$ymid + 1.0}] 1
    slitank_bank_label tankn m4 14.0 [expr {$ymid - 1.0}] 20.0 [expr {$ymid + 1.0}] 1
    lappend pins [list tankp m4 -30.0 $bottom -4.0 $top]
    lappend pins [list tankn m4 4.0 $bottom 30.0 $top]
    slitank_bank_label vbias m3 [expr {-$uvbias - 1.0}] [expr {$yf + 13.0}] \
        [expr {-$uvbias + 1.0}] [expr {$yf + 15.0}]
    lappend pins [list vbias m3 [expr {-$uvbias - 1.0}] [expr {$yf + 13.0}] \
        [expr {-$uvbias + 1.0}] [expr {$yf + 15.0}]]

    set saved [units]
    units microns
    select top cell
    set bbox {}
    foreach v [box values] {lappend bbox [slitank_bank_snap $v]}
    select clear
    units {*}$saved

    set snapped {}
    foreach pin $pins {
        set coords {}
        foreach v [lrange $pin 2 end] {lappend coords [slitank_bank_snap $v]}
        lappend snapped [list {*}[lrange $pin 0 1] {*}$coords]
    }
    return [dict create bbox $bbox pins $snapped]
}
