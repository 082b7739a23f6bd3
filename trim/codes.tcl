# A code file holds one conversion a line (channel, three words, START offset in ps,
# raw count) under # comments, and ends with "# end of N conversions", so that a file
# cut short is told from a whole one.

proc trim::write_codes {path records title} {
    set out [open $path.new w]
    puts $out "# $title"
    puts $out "# channel word0 word1 word2 start_ps count"
    foreach record $records {puts $out [join $record " "]}
    puts $out "# end of [llength $records] conversions"
    close $out
    file rename -force $path.new $path
}

proc trim::read_codes {path} {
    if {![file readable $path]} {error "no code file at $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set records {}
    set declared ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$declared ne ""} {error "$path:$number: conversions after the end line"}
        if {[regexp {^#\s*end of (\d+) conversions$} $line -> declared]} continue
        if {[string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {error "$path:$number: [llength $fields] fields, not 6"}
        lassign $fields channel word0 word1 word2 start count
        foreach {name value low high} [list channel $channel 0 2 word0 $word0 0 127 word1 $word1 0 127 \
                                           word2 $word2 0 127 count $count 0 36] {
            if {![string is integer -strict $value] || $value < $low || $value > $high} {
                error "$path:$number: $name '$value' is not an integer from $low to $high"
            }
        }
        if {![string is double -strict $start]} {error "$path:$number: START offset '$start' is not a number"}
        lappend records $fields
    }
    if {$declared eq ""} {error "$path has no end line, so it was cut short"}
    if {$declared != [llength $records]} {
        error "$path declares $declared conversions and holds [llength $records]"
    }
    return $records
}

# Fit the levels of one channel at one set of words: a_c = offset - c * increment.
# Each pair of neighbouring START offsets whose counts differ by one brackets a
# level; brackets no wider than the limit enter a least-squares line.
proc trim::fit_increment {records channel words {width_ps 4.0}} {
    variable increment_range
    set points {}
    foreach record $records {
        lassign $record this word0 word1 word2 start count
        if {$this == $channel && [list $word0 $word1 $word2] eq $words} {
            lappend points [list $start $count]
        }
    }
    set points [lsort -real -index 0 $points]
    set levels {}
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left start_left count_left
        lassign $right start_right count_right
        if {$count_right > $count_left} {
            error "channel $channel: the count rises from $count_left to $count_right as START moves from $start_left to $start_right ps, as with START and STOP swapped"
        }
        if {$count_left - $count_right == 1 && $start_right - $start_left <= $width_ps} {
            lappend levels [list $count_left [expr {($start_left + $start_right) / 2.0}]]
        }
    }
    set distinct [lsort -unique -integer [lmap level $levels {lindex $level 0}]]
    if {[llength $distinct] < 2} {
        error "channel $channel: [llength $distinct] levels bracketed within $width_ps ps at words $words, and a fit needs two"
    }
    set n [llength $levels]
    set sum_x 0.0; set sum_y 0.0; set sum_xx 0.0; set sum_xy 0.0
    foreach level $levels {
        lassign $level x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set slope [expr {($n * $sum_xy - $sum_x * $sum_y) / ($n * $sum_xx - $sum_x * $sum_x)}]
    set offset [expr {($sum_y - $slope * $sum_x) / $n}]
    set increment [expr {-$slope}]
    lassign $increment_range low high
    if {$increment < $low || $increment > $high} {
        error [format "channel %d: increment %.2f ps lies outside %.0f to %.0f ps, the span of the trim DAC" \
            $channel $increment $low $high]
    }
    set worst 0.0
    foreach level $levels {
        lassign $level x y
        set worst [expr {max($worst, abs($y - ($offset - $increment * $x)))}]
    }
    return [dict create increment $increment offset $offset levels $n residual $worst]
}

# period of the CLK in LSB for an increment of D = 3 LSB
proc trim::period_lsb {increment} {
    variable period_ps
    return [expr {3.0 * $period_ps / $increment}]
}

proc trim::source_commit {} {
    if {[catch {exec git rev-parse --short=12 HEAD} commit]} {return "an unknown commit"}
    if {![catch {exec git status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc trim::write_words {path corner words lines} {
    variable state
    set out [open $path.new w]
    puts $out "# generated by make trim CORNER=$corner (trim/trim.tcl) at commit [source_commit], [dict get $state conversions] conversions"
    foreach line $lines {puts $out "# $line"}
    foreach channel {0 1 2} word $words {puts $out "trim$channel $word"}
    close $out
    file rename -force $path.new $path
}

# Levels that an earlier trim wrote, as channel {level offset}. A channel's levels
# depend on its own word and on channel 0's, which moves Omega.
proc trim::known_levels {path words} {
    set known [dict create]
    if {![file readable $path]} {return $known}
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach {line channel level offset at} [regexp -all -inline -line \
            {^# channel ([0-2]): low level (\d+) at (-?[0-9.]+) ps at words ([0-9 ]+)$} $text] {
        if {[lindex $at 0] == [lindex $words 0] && [lindex $at $channel] == [lindex $words $channel]} {
            dict set known $channel [list $level $offset]
        }
    }
    return $known
}

# comment lines of the words file: each channel's levels and fitted increment
proc trim::result_lines {records levels} {
    set lines {}
    foreach channel {0 1 2} {
        lassign [dict get $levels $channel] low high
        lassign $low level offset lower upper words
        set fit [fit_increment $records $channel $words]
        lappend lines [format "channel %d: low level %d at %.2f ps at words %s" $channel $level $offset $words]
        lappend lines [format "channel %d: high level %d at %.2f ps, increment %.3f ps, period %.2f LSB" \
            $channel [lindex $high 0] [lindex $high 1] [dict get $fit increment] [period_lsb [dict get $fit increment]]]
    }
    return $lines
}
