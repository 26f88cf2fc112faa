set layout_folder [file dirname [file normalize [info script]]]
foreach block {slitank_bank slitank_varactor slitank_pair slitank_tail} {
    source [file join $layout_folder $block.tcl]
}

# core ports in schematic order, and the nets each side bus carries
set core_ports {vdd vss tankp tankn vtune iref range b0 b1 b2 b3 b4 t0 t1 t2 t3 nbias}
set bus_nets {vss vdd vbias vlow}
set bus_slots {vss 0 vdd 1 vbias 2 vlow 2}
set bus_sides {vbias -1 vlow 1}

# rail strips either side of the centre line, um
set rail_inner 4
set rail_outer 30
set block_gap 6
set bus_width 5
set bus_pitch 7

proc core_um {value} {
    return [format "%.3fum" $value]
}

proc core_paint {layer x0 y0 x1 y1} {
    box [core_um $x0] [core_um $y0] [core_um $x1] [core_um $y1]
    paint $layer
}

proc core_label {name layer x0 y0 x1 y1 {port -1}} {
    core_paint $layer $x0 $y0 $x1 $y1
    box [core_um $x0] [core_um $y0] [core_um $x1] [core_um $y1]
    label $name FreeSans 0.5 0 0 0 c $layer
    if {$port >= 0} {
        port make [expr {$port + 1}]
    }
}

# blocks, drawn by their own scripts
set drawn {}
foreach block {slitank_bank slitank_varactor slitank_pair slitank_tail} {
    dict set drawn $block [draw_$block]
}

load slitank_core -force
box values 0 0 0 0

# stacked top to bottom on the centre line, bank nearest the coil
set instance_names {slitank_bank xbank slitank_varactor xvaractor slitank_pair xpair slitank_tail xtail}
set top 0.0
set half_width 0.0
set offsets {}
foreach block {slitank_bank slitank_varactor slitank_pair slitank_tail} {
    lassign [dict get $drawn $block bbox] x0 y0 x1 y1
    set origin [expr {$top - $y1}]
    getcell $block child 0 0 parent 0um [core_um $origin]
    identify [dict get $instance_names $block]
    dict set offsets $block $origin
    set top [expr {$origin + $y0 - $block_gap}]
    set half_width [expr {max($half_width, abs($x0), abs($x1))}]
}
set core_top [expr {[dict get $offsets slitank_bank] + [lindex [dict get $drawn slitank_bank bbox] 3]}]
set core_bottom [expr {$top + $block_gap}]
lassign [dict get $drawn slitank_pair bbox] pair_x0 pair_y0
set rail_bottom [expr {[dict get $offsets slitank_pair] + $pair_y0}]

# tank rails, met4 and met5 stitched by via4, from the top edge to the pair
foreach sign {-1 1} net {tankp tankn} {
    set xa [expr {$sign * $rail_inner}]
    set xb [expr {$sign * $rail_outer}]
    set left [expr {min($xa, $xb)}]
    set right [expr {max($xa, $xb)}]
    core_paint metal4 $left $rail_bottom $right $core_top
    core_paint metal5 $left $rail_bottom $right $core_top
    core_paint via4 [expr {$left + 1}] [expr {$rail_bottom + 1}] [expr {$right - 1}] [expr {$core_top - 1}]
    core_label $net metal5 $left [expr {$core_top - 4}] $right $core_top [lsearch $core_ports $net]
}

# tail node, pair common source down to the dac
set pair_tail {}
set dac_tail {}
foreach pin [dict get $drawn slitank_pair pins] {
    if {[lindex $pin 0] eq "tail" && ($pair_tail eq {} || [lindex $pin 3] < [lindex $pair_tail 3])} {
        set pair_tail $pin
    }
}
foreach pin [dict get $drawn slitank_tail pins] {
    if {[lindex $pin 0] eq "tail" && ($dac_tail eq {} || [lindex $pin 5] > [lindex $dac_tail 5])} {
        set dac_tail $pin
    }
}
lassign $pair_tail name layer ax0 ay0 ax1 ay1
lassign $dac_tail name layer bx0 by0 bx1 by1
set tail_top [expr {[dict get $offsets slitank_pair] + $ay0 + 1}]
set tail_bottom [expr {[dict get $offsets slitank_tail] + $by1 - 1}]
core_label tail metal3 [expr {max($ax0, $bx0)}] $tail_bottom [expr {min($ax1, $bx1)}] $tail_top

