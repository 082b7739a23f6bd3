# a command bench's failure, named after its script, and the settings signoff gives it
proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
    return $::env($name)
}

# trim words file: one "trimK WORD" line per channel, # comments
proc trim_words {path} {
    if {![file readable $path]} {error "no trim words at $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    array set word {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^trim([0-2])\s+([0-9]+)$} $line -> channel value]} {
            error "unreadable line in $path: $line"
        }
        if {$value > 127} {error "word $value out of range in $path"}
        set word($channel) $value
    }
    foreach channel {0 1 2} {
        if {![info exists word($channel)]} {error "no word for channel $channel in $path"}
    }
    return [list $word(0) $word(1) $word(2)]
}

# records: lines "record NAME value ..." from a log
proc records {text name count} {
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "record" || [lindex $line 1] ne $name} continue
        set values [lrange $line 2 end]
        if {[llength $values] != $count} {error "record $name has [llength $values] values: $line"}
        foreach value $values {
            if {![string is double -strict $value]} {error "record $name has a value that is no number: $line"}
        }
        lappend found $values
    }
    return $found
}

# least-squares line through points {x y}
proc fit_line {points} {
    set n [llength $points]
    if {$n < 2} {error "a line needs two points, got $n"}
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]
        set sxy [expr {$sxy + $x*$y}]
    }
    set denominator [expr {$n*$sxx - $sx*$sx}]
    if {$denominator == 0} {error "points share one x"}
    set slope [expr {($n*$sxy - $sx*$sy) / $denominator}]
    set intercept [expr {($sy - $slope*$sx) / $n}]
    return [list $slope $intercept]
}

# thresholds from arrival times: stage i of channel k flips at
# (slow arrival - slow launch) - (fast arrival - fast launch), ideally (3i + k) LSB
proc arrival_figures {text {period_ps 4000.0}} {
    set launches [records $text launch 2]
    if {[llength $launches] != 1} {error "expected one launch record, got [llength $launches]"}
    lassign [lindex $launches 0] slow_launch fast_launch
    set points {}
    array set seen {}
    foreach record [records $text arrival 4] {
        lassign $record channel stage slow fast
        set channel [expr {int($channel)}]
        set stage [expr {int($stage)}]
        set seen($channel,$stage) 1
        set threshold [expr {($slow - $slow_launch) - ($fast - $fast_launch)}]
        lappend points [list [expr {3*$stage + $channel}] [expr {$threshold * 1e12}] $channel]
    }
    set stages [expr {[llength $points] / 3}]
    if {$stages < 2} {error "too few arrival records: [llength $points]"}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        foreach channel {0 1 2} {
            if {![info exists seen($channel,$stage)]} {error "no arrival for channel $channel stage $stage"}
        }
    }
    lassign [fit_line $points] lsb intercept
    if {$lsb <= 0} {error "thresholds fall with stage: slope $lsb ps"}
    set worst 0.0
    foreach point $points {
        lassign $point index threshold
        set error [expr {abs($threshold - ($intercept + $lsb*$index)) / $lsb}]
        if {$error > $worst} {set worst $error}
    }

    # launch offsets against channel 0
    foreach channel {0 1 2} {set sum($channel) 0.0}
    foreach point $points {
        lassign $point index threshold channel
        set stage [expr {($index - $channel) / 3}]
        set sum($channel) [expr {$sum($channel) + $threshold - 3*$lsb*$stage}]
    }
    set offset1 [expr {($sum(1) - $sum(0)) / $stages / $lsb}]
    set offset2 [expr {($sum(2) - $sum(0)) / $stages / $lsb}]

    # each channel's D against the period's 3/100, its trim residual
    set residual 0.0
    foreach channel {0 1 2} {
        set line {}
        foreach point $points {
            lassign $point index threshold point_channel
            if {$point_channel == $channel} {lappend line [list [expr {($index - $channel) / 3}] $threshold]}
        }
        set d [lindex [fit_line $line] 0]
        set error [expr {abs($d / (0.03 * $period_ps) - 1) * 100}]
        if {$error > $residual} {set residual $error}
    }
    return [list period_lsb [expr {$period_ps / $lsb}] lsb_ps $lsb inl_lsb $worst \
        launch_offset1_lsb $offset1 launch_offset2_lsb $offset2 trim_residual_pct $residual \
        phi_lsb [expr {$intercept / $lsb}]]
}

