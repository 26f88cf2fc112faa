set layout_folder [file dirname [file normalize [info script]]]
set blocks {slitank_bank slitank_varactor slitank_pair slitank_tail slitank_bias}
foreach block $blocks {
    source [file join $layout_folder $block.tcl]
}

# core ports in schematic order, and the nets each side bus carries
set core_ports {vdd vss tankp tankn vtune iref range b0 b1 b2 b3 b4 t0 t1 t2 t3 nbias}
set bus_nets {vss vdd vbias vlow}
set bus_slots {vss 0 vdd 1 vbias 2 vlow 2}
set bus_sides {vbias -1 vlow 1}
set risers {iref vgate vc vraw}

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

# blocks, drawn by their own scripts, and the bias cell's replica
set drawn {}
foreach block $blocks {
    dict set drawn $block [draw_$block]
}
set replica [draw_slitank_bias_replica]

load slitank_core -force
box values 0 0 0 0

# stacked top to bottom on the centre line, bank nearest the coil
set instance_names {slitank_bank xbank slitank_varactor xvaractor slitank_pair xpair slitank_tail xtail slitank_bias xbias}
set top 0.0
set half_width 0.0
set offsets {}
foreach block $blocks {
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
foreach block $blocks {
    set origin [dict get $offsets $block]
    lassign [dict get $drawn $block bbox] bx0 by0 bx1 by1
    set labelled {}
    foreach pin [dict get $drawn $block pins] {
        lassign $pin net layer x0 y0 x1 y1
        set y0 [expr {$y0 + $origin}]
        set y1 [expr {$y1 + $origin}]
        if {$net in {tankp tankn tail vgate} || ($block eq "slitank_bias" && $net in $risers)} continue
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

# replica beside the tankp varactor, between the vtune and vgate wires
set varactor_origin [dict get $offsets slitank_varactor]
set replica_x -62.5
set replica_y [expr {$varactor_origin + 18.0}]
box values 0 0 0 0
getcell slitank_bias_replica child 0 0 parent [core_um $replica_x] [core_um $replica_y]
identify xreplica
set replica_pins {}
foreach pin [dict get $replica pins] {
    lassign $pin net layer x0 y0 x1 y1
    dict set replica_pins $net [list [expr {$x0 + $replica_x}] [expr {$y0 + $replica_y}] \
        [expr {$x1 + $replica_x}] [expr {$y1 + $replica_y}]]
}
lassign [dict get $replica_pins vss] x0 y0 x1 y1
set outer [expr {-[dict get $bus_x vss]}]
core_paint metal2 $outer $y0 $x0 $y1
core_paint via2 [expr {$outer + 0.5}] $y0 [expr {$outer + $bus_width - 0.5}] $y1

# risers from the bias cell's top edge: iref up to the tail's reference wire,
# vc and vraw to the replica, vgate to the varactors' bias wire
set bias_pins {}
foreach pin [dict get $drawn slitank_bias pins] {
    lassign $pin net layer x0 y0 x1 y1
    if {$net in $risers} {
        dict set bias_pins $net [expr {($x0 + $x1) / 2.0}]
    }
}
set bias_top [expr {[dict get $offsets slitank_bias] + [lindex [dict get $drawn slitank_bias bbox] 3]}]
foreach pin [dict get $drawn slitank_tail pins] {
    lassign $pin net layer x0 y0 x1 y1
    if {$net eq "iref"} {
        set iref_y [expr {($y0 + $y1) / 2.0 + [dict get $offsets slitank_tail]}]
    }
}
foreach pin [dict get $drawn slitank_varactor pins] {
    lassign $pin net layer x0 y0 x1 y1
    if {$net eq "vgate"} {
        set gate_y0 [expr {$y0 + $varactor_origin}]
        set gate_y1 [expr {$y1 + $varactor_origin}]
        set gate_x $x0
    }
}
set ends [dict create iref $iref_y vgate [expr {($gate_y0 + $gate_y1) / 2.0}]]
foreach net {vc vraw} {
    lassign [dict get $replica_pins $net] x0 y0 x1 y1
    dict set ends $net [expr {($y0 + $y1) / 2.0}]
    core_paint metal2 [expr {[dict get $bias_pins $net] - 0.3}] $y0 $x0 $y1
}
core_paint metal2 [expr {[dict get $bias_pins vgate] - 0.3}] $gate_y0 $gate_x $gate_y1
foreach net $risers {
    set x [dict get $bias_pins $net]
    set y [dict get $ends $net]
    core_paint metal3 [expr {$x - 0.3}] $bias_top [expr {$x + 0.3}] [expr {$y + 0.3}]
    core_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    core_paint metal2 [expr {$x - 0.3}] [expr {$y - 0.19}] [expr {$x + 0.3}] [expr {$y + 0.19}]
}
foreach net {vgate vc} {
    set x [dict get $bias_pins $net]
    core_label $net metal3 [expr {$x - 0.3}] [expr {$bias_top + 2}] [expr {$x + 0.3}] [expr {$bias_top + 4}]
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
