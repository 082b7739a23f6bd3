# START offsets are in ps from the CLK edge that selects the event, so a count
# falls as START moves later. Level c of a channel is the START offset where its
# count falls from c to c - 1, at a = Omega - phi - (c + k/3) * D for channel k.

namespace eval trim {
    variable period_ps 4000.0
    variable target_ps 120.0
    variable window_low_ps -120.0
    variable window_high_ps -3880.0
    variable resolution_ps 1.0
    variable increment_max_ps 160.0
    variable increment_range {80.0 200.0}
    variable stages 36
    variable word_max 127
    # DAC step near the trimmed word, as a share of D (0.24 % to 0.31 % in the dac bench)
    variable step_share 0.0027
    variable state
}

proc trim::reset {macro {limit 40} {jobs 1}} {
    variable state
    set state [dict create macro $macro limit $limit jobs $jobs conversions 0 records {} log {}]
}

proc trim::note {text} {
    variable state
    dict lappend state log $text
    if {[info exists ::trim::echo] && $::trim::echo} {puts $text; flush stdout}
}

# one batch of conversions, each {channel words start_ps}
proc trim::convert {requests} {
    variable state
    set count [llength $requests]
    if {$count == 0} {return {}}
    if {[dict get $state conversions] + $count > [dict get $state limit]} {
        error "conversion limit of [dict get $state limit] reached"
    }
    set codes [{*}[dict get $state macro] $requests]
    if {[llength $codes] != $count} {error "the macro returned [llength $codes] codes for $count conversions"}
    foreach request $requests code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 36} {
            error "raw count '$code' out of range for [lindex $request 0]"
        }
        lassign $request channel words start
        dict lappend state records [list $channel {*}$words [format %.3f $start] $code]
    }
    dict incr state conversions $count
    return $codes
}

# tasks are coroutines that yield lists of requests and resume with their codes
proc trim::run_tasks {tasks} {
    set pending {}
    foreach task $tasks {
        set requests [{*}$task]
        dict set pending [lindex $task 0] $requests
    }
    set results {}
    while {[dict size $pending] > 0} {
        set batch {}
        set owners {}
        dict for {name requests} $pending {
            foreach request $requests {
                lappend batch $request
                lappend owners $name
            }
        }
        set codes [convert $batch]
        set next {}
        dict for {name requests} $pending {
            set own {}
            foreach owner $owners code $codes {
                if {$owner eq $name} {lappend own $code}
            }
            set answer [$name $own]
            if {[info commands $name] eq ""} {
                dict set results $name $answer
            } else {
                dict set next $name $answer
            }
        }
        set pending $next
    }
    return $results
}

proc trim::start_task {name body args} {
    coroutine $name {*}$body {*}$args
    return $name
}

# counts of the requests through the task's coroutine
proc trim::ask {requests} {
    if {[llength $requests] == 0} {return {}}
    return [yield $requests]
}

proc trim::points {low high count} {
    set points {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend points [expr {$low + ($high - $low) * $index / ($count + 1.0)}]
    }
    return $points
}

# Bracket the START offset of one level to the resolution. Points at or left of the
# level read at least the level. An end that no conversion has read is taken on
# trust until the bracket closes, and read then; a wrong end widens the bracket.
proc trim::bracket {channel words level low high probes {low_read 0} {high_read 0}} {
    variable resolution_ps
    set left {}
    set right {}
    while 1 {
        set width [expr {$high - $low}]
        if {$width <= $resolution_ps} {
            set ends {}
            if {!$low_read} {lappend ends $low}
            if {!$high_read} {lappend ends $high}
            if {[llength $ends] == 0} break
            set starts $ends
        } else {
            set starts [points $low $high $probes]
        }
        set requests {}
        foreach start $starts {lappend requests [list $channel $words $start $level]}
        set codes [ask $requests]
        foreach start $starts code $codes {
            if {$code >= $level} {lappend left $start} else {lappend right $start}
        }
        if {[llength $left] && [llength $right] &&
            [tcl::mathfunc::max {*}$left] >= [tcl::mathfunc::min {*}$right]} {
            error "channel $channel: counts do not fall with START at level $level (read [llength $left] left and [llength $right] right)"
        }
        set width_before $width
        foreach start $starts code $codes {
            if {$code >= $level} {
                if {$start >= $high} {
                    set low $high
                    set high [expr {$high + $width_before}]
                    set low_read 1
                    set high_read 0
                } elseif {$start >= $low} {
                    set low $start
                    set low_read 1
                }
            } else {
                if {$start <= $low} {
                    set high $low
                    set low [expr {$low - $width_before}]
                    set high_read 1
                    set low_read 0
                } elseif {$start <= $high} {
                    set high $start
                    set high_read 1
                }
            }
        }
    }
    return [list $level [expr {($low + $high) / 2.0}] $low $high]
}

