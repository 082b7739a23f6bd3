# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tile.tcl
# Writes build/layout/tile.gds, cell tile.
#
# Each channel is one strip, the three strips stacked in the same order and
# orientation. A strip has the vss rail at its foot, the nfet row, a channel of
# metal-3 tracks, the pfet row and the vdd rail. Every net but the supplies has a
# track of its own, and every device terminal drops to its net's track on a
# metal-2 column of its own: pfet columns on a 0.9 um grid, nfet columns on the
# same grid shifted by 0.45 um, so no two columns meet. Inputs enter on the left
# edge; each output runs to the right edge on its input's track, so tiles abut
# line to line.

drc off
snap internal
load tile
box 0 0 0 0

# grid, um
set pitch 2.7
set track_pitch 0.7
set first_track 8.0
set nrow_edge 6.6
set width 74.7

# track of each net, from the nfet row up
set tracks {
    vctrl sn1 sn2 kn1 kn2 sa sab sy syb n2 n3 fa fab fy fyb
    d c dt ct x yn qb q n1 sp1 sp2 kp1 kp2 vctrlp
}
set prow_edge [expr {$first_track + $track_pitch * ([llength $tracks] - 1) + 1.0}]
set strip_height [expr {$prow_edge + 12.5}]

# devices: name width length drain gate source, sources on the left
set prow {
    {slow_p1 10 1 sp1 vctrlp vdd}
    {slow_p2 2 0.15 sy sab sp1}
    {slow_p10 0.42 0.15 sy syb kp1}
    {slow_p9 1.68 1 kp1 vctrlp vdd}
    {slow_p5 10 1 sp2 vctrlp vdd}
    {slow_p6 2 0.15 syb sa sp2}
    {slow_p14 0.42 0.15 syb sy kp2}
    {slow_p13 1.68 1 kp2 vctrlp vdd}
    {fast_p1 1.68 0.15 fy fab vdd}
    {fast_p5 0.42 0.15 fy fyb vdd}
    {fast_p3 1.68 0.15 fyb fa vdd}
    {fast_p7 0.42 0.15 fyb fy vdd}
    {data_twin_p 0.84 0.15 dt sy vdd}
    {data_buffer_p 0.84 0.15 d syb vdd}
    {clock_twin_p 1.68 0.15 ct fy vdd}
    {clock_buffer_p 1.68 0.15 c fyb vdd}
    {data_dummy_p 0.84 0.15 vdd dt vdd}
    {clock_dummy_p1 0.84 0.15 vdd ct vdd}
    {clock_dummy_p2 0.84 0.15 vdd ct vdd}
    {sample_p1 0.84 0.15 n1 d vdd}
    {sample_p2 0.84 0.15 x c n1}
    {sample_p4 0.84 0.15 yn c vdd}
    {sample_p7 0.84 0.15 qb yn vdd}
    {sample_p10 0.84 0.15 q qb vdd}
    {sample_p12 0.42 0.5 qb q vdd}
}
set nrow {
    {slow_n4 5 1 sn1 vctrl vss}
    {slow_n3 2.52 0.3 sy sab sn1}
    {slow_n11 0.42 0.15 sy syb kn1}
    {slow_n12 0.84 1 kn1 vctrl vss}
    {slow_n8 5 1 sn2 vctrl vss}
    {slow_n7 2.52 0.3 syb sa sn2}
    {slow_n15 0.42 0.15 syb sy kn2}
    {slow_n16 0.84 1 kn2 vctrl vss}
    {fast_n2 0.84 0.15 fy fab vss}
    {fast_n6 0.42 0.15 fy fyb vss}
    {fast_n4 0.84 0.15 fyb fa vss}
    {fast_n8 0.42 0.15 fyb fy vss}
    {data_twin_n 0.42 0.15 dt sy vss}
    {data_buffer_n 0.42 0.15 d syb vss}
    {clock_twin_n 0.84 0.15 ct fy vss}
    {clock_buffer_n 0.84 0.15 c fyb vss}
    {data_dummy_n 0.42 0.15 vss dt vss}
    {clock_dummy_n1 0.84 0.15 vss ct vss}
    {clock_dummy_n2 0.84 0.15 vss ct vss}
    {sample_n3 0.42 0.15 x d vss}
    {sample_n6 0.84 0.15 n2 x vss}
    {sample_n5 0.84 0.15 yn c n2}
    {sample_n9 0.84 0.15 n3 yn vss}
    {sample_n8 0.84 0.15 qb c n3}
    {sample_n11 0.42 0.15 q qb vss}
    {sample_n13 0.42 0.5 qb q vss}
}

# outputs: jog column, um from the left edge, to the input's track
set outputs {sy {sa 71.1} syb {sab 72.0} fy {fa 72.9} fyb {fab 73.8}}
set inputs {sa sab fa fab}
set to_right {q}
set through {vctrl vctrlp}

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
    return [expr {$first_track + $track_pitch * [lsearch -exact $tracks $net]}]
}

