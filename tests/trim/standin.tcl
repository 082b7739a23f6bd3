# Tcl stand-in for the raw counts of the macro in MODE 1 to 3. A case file sets the
# channels' D at the reference word, Omega less phi, the launch offset errors and
# faults; every D follows the shaped taps of the trim DAC.

namespace eval standin {
    variable model
}

# D against the word: fine steps from word 27 to 105, growing 10.4 % a word outside
proc standin::increment {reference word} {
    variable model
    set share [dict get $model step_share]
    set total 0.0
    set low [expr {min($word, [dict get $model reference_word])}]
    set high [expr {max($word, [dict get $model reference_word])}]
    for {set index $low} {$index < $high} {incr index} {
        if {$index < 27} {
            set step [expr {$share * pow(1.104, 27 - $index)}]
        } elseif {$index >= 106} {
            set step [expr {$share * pow(1.104, $index - 105)}]
        } else {
            set step $share
        }
        set total [expr {$total + $step}]
    }
    if {$word < [dict get $model reference_word]} {set total [expr {-$total}]}
    return [expr {$reference * exp($total) * [dict get $model scale]}]
}

proc standin::load {path} {
    variable model
    set model [dict create step_share 0.003 reference_word 64 scale 1.0 launch_error {0.0 0.0 0.0} \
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
