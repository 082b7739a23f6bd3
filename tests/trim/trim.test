package require tcltest
namespace import ::tcltest::*
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root trim search.tcl]
source [file join $root trim codes.tcl]
source [file join $here standin.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# trim of a stand-in case from its own words; returns words, levels and conversions
proc trim_standin {name {limit 200} {jobs 1} {known {}}} {
    set model [standin::load [case $name]]
    trim::reset standin::convert $limit $jobs
    lassign [trim::search_all [dict get $model words] $known] words levels
    return [list $words $levels [dict get $trim::state conversions]]
}

proc periods {words} {
    set periods {}
    foreach channel {0 1 2} {
        lappend periods [format %.2f [expr {12000.0 / [standin::d_ps $channel $words]}]]
    }
    return $periods
}

proc within_period_row {periods} {
    foreach period $periods {
        if {$period < 99.5 || $period > 100.5} {return 0}
    }
    return 1
}

test ramp-fit {a known ramp of 1 ps steps fits its increment and offset} -body {
    set fit [trim::fit_increment [trim::read_codes [case trim_ramp.codes]] 0 {64 64 64}]
    list [expr {abs([dict get $fit increment] - 121.3) < 0.05}] [expr {abs([dict get $fit offset] - 300.0) < 0.5}] \
        [dict get $fit levels]
} -result {1 1 4}

test ramp-other-words {records at other words enter no fit} -body {
    trim::fit_increment [trim::read_codes [case trim_ramp.codes]] 0 {64 64 65}
} -returnCodes error -match glob -result {*0 levels bracketed*}

test doubled-lsb-fit {a doubled LSB lies outside the DAC's span} -body {
    trim::fit_increment [trim::read_codes [case trim_doubled.codes]] 0 {64 64 64}
} -returnCodes error -match glob -result {*increment 24?.?? ps lies outside*}

test swapped-edges-fit {a count that rises with START, as with START and STOP swapped, is caught} -body {
    trim::fit_increment [trim::read_codes [case trim_swapped.codes]] 0 {64 64 64}
} -returnCodes error -match glob -result {*count rises*swapped*}

test truncated-line {a code file cut inside a line fails} -body {
    trim::read_codes [case trim_truncated.codes]
} -returnCodes error -match glob -result {*3 fields, not 6*}

test truncated-end {a code file cut at a line's end has no end line and fails} -body {
    trim::read_codes [case trim_unended.codes]
} -returnCodes error -match glob -result {*no end line*}

test missing-file {a missing code file fails} -body {
    trim::read_codes [case trim_missing.codes]
} -returnCodes error -match glob -result {no code file at *}

test written-read {a written code file reads back whole, and its count is checked} -setup {
    set path [makeFile {} written.codes]
} -body {
    set records [lrange [trim::read_codes [case trim_ramp.codes]] 0 9]
    trim::write_codes $path $records "ten conversions"
    set back [trim::read_codes $path]
    set handle [open $path a]
    puts $handle "0 64 64 64 -1.000 3"
    close $handle
    list [expr {$back eq $records}] [catch {trim::read_codes $path} message] [string match "*conversions after the end line" $message]
} -cleanup {
    removeFile written.codes
} -result {1 1 1}

test typical-trim {a stand-in near its words trims every channel to its best word} -body {
    lassign [trim_standin trim_typical.standin] words levels conversions
    set best {}
    foreach channel {0 1 2} {
        set word 0
        for {set candidate 0} {$candidate <= 127} {incr candidate} {
            set trial [lreplace $words $channel $channel $candidate]
            set current [lreplace $words $channel $channel $word]
            if {abs([standin::d_ps $channel $trial] - 120.0) < abs([standin::d_ps $channel $current] - 120.0)} {
                set word $candidate
            }
        }
        lappend best $word
    }
    list $words $best [within_period_row [periods $words]]
} -result {{69 67 63} {69 67 63} 1}

test typical-fit {the fitted increments of a typical trim agree with the stand-in's D within 0.05 %} -body {
    lassign [trim_standin trim_typical.standin] words levels conversions
    set errors {}
    foreach channel {0 1 2} {
        lassign [dict get $levels $channel] low
        set fit [trim::fit_increment [dict get $trim::state records] $channel [lindex $low 4]]
        set true [standin::d_ps $channel [lindex $low 4]]
        lappend errors [expr {abs([dict get $fit increment] / $true - 1.0) < 0.0005}]
    }
    set errors
} -result {1 1 1}

test low-end-start {a search that starts with D at the low end of the span ends within the period row} -body {
    lassign [trim_standin trim_low_end.standin] words levels conversions
    list [expr {[standin::d_ps 0 {0 0 0}] < 70.0}] [within_period_row [periods $words]]
} -result {1 1}

test high-end-start {a search that starts with D at the high end of the span ends within the period row} -body {
    lassign [trim_standin trim_high_end.standin] words levels conversions
    list [expr {[standin::d_ps 0 {127 127 127}] > 180.0}] [within_period_row [periods $words]]
} -result {1 1}

test doubled-lsb-trim {a stand-in with a doubled LSB fails at the end of the span} -body {
    trim_standin trim_doubled.standin
} -returnCodes error -match glob -result {*exceeds the target at word 0*}

test swapped-edges-trim {a stand-in whose START pin sees the fixed STOP edge fails} -body {
    trim_standin trim_swapped.standin
} -returnCodes error -match glob -result {*does not follow START*}

test conversion-limit {the conversion limit stops a trim} -body {
    trim_standin trim_typical.standin 20
} -returnCodes error -result {conversion limit of 20 reached}

test retrim {a trim from its own words and levels holds them within 40 conversions} -setup {
    set path [makeFile {} retrim.words]
} -body {
    lassign [trim_standin trim_typical.standin] words levels
    set handle [open $path w]
    foreach line [trim::result_lines [dict get $trim::state records] $levels] {puts $handle "# $line"}
    close $handle
    lassign [trim_standin trim_retrim.standin 40 1 [trim::known_levels $path $words]] again levels conversions
    list $again [expr {$again eq $words}] [expr {$conversions <= 40}]
} -cleanup {
    removeFile retrim.words
} -result {{69 67 63} 1 1}

# trim/trim.tcl through its ngspice sessions, with ngspice stood in for by a script
test procedure-sessions {make trim's procedure writes generated words, then holds them in a re-trim} -setup {
    set folder [makeDirectory procedure]
    set bin [makeDirectory procedure_bin]
    set out [open [file join $bin ngspice] w]
    puts $out "#!/bin/sh\nexec tclsh [file join $here standin_ngspice.tcl]"
    close $out
    file attributes [file join $bin ngspice] -permissions 0755
    set words [file join $folder standin.words]
    set out [open $words w]
    puts $out "trim0 77\ntrim1 77\ntrim2 77"
    close $out
    set saved [array get ::env]
} -body {
    unset -nocomplain ::env(TRIM_OPTIONS)
    set ::env(PATH) "$bin:$::env(PATH)"
    set ::env(TRIM_STANDIN) [case trim_typical.standin]
    array set ::env [list SIGNOFF_CORNER standin SIGNOFF_HEADER /dev/null SIGNOFF_NETLIST /dev/null SIGNOFF_DIR $folder]
    set first [exec tclsh [file join $root trim trim.tcl] -words $folder 2>@1]
    set again [exec tclsh [file join $root trim trim.tcl] -words $folder 2>@1]
    set handle [open $words]
    set text [read $handle]
    close $handle
    regexp -line {^conversions = (\d+)$} $again -> conversions
    list [string match "# generated by make trim CORNER=standin (trim/trim.tcl) at commit *" $text] \
        [regexp -all -line {^trim[0-2] } $text] [regexp -inline -all -line {^trim[0-2] \d+$} $text] [expr {$conversions <= 40}] \
        [file exists [file join $folder standin.codes]]
} -cleanup {
    array unset ::env
    array set ::env $saved
    removeDirectory procedure
    removeDirectory procedure_bin
} -result {1 3 {{trim0 69} {trim1 67} {trim2 63}} 1 1}

# Conversions of a first trim from design-time words, printed and listed as a miss of
# the aim of 40 a corner; see doc/trim.md.
test first-trim-conversions {a first trim from design-time words takes at most 40 conversions} -constraints {
    knownMiss
} -body {
    lindex [trim_standin trim_typical.standin] 2
} -result 40

cleanupTests