# m2 column from a via1 at local y from up to the net's track, with its via2
proc column {x from net} {
    global oy edge sense span
    set y [expr {$sense * ([track_y $net] - $edge)}]
    r metal2 $x-0.15 $from $x+0.15 $y+0.2
    r via2 $x-0.14 $y-0.14 $x+0.14 $y+0.14
    lappend span($net) $x
}

proc mos {type gx w l drain gate source} {
    global rail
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
    column $gx 0.175 $gate
    foreach side {-1 1} net [list $source $drain] {
        set cx [expr {$gx + $side * ($h + 0.145)}]
        r ${type}diffc $cx-0.085 -$w+0.06 $cx+0.085 -0.06
        r li $cx-0.085 -$w-0.02 $cx+0.085 0.02
        r mcon $cx-0.085 -$w+0.12 $cx+0.085 -0.12
        r metal1 $cx-0.115 -$w+0.06 $cx+0.115 -0.06
        if {$net in {vdd vss}} {
            # supply terminals strap straight to the rail
            r metal1 $cx-0.115 -$w+0.06 $cx+0.115 -$rail
        } else {
            set column [expr {$gx + $side * 0.9}]
            r metal1 $cx -0.32 $column+0.16*$side -0.06
            r via1 $column-0.13 -0.32 $column+0.13 -0.06
            column $column -0.35 $net
        }
    }
}

proc strip {channel} {
    global ox oy edge sense rail span width prow nrow pitch nrow_edge prow_edge strip_height
    global tracks outputs inputs to_right through
    array unset span
    set ox 0
    set oy [expr {$channel * $strip_height}]

    # rails and taps
    set edge 0
    set sense 1
    r metal1 0 0 $width 1.0
    r psd 0.38 0.295 $width-0.38 0.705
    r psc 0.5 0.415 $width-0.5 0.585
    r li 0.42 0.415 $width-0.42 0.585
    r mcon 0.6 0.415 $width-0.6 0.585
    set top [expr {$prow_edge + 10.6}]
    r metal1 0 $top $width $top+1.0
    r nwell 0 $prow_edge-0.8 $width $top+1.3
    r nsd 0.38 $top+0.295 $width-0.38 $top+0.705
    r nsc 0.5 $top+0.415 $width-0.5 $top+0.585
    r li 0.42 $top+0.415 $width-0.42 $top+0.585
    r mcon 0.6 $top+0.415 $width-0.6 $top+0.585

    # nfet row, top edge at nrow_edge
    set edge $nrow_edge
    set sense 1
    set rail [expr {$nrow_edge - 0.5}]
    set gx [expr {1.35 + 0.45}]
    foreach device $nrow {
        lassign $device name w l d g s
        mos n $gx $w $l $d $g $s
        set gx [expr {$gx + $pitch}]
    }

    # pfet row, mirrored, bottom edge at prow_edge
    set edge $prow_edge
    set sense -1
    set rail [expr {10.6 + 0.5}]
    set gx 1.35
    foreach device $prow {
        lassign $device name w l d g s
        mos p $gx $w $l $d $g $s
        set gx [expr {$gx + $pitch}]
    }

    # tracks, and the outputs' jogs to their inputs' tracks at the right edge
    set edge 0
    set sense 1
    foreach {net jog} $outputs {
        lassign $jog input x
        set y1 [track_y $input]
        set y2 [track_y $net]
        r metal2 $x-0.15 $y1-0.2 $x+0.15 $y2+0.2
        r via2 $x-0.14 $y1-0.14 $x+0.14 $y1+0.14
        r via2 $x-0.14 $y2-0.14 $x+0.14 $y2+0.14
        lappend span($net) $x
        r metal3 $x-0.19 $y1-0.17 $width $y1+0.17
        label_on $net $channel $width-0.5 $y1
    }
    foreach net $tracks {
        set y [track_y $net]
        set x1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.19}]
        set x2 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.19}]
        if {$net in $inputs || $net in $through} {
            set x1 0
        }
        if {$net in $to_right || $net in $through} {
            set x2 $width
        }
        r metal3 $x1 $y-0.17 $x2 $y+0.17
        if {$net in $inputs || $net in $through} {
            label_on $net $channel 0.5 $y
        } elseif {$net in $to_right} {
            label_on $net $channel $width-0.5 $y
        }
    }
    box [format %.3fum 1.0] [format %.3fum [expr {$oy + 0.3}]] [format %.3fum 1.2] [format %.3fum [expr {$oy + 0.7}]]
    label vss c metal1
    box [format %.3fum 1.0] [format %.3fum [expr {$oy + $prow_edge + 10.9}]] [format %.3fum 1.2] [format %.3fum [expr {$oy + $prow_edge + 11.3}]]
    label vdd c metal1
}

proc label_on {net channel x y} {
    global oy
    set x [expr $x]
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$oy + $y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$oy + $y + 0.1}]]
    label $net$channel c metal3
}

foreach channel {0 1 2} {
    strip $channel
}

file mkdir build/layout
gds write build/layout/tile.gds
quit -noprompt