# Omega from the arrival launches, moved to the latest event that the first flip-flop takes:
# the event path to the slow launch is shifted with the event, the clock path to the fast launch is not
proc window_figures {text catch_text {ahead_s 1e-12}} {
    set figures [arrival_figures $text]
    set events [records $text event 1]
    if {[llength $events] != 1} {error "expected one event record, got [llength $events]"}
    set catches [records $catch_text catch 2]
    if {[llength $catches] != 1} {error "expected one catch record, got [llength $catches]"}
    lassign [lindex [records $text launch 2] 0] slow_launch fast_launch
    set event [lindex $events 0 0]
    lassign [lindex $catches 0] catch window_ps
    if {$window_ps <= 0 || $window_ps > 1.0} {error "catch window of $window_ps ps is not resolved"}
    if {$fast_launch <= $slow_launch} {error "the fast lines launch before the slow lines"}
    set omega_ps [expr {(($fast_launch - $slow_launch) - ($catch - $ahead_s - $event)) * 1e12}]
    set lsb [dict get $figures lsb_ps]
    set omega [expr {$omega_ps / $lsb}]
    lappend figures omega_ps $omega_ps omega_lsb $omega omega_phi_lsb [expr {$omega - [dict get $figures phi_lsb]}]
    foreach {name value} [deck_figures $catch_text] {
        if {[dict exists $figures $name]} {error "the catch log prints $name, which the arrival figures hold"}
        lappend figures $name $value
    }
    return $figures
}

# records of one interpolator of the core, under the names that arrival_figures reads
proc side_text {text side} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp "^record (launch|arrival)_$side (.*)\$" $line -> name values]} {
            lappend lines "record $name $values"
        }
    }
    return [join $lines \n]
}

