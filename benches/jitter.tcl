set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

# stages an edge passes: each line's 36 sampled stages, half of them on
# each half of the cell, and the front end in equivalent cells. ngspice
# cannot hold a flip-flop at a trip point, so each of the three selector
# flip-flops counts as two aligners, and the clock receiver and drivers,
# the sampler and the four real aligners make up the other seven.
set line_stages 36
set front_end {
    align 13
    fixed 5
    controlled 3
}

# one "record NAME values" line of the log, present exactly once
proc jitter_record {text name count} {
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "record" && [lindex $line 1] eq $name} {
            lappend found [lrange $line 2 end]
        }
    }
    if {[llength $found] != 1} {error "record $name appears [llength $found] times"}
    set values [lindex $found 0]
    if {[llength $values] != $count} {error "record $name has [llength $values] values, not $count"}
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "record $name has a value that is no positive number: $values"
        }
    }
    return $values
}

# figures in ps from the records; noise in V rms, slopes in V/s
proc jitter_figures {text temp_c} {
    global line_stages front_end
    foreach part {slow_rise slow_fall fast_rise fast_fall align} {
        lassign [jitter_record $text $part 2] noise slope
        set sigma($part) [expr {$noise / $slope}]
    }
    set control [lindex [jitter_record $text control 1] 0]

    # poly resistors must make noise, or the control term is void
    lassign [jitter_record $text resistor 2] density_total current
    set kelvin [expr {273.15 + $temp_c}]
    set resistance [expr {0.05 / $current / 2.0}]
    set expected [expr {sqrt(4 * 1.380649e-23 * $kelvin * $resistance * 9.0)}]
    if {$density_total < 0.5 * $expected} {
        error "the string resistors make no noise in .noise: [format %.3g $density_total] V against [format %.3g $expected] V"
    }

    set half_stages [expr {$line_stages / 2.0}]
    set controlled [expr {($sigma(slow_rise)**2 + $sigma(slow_fall)**2) / 2.0}]
    set fixed [expr {($sigma(fast_rise)**2 + $sigma(fast_fall)**2) / 2.0}]
    set lines [expr {$line_stages * ($controlled + $fixed)}]
    set front [expr {[dict get $front_end align] * $sigma(align)**2 \
        + [dict get $front_end fixed] * $fixed + [dict get $front_end controlled] * $controlled}]
    set total [expr {sqrt($lines + $front + $control**2)}]

    return [list \
        rms_ps [expr {$total * 1e12}] \
        lines_ps [expr {sqrt($lines) * 1e12}] \
        front_end_ps [expr {sqrt($front) * 1e12}] \
        control_ps [expr {$control * 1e12}] \
        slow_rise_ps [expr {$sigma(slow_rise) * 1e12}] \
        slow_fall_ps [expr {$sigma(slow_fall) * 1e12}] \
        fast_rise_ps [expr {$sigma(fast_rise) * 1e12}] \
        fast_fall_ps [expr {$sigma(fast_fall) * 1e12}] \
        aligner_ps [expr {$sigma(align) * 1e12}] \
        estimate 1]
}

if {[info script] ne $::argv0} return

set corner [require_env SIGNOFF_CORNER]
set header [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]
set folder [require_env SIGNOFF_DIR]
set temp_c [require_env SIGNOFF_TEMP]
if {[catch {trim_words [file join $root trim $corner.words]} words]} {fail $words}

# deck with the trim pins of the corner
set source [open [file join $root benches jitter.sp]]
set lines [split [string map [list {$ROOT} $root] [read $source]] \n]
close $source
set deck [file join $folder jitter.sp]
set out [open $deck w]
puts $out [lindex $lines 0]
puts $out ".include $header"
puts $out ".include $netlist"
foreach channel {0 1 2} word $words {
    for {set bit 0} {$bit < 7} {incr bit} {
        set level [expr {($word >> $bit) & 1 ? "{vdd}" : "0"}]
        puts $out "vtrim${channel}_$bit trim_source${channel}_$bit 0 $level"
        puts $out "rtrim${channel}_$bit trim_source${channel}_$bit trim${channel}_$bit 1k"
    }
}
puts $out [join [lrange $lines 1 end] \n]
close $out

set log [file join $folder jitter.log]
if {[catch {exec ngspice -b $deck -o $log >@ stdout 2>@ stderr} message]} {
    fail "ngspice failed on $deck: $message"
}
set handle [open $log]
set text [read $handle]
close $handle
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*error|fatal|^\s*meas.*failed} $line]} {
        fail "ngspice reported: $line (see $log)"
    }
}
if {[catch {jitter_figures $text $temp_c} figures]} {fail $figures}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
