drc off
snap internal
load tile
box 0 0 0 0

# Every terminal but the supplies drops to its net's metal-3 track on a metal-2
# column of its own: nfet columns on the grid, pfet columns on the same grid
# shifted by half a pitch, so no two columns meet. The lines run up the tile on
# metal 4, entering at the foot and leaving at the top at the same x.
set column_pitch 0.9
set track_pitch 0.7
set nrow_edge 6.9
set first_track 8.1
# At 1.8 um the sampler at one strip's end coupled into the controlled cell at
# the next strip's start, and channel 0 ran 0.5 ps a stage apart at ss_1v71_m20.
set strip_gap 6.0

# nets of each track, from the nfet row up. Inputs lie below their outputs, so
# a line's two risers share an x. Nets on one track must stand 0.68 um apart in
# this placement; moving a device means checking the table again.
set tracks {
    {sn1 sab sa fa} {vctrl fab qb} {d} {dt} {ct} {sn2 sp2 x} {sp1 c} {vctrlp yn} {sy fyb q} {syb fy}
}
set prow_edge [expr {$first_track + $track_pitch * ([llength $tracks] - 1) + 1.1}]
set height [expr {$prow_edge + 7.2}]

# devices: name width length left gate right. The starving devices are drawn
# as 5.065 um fingers in parallel, four for a 20.26 um pfet and two for a 10.13 um
# nfet, since a row holds about 5 um.
set prow {
    {slow_p1a 5.065 1 sp1 vctrlp vdd}
    {slow_p1b 5.065 1 vdd vctrlp sp1}
    {slow_p1c 5.065 1 sp1 vctrlp vdd}
    {slow_p1d 5.065 1 vdd vctrlp sp1}
    {slow_p2 2 0.15 sp1 sab sy}
    {slow_p10 0.42 0.15 sy syb kp1}
    {slow_p9 3.36 1 kp1 vctrlp vdd}
    {data_twin_p 0.84 0.15 vdd sy dt}
    {data_buffer_p 0.84 0.15 vdd syb d}
    {slow_p13 3.36 1 vdd vctrlp kp2}
    {slow_p14 0.42 0.15 kp2 sy syb}
    {slow_p6 2 0.15 syb sa sp2}
    {slow_p5a 5.065 1 sp2 vctrlp vdd}
    {slow_p5b 5.065 1 vdd vctrlp sp2}
    {slow_p5c 5.065 1 sp2 vctrlp vdd}
    {slow_p5d 5.065 1 vdd vctrlp sp2}
    {fast_p1 3.36 0.15 vdd fab fy}
    {fast_p5 0.84 0.15 fy fyb vdd}
    {clock_twin_p 1.68 0.15 vdd fy ct}
    {clock_buffer_p 1.68 0.15 vdd fyb c}
    {fast_p7 0.84 0.15 vdd fy fyb}
    {fast_p3 3.36 0.15 fyb fa vdd}
    {data_dummy_p 0.84 0.15 vdd dt vdd}
    {clock_dummy_p1 0.84 0.15 vdd ct vdd}
    {clock_dummy_p2 0.84 0.15 vdd ct vdd}
    {sample_p1 0.84 0.15 vdd d n1}
    {sample_p2 0.84 0.15 n1 c x}
    {sample_p4 0.84 0.15 vdd c yn}
    {sample_p7 0.84 0.15 vdd yn qb}
    {sample_p12 0.42 0.5 qb q vdd}
    {sample_p10 0.84 0.15 vdd qb q}
}
set nrow {
    {slow_n4a 5.065 1 sn1 vctrl vss}
    {slow_n4b 5.065 1 vss vctrl sn1}
    {slow_n3 2.52 0.3 sn1 sab sy}
    {slow_n11 0.42 0.15 sy syb kn1}
    {slow_n12 1.68 1 kn1 vctrl vss}
    {data_twin_n 0.42 0.15 vss sy dt}
    {data_buffer_n 0.42 0.15 vss syb d}
    {slow_n16 1.68 1 vss vctrl kn2}
    {slow_n15 0.42 0.15 kn2 sy syb}
    {slow_n7 2.52 0.3 syb sa sn2}
    {slow_n8a 5.065 1 sn2 vctrl vss}
    {slow_n8b 5.065 1 vss vctrl sn2}
    {fast_n2 1.68 0.15 vss fab fy}
    {fast_n6 0.84 0.15 fy fyb vss}
    {clock_twin_n 0.84 0.15 vss fy ct}
    {clock_buffer_n 0.84 0.15 vss fyb c}
    {fast_n8 0.84 0.15 vss fy fyb}
    {fast_n4 1.68 0.15 fyb fa vss}
    {data_dummy_n 0.42 0.15 vss dt vss}
    {clock_dummy_n1 0.84 0.15 vss ct vss}
    {clock_dummy_n2 0.84 0.15 vss ct vss}
    {sample_n3 0.42 0.15 vss d x}
    {sample_n6 0.84 0.15 vss x n2}
    {sample_n5 0.84 0.15 n2 c yn}
    {sample_n9 0.84 0.15 vss yn n3}
    {sample_n8 0.84 0.15 n3 c qb}
    {sample_n13 0.42 0.5 qb q vss}
    {sample_n11 0.42 0.15 vss qb q}
}

