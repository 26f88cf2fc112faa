proc slitank_varactor_paint {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um \
        [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc slitank_varactor_label {name layer x0 y0 x1 y1 {port 0}} {
    set xa [expr {min($x0, $x1)}]
    set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]
    set yb [expr {max($y0, $y1)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    label $name c $layer
    if {$port} {
        port make
    }
    return [list $name $layer $xa $ya $xb $yb]
}

proc slitank_varactor_place {instance x y flip} {
    select cell $instance
    if {$flip} {
        sideways
    }
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

# s is -1 for the tankp side and 1 for the tankn side
proc slitank_varactor_side {s side column resistor_column varactor_y capacitor_y top} {
    set centre [expr {$s * $column}]
    set resistor [expr {$s * $resistor_column}]

    # devices
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc$side w 22.3 l 22.3
    # the generator puts a met4 tab on the bottom plate, so the tankp capacitor
    # is flipped to keep that tab on the outer side, away from the rail strip
    slitank_varactor_place xcc$side $centre $capacitor_y [expr {$s < 0}]
    # guard rings take contacts on their long sides only, since the generator
    # gives mcon spacing errors at the corners when all four sides have them
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 xv$side w 5 l 0.5 nf 27 \
        viagl 100 viagr 100
    slitank_varactor_place xv$side $centre $varactor_y 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrg$side l 17.45 \
        viagl 100 viagr 100
    slitank_varactor_place xrg$side $resistor $capacitor_y 0

    # tank strap
    slitank_varactor_paint met4 [expr {$s * 26.0}] [expr {$capacitor_y - 10.955}] \
        [expr {$s * 31.5}] [expr {$capacitor_y + 10.955}]

    # gate plane
    slitank_varactor_paint met3 [expr {$centre - 12.08}] [expr {$varactor_y - 3.8}] \
        [expr {$centre + 12.08}] [expr {$capacitor_y - 11.35}]

    # gate rows at both ends of the fingers
    foreach t {1 -1} {
        slitank_varactor_paint met1 [expr {$centre - 10.5}] [expr {$varactor_y + $t * 2.66}] \
            [expr {$centre + 10.5}] [expr {$varactor_y + $t * 2.92}]
        slitank_varactor_paint via1 [expr {$centre - 10.4}] [expr {$varactor_y + $t * 2.66}] \
            [expr {$centre + 10.4}] [expr {$varactor_y + $t * 2.92}]
        slitank_varactor_paint met2 [expr {$centre - 10.5}] [expr {$varactor_y + $t * 2.63}] \
            [expr {$centre + 10.5}] [expr {$varactor_y + $t * 3.75}]
        slitank_varactor_paint via2 [expr {$centre - 10.4}] [expr {$varactor_y + $t * 3.3}] \
            [expr {$centre + 10.4}] [expr {$varactor_y + $t * 3.58}]
    }

    # drain and source columns
    for {set k 0} {$k < 28} {incr k} {
        set x [expr {$centre - 10.665 + 0.79 * $k}]
        slitank_varactor_paint met1 [expr {$x - 0.13}] [expr {$varactor_y - 1.5}] \
            [expr {$x + 0.13}] [expr {$varactor_y + 1.5}]
        slitank_varactor_paint via1 [expr {$x - 0.13}] [expr {$varactor_y - 1.4}] \
            [expr {$x + 0.13}] [expr {$varactor_y + 1.4}]
    }

    # varactor guard ring
    slitank_varactor_paint met1 [expr {$centre - 11.35}] 0.2 \
        [expr {$centre + 11.35}] [expr {$varactor_y - 3.17}]
    slitank_varactor_paint via1 [expr {$centre - 11.0}] 0.3 [expr {$centre + 11.0}] 1.2

    # bias resistor ends
    set gate_end [expr {$capacitor_y - 9.7225}]
    set bias_end [expr {$capacitor_y + 9.7225}]
    foreach y [list $gate_end $bias_end] {
        slitank_varactor_paint met1 [expr {$resistor - 0.16}] [expr {$y - 1.0525}] \
            [expr {$resistor + 0.16}] [expr {$y + 1.0525}]
        slitank_varactor_paint via1 [expr {$resistor - 0.13}] [expr {$y - 0.95}] \
            [expr {$resistor + 0.13}] [expr {$y + 0.95}]
    }
    slitank_varactor_paint met2 [expr {$resistor - 0.2}] [expr {$gate_end - 1.0525}] \
        [expr {$resistor + 0.2}] [expr {$gate_end + 1.0525}]
    slitank_varactor_paint via2 [expr {$resistor - 0.14}] [expr {$gate_end - 0.9}] \
        [expr {$resistor + 0.14}] [expr {$gate_end + 0.9}]
    slitank_varactor_paint met3 [expr {$centre + $s * 11.5}] [expr {$gate_end - 1.0525}] \
        [expr {$resistor + $s * 0.2}] [expr {$gate_end + 1.0525}]
    slitank_varactor_paint met2 [expr {$resistor - 0.2}] [expr {$bias_end - 1.0525}] \
        [expr {$resistor + 0.2}] $top

    # resistor guard ring
    slitank_varactor_paint met1 [expr {$resistor - 0.855}] 0.2 \
        [expr {$resistor + 0.855}] [expr {$capacitor_y - 11.255}]
    slitank_varactor_paint via1 [expr {$resistor - 0.6}] 0.3 [expr {$resistor + 0.6}] 1.2

    set strap [list tank$side met4 [expr {$s * 30.0}] [expr {$capacitor_y - 10.955}] \
        [expr {$s * 26.0}] [expr {$capacitor_y + 10.955}]]
    set gate [list gate$side met3 [expr {$centre - 2.0}] [expr {$varactor_y - 1.0}] \
        [expr {$centre + 2.0}] [expr {$varactor_y + 1.0}]]
    return [list $strap $gate]
}

proc draw_slitank_varactor {} {
    set units [units]
    load slitank_varactor -force
    units microns
    select top cell
    edit

    # start from an empty cell, since gencell on an existing instance name
    # edits that instance in place and the tankp capacitor would flip back
    foreach instance {xccp xccn xvp xvn xrgp xrgn} {
        if {[instance list celldef $instance] ne ""} {
            select cell $instance
            delete
        }
    }
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    set edge 57.5
    set top 35.0
    set shapes {}
    foreach {s side} {-1 p 1 n} {
        lappend shapes {*}[slitank_varactor_side $s $side 42.38 56.0 6.0 20.95 $top]
    }

    # buses
    slitank_varactor_paint met2 -$edge 0.0 $edge 1.5
    slitank_varactor_paint met2 -$edge 4.5 $edge 7.5
    slitank_varactor_paint met2 -$edge 33.5 $edge $top
    slitank_varactor_paint via2 -28.8 4.7 28.8 7.3
    slitank_varactor_paint met3 -29.0 4.5 29.0 7.5

    # labels and ports
    set pins {}
    foreach shape $shapes {
        set name [lindex $shape 0]
        lappend pins [slitank_varactor_label {*}$shape [string match tank* $name]]
    }
    foreach {name y0 y1} [list vtune 4.5 7.5 vgate 33.5 $top vss 0.0 1.5] {
        slitank_varactor_label $name met2 -$edge $y0 [expr {1.0 - $edge}] $y1 1
        lappend pins [list $name met2 -$edge $y0 $edge $y1]
    }

    select clear
    units {*}$units
    return [dict create bbox [list -$edge 0.0 $edge $top] pins $pins]
}
