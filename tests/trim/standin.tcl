# Tcl stand-in for the raw counts of the macro in MODE 1 to 3. A case file sets the
# channels' D at the reference word, Omega less phi, the launch offset errors and
# faults; every D follows the shaped taps of the trim DAC.

namespace eval standin {
    variable model
}

# D against the word, on the steps of res_string at tt between neighbouring words, in
# fine steps; the trim's own model of them is coarser
variable standin::tap_runs {1 13.5 1 9.8 1 7.0 1 4.9 1 3.2 1 2.3 1 1.6 1 1.1 6 1.0 1 1.1 6 1.0 1 1.1 1 1.2 7 1.0
    3 1.1 3 1.0 1 1.1 1 1.9 1 2.0 1 2.1 1 2.0 3 1.9 2 2.1 4 1.9 1 2.0 2 2.1 3 1.9 1 1.5 20 1.0 1 0.9 9 1.0 3 2.0
    1 1.6 1 1.1 4 1.0 1 1.1 2 1.2 22 1.0 1 1.9 1 3.1 1 6.3 1 12.1 1 18.7 1 40.5}

proc standin::increment {reference word} {
    variable model
    variable tap_runs
    set share [dict get $model step_share]
    set low [expr {min($word, [dict get $model reference_word])}]
    set high [expr {max($word, [dict get $model reference_word])}]
    set total 0.0
    set index 0
    foreach {count step} $tap_runs {
        for {set run 0} {$run < $count} {incr run; incr index} {
            if {$index >= $low && $index < $high} {set total [expr {$total + $share * $step}]}
        }
    }
    if {$word < [dict get $model reference_word]} {set total [expr {-$total}]}
    return [expr {$reference * exp($total) * [dict get $model scale]}]
}

proc standin::load {path} {
    variable model
    set model [dict create step_share 0.0032 reference_word 64 scale 1.0 launch_error {0.0 0.0 0.0} \
        omega_rest_ps 60.0 phi_ps 40.0 period_ps 4000.0 swapped 0 reversed 0 conversions 0]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set model [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
    foreach key {reference_ps words} {
        if {![dict exists $model $key]} {error "$path sets no $key"}
    }
    foreach key {step_share reference_word scale omega_rest_ps phi_ps period_ps swapped reversed} {
        dict set model $key [lindex [dict get $model $key] 0]
    }
    return $model
}

proc standin::d_ps {channel words} {
    variable model
    return [increment [lindex [dict get $model reference_ps] $channel] [lindex $words $channel]]
}

# raw count of one channel for a START offset from its selecting CLK edge
proc standin::count {channel words start_ps} {
    variable model
    set period [dict get $model period_ps]
    if {[dict get $model swapped]} {
        # START reaches the STOP pin, and the START pin sees the fixed STOP edge
        set start_ps -1500.0
    }
    if {[dict get $model reversed]} {set start_ps [expr {-$start_ps - $period}]}
    set omega [expr {[dict get $model omega_rest_ps] + 2.0 * [d_ps 0 $words]}]
    set early [expr {fmod(-$start_ps, $period)}]
    if {$early < 0} {set early [expr {$early + $period}]}
    set fine [expr {$omega + $early}]
    set increment [d_ps $channel $words]
    set launch [expr {$channel * $increment / 3.0 * (1.0 + [lindex [dict get $model launch_error] $channel])}]
    set count 0
    for {set stage 1} {$stage <= 36} {incr stage} {
        if {$stage * $increment + $launch + [dict get $model phi_ps] < $fine} {incr count}
    }
    return $count
}

proc standin::convert {requests} {
    variable model
    set codes {}
    foreach request $requests {
        lassign $request channel words start_ps
        lappend codes [count $channel $words $start_ps]
        dict incr model conversions
    }
    return $codes
}
