set slitank_tail_units {1 2 4 8}

proc slitank_tail_paint {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc slitank_tail_port {name layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
    label $name c $layer
    port make
    return [list $name $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3f $v}]]
}

proc slitank_tail_place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc slitank_tail_device {name device args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    select clear
    return $cell
}

proc slitank_tail_via1 {x y0 y1} {
    slitank_tail_paint m1 [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
    slitank_tail_paint via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# gate contact above a finger whose diffusion ends at y
proc slitank_tail_gate {x y l} {
    set h [expr {max($l / 2.0, 0.165)}]
    slitank_tail_paint poly [expr {$x - $l / 2.0}] [expr {$y + 0.1}] [expr {$x + $l / 2.0}] [expr {$y + 0.36}]
    slitank_tail_paint poly [expr {$x - $h}] [expr {$y + 0.35}] [expr {$x + $h}] [expr {$y + 0.68}]
    slitank_tail_paint pc [expr {$x - 0.085}] [expr {$y + 0.43}] [expr {$x + 0.085}] [expr {$y + 0.6}]
    slitank_tail_paint li [expr {$x - $h}] [expr {$y + 0.4}] [expr {$x + $h}] [expr {$y + 0.63}]
    slitank_tail_paint mcon [expr {$x - 0.085}] [expr {$y + 0.43}] [expr {$x + 0.085}] [expr {$y + 0.6}]
    slitank_tail_paint m1 [expr {$x - $h}] [expr {$y + 0.35}] [expr {$x + $h}] [expr {$y + 0.72}]
}

# slots pair up through the centre slot. Each pair, nearest the centre first, goes to the
# bit furthest behind its count, and pairs left over stay dummy.
proc slitank_tail_assign {columns rows units} {
    set cc [expr {$columns / 2}]
    set rc [expr {$rows / 2}]
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set twin [list [expr {$columns - 1 - $c}] [expr {$rows - 1 - $r}]]
            if {$r * $columns + $c >= [lindex $twin 1] * $columns + [lindex $twin 0]} continue
            set d [expr {hypot(($c - $cc) * 5.52, ($r - $rc) * 5.3)}]
            lappend pairs [list $d $c $r {*}$twin]
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]]
    if {[tcl::mathop::+ {*}$units] > [llength $pairs]} {
        error "slitank_tail: [tcl::mathop::+ {*}$units] units do not fit in [llength $pairs] slot pairs"
    }

    set got [lrepeat [llength $units] 0]
    set owner [dict create]
    dict set owner $cc,$rc ref
    foreach pair $pairs {
        lassign $pair d c r c2 r2
        set best dummy
        set lead 0.0
        foreach n $units k [lsearch -all $units *] {
            set left [expr {double($n - [lindex $got $k]) / $n}]
            if {$left > $lead} {
                set lead $left
                set best $k
            }
        }
        if {$best ne "dummy"} {
            lset got $best [expr {[lindex $got $best] + 1}]
        }
        dict set owner $c,$r $best
        dict set owner $c2,$r2 $best
    }
    return $owner
}