# metal-4 risers: each line at the gate of its input device, the control
# voltages through the whole tile at a starving gate
set lines {sa {sy slow_n7} sab {syb slow_p2} fa {fy fast_n4} fab {fyb fast_p1}}
set risers {vctrl slow_n8a vctrlp slow_p1a}

# Coordinates are local to a row: x from the strip's left edge, y from the row
# edge, diffusion below it and the gate contact above. The pfet row is mirrored.
proc r {layer x1 y1 x2 y2} {
    global ox oy edge sense
    set x1 [expr $x1 + $ox]
    set x2 [expr $x2 + $ox]
    set y1 [expr $oy + $edge + $sense * ($y1)]
    set y2 [expr $oy + $edge + $sense * ($y2)]
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc track_y {net} {
    global tracks first_track track_pitch
    set index 0
    foreach track $tracks {
        if {$net in $track} {
            return [expr {$first_track + $track_pitch * $index}]
        }
        incr index
    }
    error "no track for $net"
}

# m2 column from a via1 whose foot is at local y via up to the net's track,
# with its via2; narrow between the pads to keep the columns apart
proc column {x via net} {
    global edge sense span
    set y [expr {$sense * ([track_y $net] - $edge)}]
    r metal2 $x-0.13 $via-0.03 $x+0.13 $via+0.29
    r metal2 $x-0.08 $via $x+0.08 $y
    r metal2 $x-0.15 $y-0.185 $x+0.15 $y+0.185
    r via2 $x-0.14 $y-0.14 $x+0.14 $y+0.14
    lappend span($net) $x
}

proc supply {net} {
    return [expr {$net in {vdd vss}}]
}

# reach of a device's drawing beyond its gate on one side: its diffusion where
# the side is a supply or joined to the next device, else its column
proc reach {net l joined} {
    global column_pitch
    if {[supply $net] || $joined} {
        return [expr {$l / 2.0 + 0.29}]
    }
    return [expr {$column_pitch + 0.16}]
}

proc mos {type gx w l left gate right joins} {
    global rail column_pitch
    set h [expr {$l / 2.0}]
    r ${type}diff $gx-$h-0.29 -$w $gx+$h+0.29 0
    r poly $gx-$h -$w-0.13 $gx+$h 0.2
    set pad [expr {max($h, 0.165)}]
    r poly $gx-$pad 0.2 $gx+$pad 0.47
    r pc $gx-0.085 0.25 $gx+0.085 0.42
    r li $gx-0.2 0.25 $gx+0.2 0.42
    r mcon $gx-0.085 0.25 $gx+0.085 0.42
    r metal1 $gx-0.145 0.175 $gx+0.145 0.495
    r via1 $gx-0.13 0.205 $gx+0.13 0.465
    column $gx 0.205 $gate
    foreach side {-1 1} net [list $left $right] joined $joins {
        set cx [expr {$gx + $side * ($h + 0.145)}]
        r ${type}diffc $cx-0.085 -$w+0.06 $cx+0.085 -0.06
        r li $cx-0.085 -$w-0.02 $cx+0.085 0.02
        r mcon $cx-0.085 -$w+0.12 $cx+0.085 -0.12
        r metal1 $cx-0.115 -$w+0.06 $cx+0.115 -0.06
        if {[supply $net]} {
            # supply terminals strap straight to the rail
            r metal1 $cx-0.115 -$w+0.06 $cx+0.115 -$rail
        } elseif {!$joined} {
            set column [expr {$gx + $side * $column_pitch}]
            r metal1 $cx -0.32 $column+0.16*$side -0.06
            r via1 $column-0.13 -0.32 $column+0.13 -0.06
            column $column -0.32 $net
        }
    }
}

# one row of devices from column offset start; gives each gate's x and the
# row's end. Facing terminals of neighbours on one net are joined by a metal-1
# strap, with one column between them if the net goes on.
proc row {type devices start} {
    global column_pitch gate_x terminals
    set end 0.0
    set count [llength $devices]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $devices $i] name w l left gate right
        set joins [list \
            [expr {$i > 0 && [lindex $devices $i-1 5] eq $left && ![supply $left]}] \
            [expr {$i < $count - 1 && [lindex $devices $i+1 3] eq $right && ![supply $right]}]]
        set gx [expr {$end + 0.3 + [reach $left $l [lindex $joins 0]]}]
        set gx [expr {$start + $column_pitch * ceil(($gx - $start) / $column_pitch - 1e-6)}]
        mos $type $gx $w $l $left $gate $right $joins
        if {[lindex $joins 0]} {
            set previous_l [lindex $devices $i-1 2]
            r metal1 $previous_gx+$previous_l/2.0+0.145 -0.32 $gx-$l/2.0-0.145 -0.06
            if {$terminals($left) > 2} {
                set column [expr {$previous_gx + $column_pitch}]
                r via1 $column-0.13 -0.32 $column+0.13 -0.06
                column $column -0.32 $left
            }
        }
        set gate_x($name) $gx
        set previous_gx $gx
        set end [expr {$gx + [reach $right $l [lindex $joins 1]]}]
    }
    return $end
}

