package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. benches jitter.tcl]

# records as the deck prints them; slopes in V/s, noise in V rms
proc jitter_text {args} {
    set records [dict create \
        slow_rise {1e-3 1e9} \
        slow_fall {1e-3 1e9} \
        fast_rise {1e-3 1e12} \
        fast_fall {1e-3 1e12} \
        align {1e-3 1e12} \
        control {2e-12} \
        resistor {2.8e-8 5e-6}]
    foreach {name values} $args {
        if {$values eq "-"} {
            dict unset records $name
        } else {
            dict set records $name $values
        }
    }
    set lines {"trip points and other log lines"}
    dict for {name values} $records {
        lappend lines "record $name $values"
    }
    return [join $lines \n]
}

proc figure {text name} {
    return [format %.4f [dict get [jitter_figures $text 27] $name]]
}

test known-answer {1 ps a controlled stage and 2 ps of control give sqrt(36 + 3 + 4) ps} -body {
    set text [jitter_text]
    list [figure $text rms_ps] [figure $text lines_ps] [figure $text front_end_ps] \
        [figure $text control_ps] [figure $text slow_rise_ps] [figure $text estimate]
} -result {6.5574 6.0000 1.7321 2.0000 1.0000 1.0000}

test doubled-slope {a doubled slope halves the stage's sigma} -body {
    figure [jitter_text slow_rise {1e-3 2e9}] slow_rise_ps
} -result 0.5000

test doubled-noise {doubled noise on both halves doubles the lines} -body {
    figure [jitter_text slow_rise {2e-3 1e9} slow_fall {2e-3 1e9}] lines_ps
} -result 12.0000

test halves-apart {unequal halves in both orders give one answer} -body {
    list [figure [jitter_text slow_rise {3e-3 1e9}] rms_ps] \
        [figure [jitter_text slow_fall {3e-3 1e9}] rms_ps]
} -result {14.1067 14.1067}

test missing-record {a record that is not there fails} -body {
    jitter_figures [jitter_text control -] 27
} -returnCodes error -result {record control appears 0 times}

test repeated-record {a record printed twice fails} -body {
    jitter_figures "[jitter_text]\nrecord align 1e-3 1e12" 27
} -returnCodes error -result {record align appears 2 times}

test garbled-record {a value that is no number fails} -body {
    jitter_figures [jitter_text slow_fall {abc 1e9}] 27
} -returnCodes error -match glob -result {record slow_fall has a value that is no positive number*}

test short-record {a record with a value missing fails} -body {
    jitter_figures [jitter_text fast_rise {1e-3}] 27
} -returnCodes error -result {record fast_rise has 1 values, not 2}

test zero-slope {a zero slope fails} -body {
    jitter_figures [jitter_text align {1e-3 0}] 27
} -returnCodes error -match glob -result {record align has a value that is no positive number*}

test silent-resistor {a string resistor that makes no noise fails} -body {
    jitter_figures [jitter_text resistor {1e-12 5e-6}] 27
} -returnCodes error -match glob -result {the string resistors make no noise*}

test empty-log {an empty log fails} -body {
    jitter_figures "" 27
} -returnCodes error -result {record slow_rise appears 0 times}

cleanupTests