# Each interpolator's fine reading is (fast launch - slow launch) / LSB - phi with its own thresholds.
# For a START and a STOP at the same clock phase, whole periods apart, the code's fine part is the
# difference of the two readings, so that difference is the systematic offset; a STOP later in its
# period than START is read that much lower, and is taken off. Each side's times are given from its
# own event.
proc systematic_figures {text {period_ps 4000.0}} {
    set events [records $text events 2]
    if {[llength $events] != 1} {error "expected one events record, got [llength $events]"}
    lassign [lindex $events 0] start stop
    set interval_ps [expr {($stop - $start) * 1e12}]
    set periods [expr {round($interval_ps / $period_ps)}]
    if {$periods < 1} {error "STOP comes $interval_ps ps after START, less than a period"}
    set phase_ps [expr {$interval_ps - $periods * $period_ps}]

    foreach side {xstart xstop} {
        set figures [arrival_figures [side_text $text $side] $period_ps]
        lassign [lindex [records $text launch_$side 2] 0] slow fast
        set lsb($side) [dict get $figures lsb_ps]
        set phi($side) [dict get $figures phi_lsb]
        set inl($side) [dict get $figures inl_lsb]
        set reading($side) [expr {($fast - $slow) * 1e12 / $lsb($side) - $phi($side)}]
        # each channel's stages are 3 LSB apart, so the lines reach one LSB for each stage record
        set reach [llength [records $text arrival_$side 4]]
        if {$reading($side) < 0 || $reading($side) > $reach} {
            error "the $side reading of [format %.2f $reading($side)] LSB lies outside the lines"
        }
    }
    set offset [expr {$reading(xstart) - $reading(xstop) - $phase_ps / $lsb(xstop)}]
    set threshold_part [expr {$phi(xstop) - $phi(xstart)}]

    # the START lines must have ended before the STOP flight starts
    set last 0.0
    foreach record [records $text arrival_xstart 4] {
        foreach time [lrange $record 2 3] {
            if {$time > $last} {set last $time}
        }
    }
    lassign [lindex [records $text launch_xstop 2] 0] stop_slow
    if {$start + $last >= $stop + $stop_slow} {error "the START lines are still in flight at the STOP slow launch"}

    # clock edges that take the two events
    set clocks [records $text clocks 4]
    if {[llength $clocks] != 1} {error "expected one clocks record, got [llength $clocks]"}
    lassign [lindex $clocks 0] clk_s clk_p clkd_s clkd_p
    set ff1_skew [expr {($clk_s - $clk_p) * 1e12 - $phase_ps}]
    set ff2_skew [expr {($clkd_s - $clkd_p) * 1e12 - $phase_ps}]

    # aligner pairs: y and yb of the slow and fast launch of each side, rising and falling
    foreach edge {rise fall} {
        set worst($edge) 0.0
        foreach side {xstart xstop} {
            set pairs [records $text ${edge}_pairs_$side 4]
            if {[llength $pairs] != 1} {error "expected one ${edge}_pairs_$side record, got [llength $pairs]"}
            foreach {y yb} [lindex $pairs 0] {
                set skew [expr {abs($y - $yb) * 1e12}]
                if {$skew > $worst($edge)} {set worst($edge) $skew}
            }
        }
    }

    return [list offset_lsb [expr {abs($offset)}] start_minus_stop_lsb $offset \
        launch_part_lsb [expr {$offset - $threshold_part}] threshold_part_lsb $threshold_part \
        reading_start_lsb $reading(xstart) reading_stop_lsb $reading(xstop) \
        lsb_start_ps $lsb(xstart) lsb_stop_ps $lsb(xstop) inl_start_lsb $inl(xstart) inl_stop_lsb $inl(xstop) \
        ff1_skew_ps $ff1_skew ff2_skew_ps $ff2_skew \
        aligner_rise_skew_ps $worst(rise) aligner_fall_skew_ps $worst(fall)]
}

# figures a deck prints as "name = number"
proc deck_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value]} continue
        lappend figures $name $value
    }
    if {[llength $figures] == 0} {error "the log has no figures"}
    return $figures
}

# whole-macro error of one conversion: |code - interval / 40 ps|
proc convert_figures {text interval_ns {lsb_ps 40.0}} {
    set codes [records $text code 1]
    if {[llength $codes] != 1} {error "expected one code record, got [llength $codes]"}
    set code [lindex $codes 0 0]
    if {$code != int($code) || $code < 0 || $code > 8191} {error "code $code is not a 13-bit code"}
    if {![string is double -strict $interval_ns] || $interval_ns <= 0} {error "interval $interval_ns ns is not a positive time"}
    set ideal [expr {$interval_ns * 1000.0 / $lsb_ps}]
    return [list code $code error_lsb [expr {abs($code - $ideal)}]]
}

# supply power over one conversion period, in mW
proc power_figures {text} {
    set powers [records $text power 2]
    if {[llength $powers] != 1} {error "expected one power record, got [llength $powers]"}
    lassign [lindex $powers 0] analog logic
    if {$analog <= 0} {error "analog supply power $analog W is not drawn from the supply"}
    return [list core_mw [expr {$analog * 1e3}] logic_interface_mw [expr {$logic * 1e3}]]
}

# LSB change from the reference temperature, with the reference's trim held
proc drift_figures {text reference_text} {
    set lsb [dict get [arrival_figures $text] lsb_ps]
    set reference [dict get [arrival_figures $reference_text] lsb_ps]
    return [list lsb_ps $lsb reference_lsb_ps $reference lsb_drift_pct [expr {abs($lsb - $reference) / $reference * 100.0}]]
}