proc core_bus_here {net sign} {
    global bus_sides
    return [expr {![dict exists $bus_sides $net] || [dict get $bus_sides $net] == $sign}]
}

# side buses, outermost first: vss, vdd, then vbias on the left and vlow on the right
set edge [expr {$half_width + 4 + 3 * $bus_pitch}]
set bus_x {}
foreach net $bus_nets {
    dict set bus_x $net [expr {$edge - [dict get $bus_slots $net] * $bus_pitch}]
}
foreach sign {-1 1} {
    foreach net $bus_nets {
        if {![core_bus_here $net $sign]} continue
        set outer [expr {$sign * [dict get $bus_x $net]}]
        set inner [expr {$outer - $sign * $bus_width}]
        core_paint metal3 [expr {min($outer, $inner)}] $core_bottom [expr {max($outer, $inner)}] $core_top
    }
}

# block pins out to the buses or the core edge; a port leaves by one side only
foreach block {slitank_bank slitank_varactor slitank_pair slitank_tail} {
    set origin [dict get $offsets $block]
    lassign [dict get $drawn $block bbox] bx0 by0 bx1 by1
    set labelled {}
    foreach pin [dict get $drawn $block pins] {
        lassign $pin net layer x0 y0 x1 y1
        set y0 [expr {$y0 + $origin}]
        set y1 [expr {$y1 + $origin}]
        if {$net in {tankp tankn tail}} continue
        set sides {}
        if {abs($x0 - $bx0) < 0.01} { lappend sides -1 }
        if {abs($x1 - $bx1) < 0.01} { lappend sides 1 }
        if {$sides eq {}} {
            # a probe spot inside the block, labelled in the top cell
            core_label $net $layer $x0 $y0 $x1 $y1
            continue
        }
        foreach sign $sides {
            set start [expr {$sign < 0 ? $bx0 : $bx1}]
            if {$net in $bus_nets} {
                if {![core_bus_here $net $sign]} continue
                set outer [expr {$sign * [dict get $bus_x $net]}]
                set inner [expr {$outer - $sign * $bus_width}]
                core_paint $layer [expr {min($start, $outer)}] $y0 [expr {max($start, $outer)}] $y1
                core_paint via2 [expr {min($outer, $inner) + 0.5}] $y0 [expr {max($outer, $inner) - 0.5}] $y1
            } elseif {$net ni $labelled} {
                lappend labelled $net
                set end [expr {$sign * $edge}]
                core_paint $layer [expr {min($start, $end)}] $y0 [expr {max($start, $end)}] $y1
                set tip [expr {$end - $sign * 2}]
                core_label $net $layer [expr {min($tip, $end)}] $y0 [expr {max($tip, $end)}] $y1 \
                    [lsearch $core_ports $net]
            }
        }
    }
}

# supply and bias ports at the bottom of the left buses
foreach net {vss vdd} {
    set outer [expr {-[dict get $bus_x $net]}]
    core_label $net metal3 $outer $core_bottom [expr {$outer + $bus_width}] [expr {$core_bottom + 3}] \
        [lsearch $core_ports $net]
}
set outer [expr {-[dict get $bus_x vbias]}]
core_label vbias metal3 $outer [expr {$core_top - 3}] [expr {$outer + $bus_width}] $core_top
set outer [dict get $bus_x vlow]
core_label vlow metal3 [expr {$outer - $bus_width}] [expr {$core_top - 3}] $outer $core_top

select top cell
puts "slitank_core: [format %.2f [expr {2 * $edge}]] x [format %.2f [expr {$core_top - $core_bottom}]] um"

writeall force
gds write slitank_core.gds
lef write slitank_core.lef
quit -noprompt