proc riser {x y1 y2} {
    r metal4 $x-0.17 $y1 $x+0.17 $y2
}

proc via3 {x y} {
    r via3 $x-0.16 $y-0.16 $x+0.16 $y+0.16
}

proc label_on {name layer x y} {
    global ox oy
    set x [expr $x + $ox]
    set y [expr $y + $oy]
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
}

# one channel's strip from x = ox; gives its width
proc strip {channel} {
    global ox oy edge sense rail span gate_x prow nrow nrow_edge prow_edge height
    global tracks lines risers terminals
    array unset span
    array unset terminals
    foreach device [concat $prow $nrow] {
        foreach net [lrange $device 3 5] {
            incr terminals($net)
        }
    }
    foreach {input output} $lines {
        incr terminals($input) 2
        incr terminals([lindex $output 0]) 2
    }
    foreach {net device} $risers {
        incr terminals($net) 2
    }
    incr terminals(q) 2

    set edge $nrow_edge
    set sense 1
    set rail [expr {$nrow_edge - 0.8}]
    set nend [row n $nrow 0.0]

    set edge $prow_edge
    set sense -1
    set rail 5.9
    set pend [row p $prow 0.45]

    set edge 0
    set sense 1
    foreach {input output} $lines {
        lassign $output output device
        set x $gate_x($device)
        set y1 [track_y $input]
        set y2 [track_y $output]
        riser $x 0 $y1+0.2
        via3 $x $y1
        riser $x $y2-0.2 $height
        via3 $x $y2
        lappend span($input) $x
        lappend span($output) $x
        label_on $input$channel metal4 $x 0.3
        label_on $output$channel metal4 $x $height-0.3
    }
    foreach {net device} $risers {
        set x $gate_x($device)
        set y [track_y $net]
        riser $x 0 $height
        via3 $x $y
        lappend span($net) $x
        label_on $net$channel metal4 $x 0.3
    }
    foreach track $tracks {
        foreach net $track {
            if {![info exists span($net)]} {
                error "$net is on a track but has no column"
            }
            set y [track_y $net]
            set x1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.19}]
            set x2 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.19}]
            r metal3 $x1 $y-0.17 $x2 $y+0.17
            if {$net eq "q"} {
                label_on q$channel metal3 $x2-0.2 $y
            }
        }
    }
    return [expr {max($nend, $pend) + 0.5}]
}

set oy 0
set ox 0
set edge 0
set sense 1
foreach channel {0 1 2} {
    set ox [expr {$ox + [strip $channel] + $strip_gap}]
}
set width [expr {$ox - $strip_gap + 0.5}]

# rails, taps and the nwell across the three strips
set ox 0
r metal1 0 0.3 $width 1.3
r psd 0.38 0.595 $width-0.38 1.005
r psc 0.5 0.715 $width-0.5 0.885
r li 0.42 0.715 $width-0.42 0.885
r mcon 0.6 0.715 $width-0.6 0.885
set top [expr {$prow_edge + 5.6}]
r metal1 0 $top $width $top+1.0
r nwell 0 $prow_edge-0.8 $width $top+1.3
r nsd 0.38 $top+0.295 $width-0.38 $top+0.705
r nsc 0.5 $top+0.415 $width-0.5 $top+0.585
r li 0.42 $top+0.415 $width-0.42 $top+0.585
r mcon 0.6 $top+0.415 $width-0.6 $top+0.585
label_on vss metal1 1.1 0.8
label_on vdd metal1 1.1 $top+0.5

file mkdir build/layout
gds write build/layout/tile.gds
quit -noprompt
