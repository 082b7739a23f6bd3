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
    # DAC step near the trimmed word, as a share of D (0.28 % to 0.31 % in the dac bench)
    variable step_share 0.0029
    variable tap_runs {1 13.5 1 9.8 1 7.0 1 4.9 1 3.2 1 2.3 1 1.6 1 1.1 29 1.0 20 2.0 30 1.0 3 2.0 1 1.6 1 1.1
        29 1.0 1 1.9 1 3.1 1 6.3 1 12.1 1 18.7 1 40.5}
    variable state
}

proc trim::reset {macro {limit 40} {jobs 1} {codes ""}} {
    variable state
    set state [dict create macro $macro limit $limit jobs $jobs conversions 0 records {} log {} codes $codes]
}

proc trim::note {text} {
    variable state
    dict lappend state log $text
    if {[info exists ::trim::echo] && $::trim::echo} {puts $text; flush stdout}
}

# one batch of conversions, each {channel words start_ps level}, where the level is
# the count that the conversion decides on and sets how long its lines are timed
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
    if {[dict get $state codes] ne ""} {
        write_codes [dict get $state codes] [dict get $state records] "conversions so far"
    }
    return $codes
}

# tasks are coroutines that yield lists of requests and resume with their codes
proc trim::run_tasks {tasks} {
    set pending {}
    set results {}
    foreach task $tasks {
        set requests [$task]
        if {[info commands $task] eq ""} {
            dict set results $task $requests
        } else {
            dict set pending $task $requests
        }
    }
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
    variable increment_range
    set span [expr {$high - $low}]
    set origin [expr {($low + $high) / 2.0}]
    set left {}
    set right {}
    while 1 {
        if {abs(($low + $high) / 2.0 - $origin) > [lindex $increment_range 1]} {
            error "channel $channel: no count change to level $level within [lindex $increment_range 1] ps of [format %.1f $origin] ps, so the count does not follow START"
        }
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
            error "channel $channel: the count does not fall as START moves later, at level $level"
        }
        foreach start $starts code $codes {
            if {$code >= $level} {
                if {$start >= $high} {
                    set low $high
                    set high [expr {$high + $span}]
                    set low_read 1
                    set high_read 0
                } elseif {$start >= $low} {
                    set low $start
                    set low_read 1
                }
            } else {
                if {$start <= $low} {
                    set high $low
                    set low [expr {$low - $span}]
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

# the latest level at or before the low end of the window, with no earlier knowledge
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
    return [list {*}[bracket $channel $words $level $low $high $probes $low_read 1] $words]
}

# the level whose predicted offset lies within one increment left of the window's low end
proc trim::inside_level {level offset increment} {
    variable window_low_ps
    while {$offset > $window_low_ps} {
        incr level
        set offset [expr {$offset - $increment}]
    }
    while {$offset <= $window_low_ps - $increment} {
        incr level -1
        set offset [expr {$offset + $increment}]
    }
    return [list $level $offset]
}

# a level whose offset is predicted within the given uncertainty
proc trim::locate_near {channel words level predicted uncertainty probes} {
    variable resolution_ps
    set half [expr {max($uncertainty, $resolution_ps)}]
    set low [expr {$predicted - $half}]
    set high [expr {$predicted + $half}]
    return [list {*}[bracket $channel $words $level $low $high $probes] $words]
}

# the level near the top of the window that a located level predicts at D = increment
proc trim::high_level {located increment} {
    variable window_high_ps
    variable stages
    lassign $located level offset
    set level_high [expr {$level + int(floor(($offset - $window_high_ps) / $increment))}]
    return [expr {min($level_high, $stages)}]
}

# One conversion at the START offset where the high level would lie if D were the
# compared increment. D at the words exceeds it when the count there reads below
# that level. The located level was read at its own words, and is moved by the shift
# that the DAC's taps predict for the words under test. Returns the answer and the
# increment that the count itself puts D near, or "" when the count says nothing.
proc trim::word_test {channel words located increment} {
    lassign $located level offset low high located_words
    if {$located_words ne ""} {
        set offset [expr {$offset + [predicted_shift $channel $level $located_words $words]}]
    }
    set level_high [high_level [list $level $offset] $increment]
    set start [expr {$offset - ($level_high - $level) * $increment}]
    set code [lindex [ask [list [list $channel $words $start $level_high]]] 0]
    set estimate ""
    if {$code > $level && $code < $::trim::stages} {
        set estimate [expr {($offset - $start) / ($code - $level + 0.5)}]
    }
    return [list [expr {$code < $level_high}] $estimate]
}

proc trim::with_word {words channel word} {
    return [lreplace $words $channel $channel $word]
}

# the word whose D the taps put at the target, from an estimate of D at another word
proc trim::model_word {word increment} {
    variable target_ps
    variable step_share
    variable word_max
    set goal [expr {[tap_steps $word] + log($target_ps / $increment) / $step_share}]
    set best 0
    for {set candidate 0} {$candidate <= $word_max} {incr candidate} {
        if {abs([tap_steps $candidate] - $goal) < abs([tap_steps $best] - $goal)} {set best $candidate}
    }
    return $best
}

# Binary search for the smallest word whose D exceeds the target less half a step,
# so that the word found lies within half a step of the target. The first count
# moves the guess to the word that the taps predict, and the search gallops out from
# there until it has a bracket.
proc trim::search_word {channel words located guess {jump 1}} {
    variable target_ps
    variable step_share
    variable word_max
    set increment [expr {$target_ps * (1.0 - $step_share / 2.0)}]
    set below -1
    set above [expr {$word_max + 1}]
    set word $guess
    set stride 1
    set jumped [expr {!$jump}]
    while {$above - $below > 1} {
        lassign [word_test $channel [with_word $words $channel $word] $located $increment] longer estimate
        if {$longer} {set above $word} else {set below $word}
        # a count fixes D to about 1/60 of itself, some six words
        if {!$jumped && $estimate ne "" && abs([model_word $word $estimate] - $word) > 8} {
            set jumped 1
            set next [model_word $word $estimate]
        } else {
            set jumped 1
            set next [expr {$longer ? $word - $stride : $word + $stride}]
            set stride [expr {$stride * 2}]
        }
        if {$next <= $below || $next >= $above} {
            set next [expr {($above + $below) / 2}]
        }
        set word $next
    }
    # at an end of the span, the end word must lie within a step of the target
    if {$above > $word_max} {
        set increment [expr {$target_ps * (1.0 - 1.5 * $step_share)}]
        if {![lindex [word_test $channel [with_word $words $channel $word_max] $located $increment] 0]} {
            error "channel $channel: D stays below the target at word $word_max, the end of the trim span"
        }
        return $word_max
    }
    if {$above == 0} {
        set increment [expr {$target_ps * (1.0 + $step_share / 2.0)}]
        if {[lindex [word_test $channel [with_word $words $channel 0] $located $increment] 0]} {
            error "channel $channel: D exceeds the target at word 0, the end of the trim span"
        }
    }
    return $above
}

# Taps of res_string, as runs of equal steps from word 0, in fine steps of D at tt.
# The fine runs hold the words where ss_1v71_m20, tt and ff_1v89_85 trim, with steps
# of twice the size between them and coarse steps at both ends of the span.
proc trim::tap_steps {word} {
    variable tap_runs
    set total 0.0
    set index 0
    foreach {count step} $tap_runs {
        for {set run 0} {$run < $count && $index < $word} {incr run; incr index} {
            set total [expr {$total + $step}]
        }
    }
    return $total
}

# change of D from old to new words, taking D at the new words as the target
proc trim::increment_change {channel old_words new_words} {
    variable target_ps
    variable step_share
    set steps [expr {[tap_steps [lindex $new_words $channel]] - [tap_steps [lindex $old_words $channel]]}]
    return [expr {$target_ps * (1.0 - exp(-$step_share * $steps))}]
}

# Offset of a located level at new words. Channel 0's word also moves Omega, through
# the two controlled cells of the CLKD path, by twice its change of D.
proc trim::predicted_shift {channel level old_words new_words} {
    set omega [expr {2.0 * [increment_change 0 $old_words $new_words]}]
    return [expr {$omega - ($level + $channel / 3.0) * [increment_change $channel $old_words $new_words]}]
}

# The channel's level is located again at each new word and the word searched again
# from there, until the word holds. A level that was only predicted, within the
# given uncertainty, is located after the first search whatever its word. The high
# level is then located as well, right of the last test's START offset, and the two
# levels fit the channel's increment.
proc trim::settle {channel words located guess probes {uncertainty 0.0}} {
    variable target_ps
    variable step_share
    set first 1
    while 1 {
        set word [search_word $channel $words $located $guess $first]
        if {$word == [lindex $words $channel] && $uncertainty == 0.0} break
        lassign $located level offset
        set new_words [with_word $words $channel $word]
        set shift [predicted_shift $channel $level $words $new_words]
        lassign [inside_level $level [expr {$offset + $shift}] $target_ps] level predicted
        set located [locate_near $channel $new_words $level $predicted \
            [expr {$uncertainty + 2.0 + 0.3 * abs($shift)}] $probes]
        note [format "channel %d: word %d, level %d at %.2f ps" $channel $word $level [lindex $located 1]]
        set words $new_words
        set guess $word
        set first 0
        set uncertainty 0.0
    }
    lassign $located level offset
    set increment [expr {$target_ps * (1.0 - $step_share / 2.0)}]
    set level_high [high_level $located $increment]
    set tested [expr {$offset - ($level_high - $level) * $increment}]
    set width [expr {1.0 + 1.5 * ($level_high - $level) * $target_ps * $step_share}]
    set high [list {*}[bracket $channel $words $level_high [expr {$tested - $width}] $tested $probes 0 1] $words]
    note [format "channel %d: word %d, level %d at %.2f ps" $channel $word $level_high [lindex $high 1]]
    return [list $word $located $high]
}

proc trim::channel_task {channel words located guess probes} {
    yield [info coroutine]
    lassign $located level offset uncertainty predicted
    if {$level eq ""} {
        set located [locate_first $channel $words $probes]
        set uncertainty 0.0
    } elseif {$predicted eq ""} {
        set located [locate_near $channel $words $level $offset $uncertainty $probes]
        set uncertainty 0.0
    } else {
        set located [list $level $offset $offset $offset $words]
    }
    note [format "channel %d: level %d at %.2f ps, words %s" $channel [lindex $located 0] [lindex $located 1] $words]
    return [settle $channel $words $located $guess $probes $uncertainty]
}

proc trim::run_channels {words tasks probes} {
    set names {}
    foreach {channel located guess} $tasks {
        set name ::trim::task$channel
        coroutine $name trim::channel_task $channel $words $located $guess $probes
        lappend names $name
    }
    return [run_tasks $names]
}

# Channel 0 is trimmed first, since its word moves Omega and with it every channel's
# levels; channels 1 and 2 then run side by side. A level found by an earlier trim
# at these words (known, as {level offset}) is looked for within 8 ps of it.
proc trim::search_all {words {known {}}} {
    variable state
    variable target_ps
    variable step_share
    set jobs [dict get $state jobs]
    set located0 {}
    if {[dict exists $known 0]} {set located0 [list {*}[dict get $known 0] 8.0]}
    set result [run_channels $words [list 0 $located0 [lindex $words 0]] $jobs]
    lassign [dict get $result ::trim::task0] word0 low0 high0
    set change [expr {$word0 - [lindex $words 0]}]
    set words [with_word $words 0 $word0]

    # channel k sits k/3 of its D left of channel 0, and moves with its own word
    set tasks {}
    lassign $low0 level offset
    foreach channel {1 2} {
        set word [lindex $words $channel]
        set increment [expr {$target_ps - [increment_change $channel [with_word $words $channel $word] [with_word $words $channel $word0]]}]
        set predicted [expr {$offset - ($level + $channel / 3.0) * ($increment - $target_ps) - $channel * $increment / 3.0}]
        lassign [inside_level $level $predicted $increment] this predicted
        set located [list $this $predicted 12.0 predicted]
        if {[dict exists $known $channel]} {set located [list {*}[dict get $known $channel] 8.0]}
        set guess [expr {max(0, min($::trim::word_max, $word + $change))}]
        lappend tasks $channel $located $guess
    }
    set result [run_channels $words $tasks [expr {max(1, $jobs / 2)}]]
    set levels [dict create 0 [list $low0 $high0]]
    foreach channel {1 2} {
        lassign [dict get $result ::trim::task$channel] word low high
        set words [with_word $words $channel $word]
        dict set levels $channel [list $low $high]
    }
    return [list $words $levels]
}