proc draw_slitank_tail {} {
    global slitank_tail_units
    load slitank_tail -force
    box values 0 0 0 0
    select clear

    set pitch 0.69
    set slot 8
    set columns 5
    set rows 7
    set rowpitch 5.3
    set half [expr {$columns * $slot / 2 + 1}]
    set xmin -28.6
    set xmax 28.6
    set ymin -23.4
    set ymax 24.8
    set lines {}
    for {set k 0} {$k < 5} {incr k} {
        lappend lines [expr {16.0 + 0.7 * $k}]
    }

    # single fingers without gate contacts, strapped by hand
    set bare {nf 1 guard 0 topc 0 botc 0}
    set unit [slitank_tail_device slitank_tail_unit nfet_01v8 w 1 l 0.4 {*}$bare]
    set owner [slitank_tail_assign $columns $rows $slitank_tail_units]

    # mirror array: slot rows between a dummy row below and above, one dummy finger at each row end
    for {set r -1} {$r <= $rows} {incr r} {
        set y0 [expr {($r - $rows / 2) * $rowpitch}]
        set fingers [expr {2 * $half}]

        # owner of every finger, with the centre slot left to the reference island
        set kinds {}
        for {set f 0} {$f < $fingers} {incr f} {
            set c [expr {($f - 1) / $slot}]
            if {$f == 0 || $f == $fingers - 1 || $r < 0 || $r == $rows} {
                lappend kinds dummy
            } else {
                lappend kinds [dict get $owner $c,$r]
            }
        }

        for {set f 0} {$f < $fingers} {incr f} {
            if {[lindex $kinds $f] eq "ref"} continue
            slitank_tail_place $unit [expr {($f - $half + 0.5) * $pitch}] [expr {$y0 + 0.5}]
        }

        # source and drain strips
        for {set n 0} {$n <= $fingers} {incr n} {
            set x [expr {($n - $half) * $pitch}]
            set left [expr {$n > 0 ? [lindex $kinds [expr {$n - 1}]] : "dummy"}]
            set right [expr {$n < $fingers ? [lindex $kinds $n] : "dummy"}]
            if {$left eq "ref" && $right eq "ref"} continue
            set kind [expr {$left eq "ref" ? $right : $left}]
            if {$n % 2 == 1 || $kind eq "dummy" || $n == 0 || $n == $fingers} {
                slitank_tail_paint m1 [expr {$x - 0.115}] [expr {$y0 - 0.35}] [expr {$x + 0.115}] [expr {$y0 + 0.05}]
            } else {
                slitank_tail_via1 $x [expr {$y0 + 0.32}] [expr {$y0 + 0.68}]
            }
        }

        # gate bars, one a slot and one for each end finger
        set groups [list 0 0]
        for {set c 0} {$c < $columns} {incr c} {
            lappend groups [expr {1 + $slot * $c}] [expr {$slot * ($c + 1)}]
        }
        lappend groups [expr {$fingers - 1}] [expr {$fingers - 1}]
        foreach {f g} $groups {
            set kind [lindex $kinds $f]
            if {$kind eq "ref"} continue
            set x0 [expr {($f - $half + 0.5) * $pitch - 0.2}]
            set x1 [expr {($g - $half + 0.5) * $pitch + 0.2}]
            for {set i $f} {$i <= $g} {incr i} {
                set x [expr {($i - $half + 0.5) * $pitch}]
                slitank_tail_paint poly [expr {$x - 0.2}] [expr {$y0 + 1.1}] [expr {$x + 0.2}] [expr {$y0 + 1.36}]
                slitank_tail_paint pc [expr {$x - 0.085}] [expr {$y0 + 1.43}] [expr {$x + 0.085}] [expr {$y0 + 1.6}]
                slitank_tail_paint mcon [expr {$x - 0.085}] [expr {$y0 + 1.43}] [expr {$x + 0.085}] [expr {$y0 + 1.6}]
            }
            slitank_tail_paint poly $x0 [expr {$y0 + 1.35}] $x1 [expr {$y0 + 1.68}]
            slitank_tail_paint li $x0 [expr {$y0 + 1.4}] $x1 [expr {$y0 + 1.63}]
            if {$kind eq "dummy"} {
                # tie to a source strip under the bar, or the outer node for an end finger
                if {$f == 0} {
                    set n 0
                } elseif {$f == $fingers - 1} {
                    set n $fingers
                } else {
                    set n [expr {$f + 2}]
                }
                set xs [expr {($n - $half) * $pitch}]
                set x0 [expr {min($x0, $xs - 0.115)}]
                set x1 [expr {max($x1, $xs + 0.115)}]
                slitank_tail_paint m1 [expr {$xs - 0.115}] [expr {$y0 + 0.9}] [expr {$xs + 0.115}] [expr {$y0 + 1.4}]
            } else {
                set xs [expr {($f + $slot / 2 - $half) * $pitch}]
                set yt [expr {$y0 + 2.1 + 0.5 * $kind}]
                slitank_tail_paint m1 [expr {$xs - 0.13}] [expr {$y0 + 1.5}] [expr {$xs + 0.13}] [expr {$yt + 0.16}]
                slitank_tail_paint via1 [expr {$xs - 0.13}] [expr {$yt - 0.13}] [expr {$xs + 0.13}] [expr {$yt + 0.13}]
            }
            slitank_tail_paint m1 $x0 [expr {$y0 + 1.35}] $x1 [expr {$y0 + 1.72}]
        }

        # body taps
        slitank_tail_paint psd -15.5 [expr {$y0 - 0.8}] 15.5 [expr {$y0 - 0.3}]
        slitank_tail_paint li -15.5 [expr {$y0 - 0.8}] 15.5 [expr {$y0 - 0.3}]
        slitank_tail_paint m1 -15.5 [expr {$y0 - 0.8}] 15.5 [expr {$y0 - 0.3}]
        slitank_tail_paint psc -14.9 [expr {$y0 - 0.635}] 14.9 [expr {$y0 - 0.465}]
        slitank_tail_paint mcon -14.9 [expr {$y0 - 0.635}] 14.9 [expr {$y0 - 0.465}]

        if {$r < 0 || $r == $rows} continue

        # tail bar and gate tracks
        slitank_tail_paint m2 -14.2 [expr {$y0 + 0.2}] 14.2 [expr {$y0 + 0.8}]
        foreach xs {-9 -1 7} {
            slitank_tail_paint via2 [expr {$xs + 0.05}] [expr {$y0 + 0.3}] [expr {$xs + 1.95}] [expr {$y0 + 0.7}]
        }
        for {set k 0} {$k < 5} {incr k} {
            if {$k == 4 && $r != $rows / 2} continue
            set yt [expr {$y0 + 2.1 + 0.5 * $k}]
            set xl [lindex $lines $k]
            slitank_tail_paint m2 [expr {-$xl - 0.2}] [expr {$yt - 0.16}] [expr {$xl + 0.2}] [expr {$yt + 0.16}]
            foreach x [list [expr {-$xl}] $xl] {
                slitank_tail_paint via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
            }
        }
    }

    # reference diode: three fingers on their own diffusion at the centre
    for {set i -1} {$i <= 1} {incr i} {
        slitank_tail_place $unit [expr {$i * $pitch}] 0.5
        slitank_tail_paint poly [expr {$i * $pitch - 0.2}] 1.1 [expr {$i * $pitch + 0.2}] 1.36
        slitank_tail_paint pc [expr {$i * $pitch - 0.085}] 1.43 [expr {$i * $pitch + 0.085}] 1.6
        slitank_tail_paint mcon [expr {$i * $pitch - 0.085}] 1.43 [expr {$i * $pitch + 0.085}] 1.6
    }
    slitank_tail_paint poly -0.89 1.35 0.89 1.68
    slitank_tail_paint li -0.89 1.4 0.89 1.63
    slitank_tail_paint m1 -1.15 1.35 1.15 1.72
    foreach x {-1.035 0.345} {
        slitank_tail_paint m1 [expr {$x - 0.115}] -0.35 [expr {$x + 0.115}] 0.05
    }
    foreach x {-0.345 1.035} {
        slitank_tail_paint m1 [expr {$x - 0.115}] 0.9 [expr {$x + 0.115}] 1.4
    }
    slitank_tail_paint m1 -0.13 1.5 0.13 [expr {2.1 + 0.5 * 4 + 0.16}]
    slitank_tail_paint via1 -0.13 [expr {4.1 - 0.13}] 0.13 [expr {4.1 + 0.13}]

    # tap ladder at both array ends
    set ylow [expr {-($rows / 2 + 1) * $rowpitch - 0.8}]
    set yhigh [expr {($rows / 2 + 1) * $rowpitch - 0.3}]
    foreach x {-15.5 15.0} {
        slitank_tail_paint psd $x $ylow [expr {$x + 0.5}] $yhigh
        slitank_tail_paint li $x $ylow [expr {$x + 0.5}] $yhigh
        slitank_tail_paint m1 $x $ylow [expr {$x + 0.5}] $yhigh
        slitank_tail_paint psc [expr {$x + 0.165}] [expr {$ylow + 0.2}] [expr {$x + 0.335}] [expr {$yhigh - 0.2}]
        slitank_tail_paint mcon [expr {$x + 0.165}] [expr {$ylow + 0.2}] [expr {$x + 0.335}] [expr {$yhigh - 0.2}]
    }

    # tail straps up to the top edge
    set ybar [expr {-($rows / 2) * $rowpitch + 0.2}]
    foreach xs {-9 -1 7} {
        slitank_tail_paint m3 $xs $ybar [expr {$xs + 2}] $ymax
    }
    slitank_tail_paint m3 -10 [expr {$ymax - 1.5}] 10 $ymax

    # gate and reference lines at both array ends
    set cellrows {0 4}
    set ytop [expr {($rows / 2) * $rowpitch + 2.1 + 0.5 * 4 + 0.2}]
    set ybottom [expr {([lindex $cellrows 0] - $rows / 2) * $rowpitch + 0.5}]
    foreach xl $lines {
        foreach x [list [expr {-$xl}] $xl] {
            slitank_tail_paint m3 [expr {$x - 0.2}] $ybottom [expr {$x + 0.2}] $ytop
        }
    }

    set pfet [slitank_tail_device slitank_tail_pfet pfet_01v8 w 1 l 0.15 {*}$bare]
    set pass [slitank_tail_device slitank_tail_pass pfet_01v8_lvt w 4 l 0.35 {*}$bare]
    set ntg [slitank_tail_device slitank_tail_ntg nfet_01v8 w 4 l 0.15 {*}$bare]
    set ninv [slitank_tail_device slitank_tail_ninv nfet_01v8 w 0.5 l 0.15 {*}$bare]
    set npull [slitank_tail_device slitank_tail_npull nfet_01v8 w 4 l 0.15 {*}$bare]

    # gate switches, bits 0 and 1 on the left, 2 and 3 mirrored on the right
    set pins {}
    foreach k {0 1 2 3} {
        set side [expr {$k < 2 ? 1 : -1}]
        set ox [expr {-27.6 * $side}]
        set y0 [expr {([lindex $cellrows [expr {$k % 2}]] - $rows / 2) * $rowpitch}]
        set oy [expr {$y0 + 2.8}]
        set u [list apply {{ox side at} {expr {$ox + $side * $at}}} $ox $side]
        set edge [expr {$side > 0 ? $xmin : $xmax}]
        set tk t$k
        set tb t${k}b

        # devices: x, width, length, cell
        set devices [list 1.0 1 0.15 $pfet  2.6 4 0.35 $pass  4.6 4 0.15 $ntg  5.8 0.5 0.15 $ninv  7.0 4 0.15 $npull]
        foreach {at w l cell} $devices {
            set x [{*}$u $at]
            slitank_tail_place $cell $x [expr {$oy + $w / 2.0}]
            slitank_tail_gate $x [expr {$oy + $w}] $l
        }

        # wells and taps, the nwell tap to vdd and the pwell tap to vss
        slitank_tail_paint nwell [{*}$u 0.2] [expr {$oy - 1.1}] [{*}$u 3.3] [expr {$oy + 4.2}]
        slitank_tail_paint nsd [{*}$u 0.45] [expr {$oy - 0.9}] [{*}$u 3.1] [expr {$oy - 0.4}]
        slitank_tail_paint nsc [{*}$u 0.6] [expr {$oy - 0.735}] [{*}$u 2.95] [expr {$oy - 0.565}]
        slitank_tail_paint li [{*}$u 0.45] [expr {$oy - 0.8}] [{*}$u 3.1] [expr {$oy - 0.5}]
        slitank_tail_paint psd [{*}$u 4.2] [expr {$oy - 0.9}] [{*}$u 8.0] [expr {$oy - 0.4}]
        slitank_tail_paint psc [{*}$u 4.35] [expr {$oy - 0.735}] [{*}$u 7.85] [expr {$oy - 0.565}]
        slitank_tail_paint li [{*}$u 4.2] [expr {$oy - 0.8}] [{*}$u 8.0] [expr {$oy - 0.5}]
        foreach {at v} {1.75 -5.0 7.75 -2.6} {
            set x [{*}$u $at]
            slitank_tail_paint mcon [expr {$x - 0.085}] [expr {$oy - 0.735}] [expr {$x + 0.085}] [expr {$oy - 0.565}]
            slitank_tail_paint m1 [expr {$x - 0.13}] [expr {$oy + $v - 0.16}] [expr {$x + 0.13}] [expr {$oy - 0.5}]
            slitank_tail_paint via1 [expr {$x - 0.13}] [expr {$oy + $v - 0.13}] [expr {$x + 0.13}] [expr {$oy + $v + 0.13}]
        }

        # tracks below the devices: source and drain stubs
        set below [list iref -1.6 {2.28 4.38}  g$k -2.1 {2.92 4.82 6.78}  vlow -3.8 {5.58 7.22}  $tb -3.1 {1.22 6.02}  vbias -6.8 {0.78}]
        # tracks above: gate stubs
        set above [list $tk 5.6 {1.0 1 4.6 4 5.8 0.5}  $tb 6.1 {2.6 4 7.0 4}]
        foreach {net v stubs} $below {
            foreach at $stubs {
                set x [{*}$u $at]
                slitank_tail_paint m1 [expr {$x - 0.13}] [expr {$oy + $v - 0.16}] [expr {$x + 0.13}] [expr {$oy + 0.05}]
                slitank_tail_paint via1 [expr {$x - 0.13}] [expr {$oy + $v - 0.13}] [expr {$x + 0.13}] [expr {$oy + $v + 0.13}]
            }
        }
        foreach {net v stubs} $above {
            foreach {at w} $stubs {
                set x [{*}$u $at]
                slitank_tail_paint m1 [expr {$x - 0.13}] [expr {$oy + $w + 0.5}] [expr {$x + 0.13}] [expr {$oy + $v + 0.16}]
                slitank_tail_paint via1 [expr {$x - 0.13}] [expr {$oy + $v - 0.13}] [expr {$x + 0.13}] [expr {$oy + $v + 0.13}]
            }
        }

        # track spans; iref and the gate reach their lines, vss the tap ladder,
        # vlow the right edge or, on the left, the line down to the crossing
        set xline [expr {-$side * [lindex $lines $k]}]
        set xref [expr {-$side * [lindex $lines 4]}]
        set xtap [expr {-$side * 15.0}]
        set vlow_end [expr {$side > 0 ? [{*}$u 0.15] : $edge}]
        foreach {net v x0 x1} [list \
                iref -1.6 [{*}$u 2.1] [expr {$xref + 0.2 * $side}] \
                g$k -2.1 [{*}$u 2.75] [expr {$xline + 0.2 * $side}] \
                vss -2.6 $edge $xtap \
                $tb -3.1 [{*}$u 1.05] [{*}$u 8.35] \
                vlow -3.8 $vlow_end [{*}$u 7.4] \
                vdd -5.0 $edge [{*}$u 1.88] \
                vbias -6.8 $edge [{*}$u 0.95] \
                $tk 5.6 $edge [{*}$u 5.95] \
                $tb 6.1 [{*}$u 2.45] [{*}$u 8.35]] {
            slitank_tail_paint m2 $x0 [expr {$oy + $v - 0.16}] $x1 [expr {$oy + $v + 0.16}]
        }
        slitank_tail_paint via2 [expr {$xline - 0.14}] [expr {$oy - 2.24}] [expr {$xline + 0.14}] [expr {$oy - 1.96}]
        slitank_tail_paint via2 [expr {$xref - 0.14}] [expr {$oy - 1.74}] [expr {$xref + 0.14}] [expr {$oy - 1.46}]
        slitank_tail_via1 [expr {$xtap - 0.25 * $side}] [expr {$oy - 2.73}] [expr {$oy - 2.47}]

        # inverter output jumper to the gate track above
        set x [{*}$u 8.0]
        slitank_tail_paint m3 [expr {$x - 0.2}] [expr {$oy - 3.3}] [expr {$x + 0.2}] [expr {$oy + 6.3}]
        foreach v {-3.1 6.1} {
            slitank_tail_paint via2 [expr {$x - 0.14}] [expr {$oy + $v - 0.14}] [expr {$x + 0.14}] [expr {$oy + $v + 0.14}]
        }

        # vbias line down to the bus along the bottom, vlow line down to the crossing
        set x [{*}$u -0.4]
        slitank_tail_paint via2 [expr {$x - 0.14}] [expr {$oy - 6.94}] [expr {$x + 0.14}] [expr {$oy - 6.66}]
        if {$k % 2 == 1} {
            slitank_tail_paint m3 [expr {$x - 0.2}] [expr {$ymin + 0.4}] [expr {$x + 0.2}] [expr {$oy - 6.6}]
        }
        set x [{*}$u 0.35]
        slitank_tail_paint via2 [expr {$x - 0.14}] [expr {$oy - 3.94}] [expr {$x + 0.14}] [expr {$oy - 3.66}]
        if {$k % 2 == 1} {
            slitank_tail_paint m3 [expr {$x - 0.2}] [expr {$ymin + 1.7}] [expr {$x + 0.2}] [expr {$oy - 3.6}]
            slitank_tail_paint via3 [expr {$x - 0.16}] [expr {$ymin + 1.85}] [expr {$x + 0.16}] [expr {$ymin + 2.25}]
        }

        box values [format %.3fum [expr {[{*}$u 7.0] - 0.1}]] [format %.3fum [expr {$oy + 6.0}]] \
            [format %.3fum [expr {[{*}$u 7.0] + 0.1}]] [format %.3fum [expr {$oy + 6.2}]]
        label $tb c m2

        # pins at the outer edge
        lappend pins [slitank_tail_port $tk m2 $edge [expr {$oy + 5.1}] [{*}$u -0.4] [expr {$oy + 6.1}]]
        lappend pins [slitank_tail_port vss m2 $edge [expr {$oy - 3.1}] [{*}$u -0.4] [expr {$oy - 2.1}]]
        if {$side < 0} {
            lappend pins [slitank_tail_port vlow m2 $edge [expr {$oy - 4.2}] [{*}$u -0.4] [expr {$oy - 3.4}]]
        }
        lappend pins [slitank_tail_port vdd m2 $edge [expr {$oy - 5.5}] [{*}$u -0.4] [expr {$oy - 4.5}]]
        lappend pins [slitank_tail_port vbias m2 $edge [expr {$oy - 7.3}] [{*}$u -0.4] [expr {$oy - 6.3}]]
    }
    slitank_tail_paint m3 [expr {$xmin + 0.6}] $ymin [expr {$xmax - 0.6}] [expr {$ymin + 0.8}]

    # vlow crossing between the left and the right switches
    slitank_tail_paint m4 -27.55 [expr {$ymin + 1.65}] 27.55 [expr {$ymin + 2.45}]

    # bias resistor above the right-hand switches
    set res [slitank_tail_device slitank_tail_bias res_high_po_0p35 l 1.3]
    slitank_tail_place $res 24.0 19.7
    foreach {net y} {iref 17.8 nbias 21.8} {
        slitank_tail_paint m1 23.85 [expr {$y - 0.3}] 24.15 [expr {$y + 0.3}]
        slitank_tail_paint via1 23.87 [expr {$y - 0.13}] 24.13 [expr {$y + 0.13}]
        slitank_tail_paint m2 23.6 [expr {$y - 0.16}] $xmax [expr {$y + 0.16}]
        lappend pins [slitank_tail_port $net m2 25.6 [expr {$y - 0.5}] $xmax [expr {$y + 0.5}]]
    }
    set xref [lindex $lines 4]
    slitank_tail_paint m2 22.6 17.6 23.9 18.0
    slitank_tail_paint via2 22.66 17.66 22.94 17.94
    slitank_tail_paint m3 [expr {$xref - 0.2}] 17.6 23.0 18.0

    # inner nets
    for {set k 0} {$k < 4} {incr k} {
        set yt [expr {2.1 + 0.5 * $k}]
        box values [format %.3fum [expr {-[lindex $lines $k] - 0.2}]] [format %.3fum [expr {$yt - 0.16}]] \
            [format %.3fum [expr {-[lindex $lines $k] + 0.2}]] [format %.3fum [expr {$yt + 0.16}]]
        label g$k c m3
    }
    lappend pins [slitank_tail_port tail m3 -10 [expr {$ymax - 1.5}] 10 $ymax]

    return [dict create bbox [list $xmin $ymin $xmax $ymax] pins $pins]
}