# the latest level at least 3 LSB inside the window, with no earlier knowledge
proc trim::locate_first {channel words probes} {
    variable window_low_ps
    variable increment_max_ps
    set reference $window_low_ps
    set low [expr {$reference - $increment_max_ps}]
    set starts [list $reference {*}[points $low $reference [expr {$probes - 1}]]]
    set requests {}
    foreach start $starts {lappend requests [list $channel $words $start 6]}
    set codes [ask $requests]
    set level [expr {[lindex $codes 0] + 1}]
    set high $reference
    foreach start [lrange $starts 1 end] code [lrange $codes 1 end] {
        if {$code >= $level} {
            set low $start
            set low_read 1
        } elseif {$start < $high} {
            set high $start
        }
    }
    if {![info exists low_read]} {set low_read 0}
    return [bracket $channel $words $level $low $high $probes $low_read 1]
}

# a level whose offset is predicted within the given uncertainty
proc trim::locate_near {channel words level predicted uncertainty probes} {
    variable resolution_ps
    set half [expr {max($uncertainty, $resolution_ps)}]
    return [bracket $channel $words $level [expr {$predicted - $half}] [expr {$predicted + $half}] $probes]
}

# the level near the top of the window that a located level predicts at D = increment
proc trim::high_level {located increment} {
    variable window_high_ps
    variable stages
    lassign $located level offset
    set level_high [expr {$level + int(floor(($offset - $window_high_ps) / $increment))}]
    return [expr {min($level_high, $stages)}]
}

# True when the channel's D at the word exceeds the compared increment: the high
# level then lies left of its prediction and the count there reads below it.
proc trim::word_test {channel words located increment} {
    lassign $located level offset
    set level_high [high_level $located $increment]
    set start [expr {$offset - ($level_high - $level) * $increment}]
    set code [lindex [ask [list [list $channel $words $start $level_high]]] 0]
    return [expr {$code < $level_high}]
}

proc trim::with_word {words channel word} {
    return [lreplace $words $channel $channel $word]
}

# smallest word whose D exceeds the compared increment, galloping out from a guess
proc trim::search_word {channel words located guess} {
    variable target_ps
    variable step_share
    variable word_max
    set increment [expr {$target_ps * (1.0 - $step_share / 2.0)}]
    set tested [dict create]
    set test {{word} {
        upvar channel channel words words located located increment increment tested tested
        if {![dict exists $tested $word]} {
            dict set tested $word [trim::word_test $channel [trim::with_word $words $channel $word] $located $increment]
        }
        return [dict get $tested $word]
    }}
    # bracket: below is false or -1, above is true or word_max + 1
    if {[apply $test $guess]} {
        set above $guess
        set stride 1
        while 1 {
            set word [expr {$above - $stride}]
            if {$word < 0} {set word 0}
            if {$word == $above} {set below -1; break}
            if {[apply $test $word]} {
                set above $word
                if {$word == 0} {set below -1; break}
                set stride [expr {$stride * 2}]
            } else {
                set below $word
                break
            }
        }
    } else {
        set below $guess
        set stride 1
        while 1 {
            set word [expr {$below + $stride}]
            if {$word > $word_max} {set word $word_max}
            if {$word == $below} {set above [expr {$word_max + 1}]; break}
            if {[apply $test $word]} {
                set above $word
                break
            } else {
                set below $word
                if {$word == $word_max} {set above [expr {$word_max + 1}]; break}
                set stride [expr {$stride * 2}]
            }
        }
    }
    while {$above - $below > 1} {
        set middle [expr {($above + $below) / 2}]
        if {[apply $test $middle]} {set above $middle} else {set below $middle}
    }
    if {$above > $word_max} {
        error "channel $channel: D stays below target at word $word_max, the end of the trim span"
    }
    if {$above == 0} {
        trim::note "channel $channel: D exceeds the target already at word 0, the end of the trim span"
    }
    return $above
}

