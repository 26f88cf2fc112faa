proc slitank_pair_paint {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc slitank_pair_via1 {x y0 y1} {
    slitank_pair_paint m1 [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
    slitank_pair_paint via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc slitank_pair_port {name layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make
    return [list $name $layer $x0 $y0 $x1 $y1]
}

# finger kinds from the left: end dummy, AABBBBAA groups, then the same turned round with a and b swapped
proc slitank_pair_kind {i} {
    if {$i == 0} {return dummy}
    if {$i == 65} {return dummy}
    if {$i <= 32} {
        return [expr {(($i - 1) % 8) in {2 3 4 5} ? "b" : "a"}]
    }
    return [expr {[slitank_pair_kind [expr {65 - $i}]] eq "a" ? "b" : "a"}]
}

proc draw_slitank_pair {} {
    load slitank_pair -force
    box values 0 0 0 0
    select clear

    set pitch 0.44
    set fingers 66
    set centre 33
    set xmin -16.5
    set xmax 16.5
    set ymin -5.6
    set ymax 5.6

    # one finger without gate contacts, strapped by the gate bars
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 slitank_pair_finger \
        w 4 l 0.15 nf 1 guard 0 topc 0 botc 0
    set finger [instance list celldef slitank_pair_finger]
    select cell slitank_pair_finger
    delete
    select clear

    # fingers sharing source and drain diffusion
    set xa {}
    for {set i 0} {$i < $fingers} {incr i} {
        set x [expr {($i - $centre + 0.5) * $pitch}]
        box values 0 0 0 0
        getcell $finger child 0 0 parent [format %.3fum $x] 0um
        if {[slitank_pair_kind $i] eq "a"} {
            lappend xa $x
        }
    }

    # node kinds: odd nodes are sources, even ones drains of the finger pair around them
    set nodes {}
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [expr {($j - $centre) * $pitch}]
        if {$j % 2} {
            set kind tail
        } elseif {$j == 0} {
            set kind tankp
        } elseif {$j == $fingers} {
            set kind tankn
        } else {
            set kind [expr {[slitank_pair_kind $j] eq "a" ? "tankp" : "tankn"}]
        }
        lappend nodes [list $x $kind]
    }

    # gate bars: a fingers on top (tankn), b fingers at the bottom (tankp)
    # the b fingers are the a fingers turned about the origin, as is every shape below
    set x0 [expr {[tcl::mathfunc::min {*}$xa] - 0.165}]
    set x1 [expr {[tcl::mathfunc::max {*}$xa] + 0.165}]
    foreach side {1 -1} {
        foreach x $xa {
            slitank_pair_paint poly {*}[slitank_pair_flip $side [expr {$x - 0.075}] 2.1 [expr {$x + 0.075}] 2.36]
            slitank_pair_paint pc {*}[slitank_pair_flip $side [expr {$x - 0.085}] 2.43 [expr {$x + 0.085}] 2.6]
            slitank_pair_paint mcon {*}[slitank_pair_flip $side [expr {$x - 0.085}] 2.43 [expr {$x + 0.085}] 2.6]
        }
        slitank_pair_paint poly {*}[slitank_pair_flip $side $x0 2.35 $x1 2.68]
        slitank_pair_paint li {*}[slitank_pair_flip $side $x0 2.4 $x1 2.63]
        slitank_pair_paint m1 {*}[slitank_pair_flip $side $x0 2.35 $x1 2.72]
        slitank_pair_paint via1 {*}[slitank_pair_flip $side [expr {$x0 + 0.05}] 2.405 [expr {$x1 - 0.05}] 2.665]
    }

    # end dummies: gate pad tied to the inner source
    foreach side {-1 1} {
        set x [expr {32.5 * $pitch}]
        set s [expr {$x - 0.22}]
        slitank_pair_paint poly {*}[slitank_pair_flip $side [expr {$x - 0.075}] 2.1 [expr {$x + 0.075}] 2.36]
        slitank_pair_paint poly {*}[slitank_pair_flip $side [expr {$x - 0.165}] 2.35 [expr {$x + 0.165}] 2.68]
        slitank_pair_paint pc {*}[slitank_pair_flip $side [expr {$x - 0.085}] 2.43 [expr {$x + 0.085}] 2.6]
        slitank_pair_paint li {*}[slitank_pair_flip $side [expr {$x - 0.165}] 2.4 [expr {$x + 0.165}] 2.63]
        slitank_pair_paint mcon {*}[slitank_pair_flip $side [expr {$x - 0.085}] 2.43 [expr {$x + 0.085}] 2.6]
        slitank_pair_paint m1 {*}[slitank_pair_flip $side [expr {$x - 0.165}] 2.35 [expr {$x + 0.165}] 2.72]
        slitank_pair_paint m1 {*}[slitank_pair_flip $side [expr {$s - 0.115}] 1.9 [expr {$s + 0.115}] 2.72]
    }

    # drain and source bars on met2
    slitank_pair_paint m2 -14.7 0.85 14.7 2.9
    slitank_pair_paint m2 -14.7 -2.9 14.7 -0.85
    slitank_pair_paint m2 -14.3 -0.55 14.3 0.55
    foreach node $nodes {
        lassign $node x kind
        switch $kind {
            tail {
                slitank_pair_via1 $x -0.45 0.45
            }
            tankn {
                slitank_pair_via1 $x 1.0 1.9
            }
            tankp {
                slitank_pair_via1 $x -1.9 -1.0
            }
        }
    }

    # source bar up to the tail plate between the source vias
    foreach node $nodes {
        lassign $node x kind
        if {$kind ne "tail" && abs($x) < 14.3} {
            slitank_pair_paint via2 [expr {$x - 0.14}] -0.45 [expr {$x + 0.14}] 0.45
        }
    }

    # tail plate and its exit at the bottom edge
    # the plate stops short of the drain bars to keep tank to tail coupling down
    slitank_pair_paint m3 -14.7 -1.2 14.7 1.2
    slitank_pair_paint m3 -10 $ymin 10 -1.2

    # matching stub over the tankn side, so both drains see the same tail overlap
    slitank_pair_paint m3 -10 1.2 10 $ymax

    # drains up to met4 inside the rail strips
    foreach side {1 -1} {
        slitank_pair_paint m2 {*}[slitank_pair_flip $side 4.5 2.9 14.7 $ymax]
        slitank_pair_paint m3 {*}[slitank_pair_flip $side 10.45 2.5 14.7 $ymax]
        slitank_pair_paint m4 {*}[slitank_pair_flip $side 10.45 2.5 14.7 $ymax]
        slitank_pair_paint via2 {*}[slitank_pair_flip $side 10.5 2.55 14.65 3.9]
        slitank_pair_paint via3 {*}[slitank_pair_flip $side 10.5 4.2 14.65 5.55]
    }

    # body tap ring
    foreach {x0 y0 x1 y1} {-15.5 3.1 15.5 3.6  -15.5 -3.6 15.5 -3.1  -15.5 -3.6 -15.0 3.6  15.0 -3.6 15.5 3.6} {
        slitank_pair_paint psd $x0 $y0 $x1 $y1
        slitank_pair_paint li $x0 $y0 $x1 $y1
        slitank_pair_paint m1 $x0 $y0 $x1 $y1
    }
    foreach {x0 y0 x1 y1} {-14.9 3.265 14.9 3.435  -14.9 -3.435 14.9 -3.265  -15.335 -3.0 -15.165 3.0  15.165 -3.0 15.335 3.0} {
        slitank_pair_paint psc $x0 $y0 $x1 $y1
        slitank_pair_paint mcon $x0 $y0 $x1 $y1
    }
    foreach side {-1 1} {
        slitank_pair_paint m2 {*}[slitank_pair_flip $side 15.0 -0.6 $xmax 0.6]
        slitank_pair_paint via1 {*}[slitank_pair_flip $side 15.12 -0.5 15.38 0.5]
    }

    # ports
    set pins {}
    lappend pins [slitank_pair_port tankp m4 -14.7 -5.6 -10.45 -2.5]
    lappend pins [slitank_pair_port tankn m4 10.45 2.5 14.7 5.6]
    lappend pins [slitank_pair_port tail m3 -10 $ymin 10 -1.2]
    lappend pins [slitank_pair_port vss m2 $xmin -0.6 -15.0 0.6]
    lappend pins [slitank_pair_port vss m2 15.0 -0.6 $xmax 0.6]

    return [dict create bbox [list $xmin $ymin $xmax $ymax] pins $pins]
}

# point image through the origin for side -1
proc slitank_pair_flip {side x0 y0 x1 y1} {
    if {$side > 0} {
        return [list $x0 $y0 $x1 $y1]
    }
    return [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]]
}