# Offset of a located level at new words. Channel 0's word also moves Omega, through
# the two controlled cells of the CLKD path, by twice its change of D.
proc trim::predicted_shift {channel level old_words new_words} {
    variable target_ps
    variable step_share
    set change [expr {$target_ps * $step_share * ([lindex $new_words $channel] - [lindex $old_words $channel])}]
    set omega [expr {2.0 * $target_ps * $step_share * ([lindex $new_words 0] - [lindex $old_words 0])}]
    return [expr {$omega - ($level + $channel / 3.0) * $change}]
}

# the channel's located level again at new words, then the word again, until it holds
proc trim::settle {channel words located guess probes} {
    set searched 0
    while 1 {
        set word [search_word $channel $words $located $guess]
        incr searched
        set new_words [with_word $words $channel $word]
        if {$word == [lindex $words $channel] && $searched > 1} {
            return [list $word $located]
        }
        lassign $located level offset low high
        set shift [predicted_shift $channel $level $words $new_words]
        set uncertainty [expr {2.0 + 0.4 * abs($shift)}]
        if {$word == [lindex $words $channel]} {
            return [list $word $located]
        }
        set located [locate_near $channel $new_words $level [expr {$offset + $shift}] $uncertainty $probes]
        note "channel $channel: word $word, level $level at [format %.2f [lindex $located 1]] ps"
        set words $new_words
        set guess $word
    }
}

proc trim::channel_task {channel words located guess probes} {
    yield [info coroutine]
    if {$located eq ""} {
        set located [locate_first $channel $words $probes]
        note "channel $channel: level [lindex $located 0] at [format %.2f [lindex $located 1]] ps, words $words"
    }
    lassign [settle $channel $words $located $guess $probes] word located
    return [list $word $located]
}

proc trim::run_channels {channels words guesses locateds probes} {
    set tasks {}
    foreach channel $channels guess $guesses located $locateds {
        set name ::trim::task$channel
        coroutine $name trim::channel_task $channel $words $located $guess $probes
        lappend tasks $name
    }
    return [run_tasks $tasks]
}

# Trim channel 0 first, since its word moves Omega and with it every channel's
# levels, then channels 1 and 2 side by side.
proc trim::search_all {words} {
    variable state
    variable target_ps
    set jobs [dict get $state jobs]
    set probes [expr {max(1, $jobs)}]
    set result [run_channels 0 $words [lindex $words 0] {{}} $probes]
    lassign [dict get $result ::trim::task0] word0 located0
    set words [with_word $words 0 $word0]
    set side [expr {max(1, $jobs / 2)}]
    set locateds {}
    foreach channel {1 2} {
        lassign $located0 level offset
        set predicted [expr {$offset - $channel * $target_ps / 3.0}]
        if {$predicted < $::trim::window_low_ps - $target_ps} {
            incr level -1
            set predicted [expr {$predicted + $target_ps}]
        }
        lappend locateds [list $level $predicted $predicted $predicted]
    }
    set tasks {}
    foreach channel {1 2} located $locateds {
        set name ::trim::task$channel
        coroutine $name trim::near_task $channel $words $located [lindex $words $channel] $side
        lappend tasks $name
    }
    set result [run_tasks $tasks]
    set located [dict create 0 $located0]
    foreach channel {1 2} {
        lassign [dict get $result ::trim::task$channel] word this
        set words [with_word $words $channel $word]
        dict set located $channel $this
    }
    return [list $words $located]
}

# channels 1 and 2 start from channel 0's level, moved by their launch offsets
proc trim::near_task {channel words predicted guess probes} {
    variable target_ps
    yield [info coroutine]
    lassign $predicted level offset
    set located [locate_near $channel $words $level $offset [expr {0.25 * $target_ps}] $probes]
    note "channel $channel: level $level at [format %.2f [lindex $located 1]] ps, words $words"
    lassign [settle $channel $words $located $guess $probes] word located
    return [list $word $located]
}
