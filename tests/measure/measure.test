package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. benches measure.tcl]

proc arrival_text {lsb_ps {swap 0} {skip {}} {bends {}}} {
    set lines [list "record launch 1e-09 2e-09"]
    for {set channel 0} {$channel < 3} {incr channel} {
        for {set stage 1} {$stage <= 36} {incr stage} {
            if {[list $channel $stage] eq $skip} continue
            set threshold [expr {((3*$stage + $channel) * $lsb_ps + 7.0) * 1e-12}]
            foreach bend $bends {
                if {[lindex $bend 0] == $channel && [lindex $bend 1] == $stage} {
                    set threshold [expr {$threshold + [lindex $bend 2] * 1e-12}]
                }
            }
            set fast [expr {2e-09 + $stage * 60e-12}]
            set slow [expr {1e-09 + $stage * 60e-12 + $threshold}]
            if {$swap} {lassign [list $fast $slow] slow fast}
            lappend lines "record arrival $channel $stage $slow $fast"
        }
    }
    return [join $lines \n]
}

proc figure {figures name} {
    return [dict get $figures $name]
}

test arrival-ramp {an exact ramp of 40 ps reads 100 LSB a period and no INL} -body {
    set figures [arrival_figures [arrival_text 40.0]]
    list [format %.4f [figure $figures period_lsb]] [format %.4f [figure $figures lsb_ps]] \
        [format %.4f [figure $figures inl_lsb]] [format %.3f [figure $figures launch_offset1_lsb]] \
        [format %.3f [figure $figures launch_offset2_lsb]]
} -result {100.0000 40.0000 0.0000 1.000 2.000}

test arrival-residual {a 41 ps ramp reads each channel's D 2.5 % long} -body {
    list [format %.3f [figure [arrival_figures [arrival_text 40.0]] trim_residual_pct]] \
        [format %.3f [figure [arrival_figures [arrival_text 41.0]] trim_residual_pct]]
} -result {0.000 2.500}

test arrival-doubled {a doubled LSB reads half the periods} -body {
    format %.3f [figure [arrival_figures [arrival_text 80.0]] period_lsb]
} -result 50.000

test arrival-swapped {swapped slow and fast edges are refused} -body {
    arrival_figures [arrival_text 40.0 1]
} -returnCodes error -match glob -result {thresholds fall with stage*}

test arrival-missing {a missing stage is refused} -body {
    arrival_figures [arrival_text 40.0 0 {1 17}]
} -returnCodes error -match glob -result {*stage*}

test arrival-garbled {a value that is no number is refused} -body {
    arrival_figures [string map {"record arrival 2 5 " "record arrival 2 5 x"} [arrival_text 40.0]]
} -returnCodes error -match glob -result {*no number*}

test arrival-no-launch {a log without its launch record is refused} -body {
    arrival_figures [string map {"record launch" "launch"} [arrival_text 40.0]]
} -returnCodes error -match glob -result {expected one launch record*}

test arrival-worst-larger-low {of a small rise and a larger fall, the fall sets INL} -body {
    set figures [arrival_figures [arrival_text 40.0 0 {} {{0 5 16.0} {2 30 -32.0}}]]
    expr {[figure $figures inl_lsb] > 0.7 && [figure $figures inl_lsb] < 0.85}
} -result 1

test arrival-worst-larger-high {of a larger rise and a small fall, the rise sets INL} -body {
    set figures [arrival_figures [arrival_text 40.0 0 {} {{0 5 32.0} {2 30 -16.0}}]]
    expr {[figure $figures inl_lsb] > 0.7 && [figure $figures inl_lsb] < 0.85}
} -result 1

test arrival-worst-small {bends of half the size read about half the INL} -body {
    set figures [arrival_figures [arrival_text 40.0 0 {} {{0 5 8.0} {2 30 -16.0}}]]
    expr {[figure $figures inl_lsb] > 0.35 && [figure $figures inl_lsb] < 0.43}
} -result 1

test window-read {omega at the caught event, less the intercept of 7 ps} -body {
    set text "[arrival_text 40.0]\nrecord event 5e-10"
    set figures [window_figures $text "record catch 1.201e-09 0.2\nclkd_skew_ps = 0.5"]
    list [format %.2f [figure $figures omega_ps]] [format %.4f [figure $figures omega_lsb]] \
        [format %.4f [figure $figures phi_lsb]] [format %.4f [figure $figures omega_phi_lsb]]
} -result {300.00 7.5000 0.1750 7.3250}

test window-later-catch {a catch 40 ps later reads one LSB less} -body {
    set text "[arrival_text 40.0]\nrecord event 5e-10"
    format %.4f [figure [window_figures $text "record catch 1.241e-09 0.2\nclkd_skew_ps = 0.5"] omega_lsb]
} -result 6.5000

test window-doubled {a doubled LSB reads half the LSB count} -body {
    set text "[arrival_text 80.0]\nrecord event 5e-10"
    format %.4f [figure [window_figures $text "record catch 1.201e-09 0.2\nclkd_skew_ps = 0.5"] omega_lsb]
} -result 3.7500

test window-selector-figures {the selector deck's own figures are carried over} -body {
    set text "[arrival_text 40.0]\nrecord event 5e-10"
    figure [window_figures $text "record catch 1.201e-09 0.2\nclkd_skew_ps = 0.5"] clkd_skew_ps
} -result 0.5

test window-no-catch {a catch log without its record is refused} -body {
    window_figures "[arrival_text 40.0]\nrecord event 5e-10" "catch 1.2e-09 0.2"
} -returnCodes error -match glob -result {expected one catch record*}

test window-unresolved {a catch window wider than 1 ps is refused} -body {
    window_figures "[arrival_text 40.0]\nrecord event 5e-10" "record catch 1.2e-09 3.0\nclkd_skew_ps = 0.5"
} -returnCodes error -match glob -result {*not resolved*}

test window-no-event {an arrival log without its event record is refused} -body {
    window_figures [arrival_text 40.0] "record catch 1.2e-09 0.2\nclkd_skew_ps = 0.5"
} -returnCodes error -match glob -result {expected one event record*}

# a core log, each side's times from its own event: both sides on the same thresholds, each slow
# launch 1 ns ahead of its fast launch, STOP's fast line and CLKD later by stop_late_ps, and aligner
# pairs with the given fall skews
proc core_text {{stop_late_ps 0.0} {lsb_ps 40.0} {interval_ns 12.0} {fall_skews {2 0 0 0 0 0 0 0}}} {
    set lines {}
    foreach side {xstart xstop} late [list 0.0 $stop_late_ps] {
        set side_text [string map [list "record launch" "record launch_$side" "record arrival" "record arrival_$side"] [arrival_text $lsb_ps]]
        foreach line [split $side_text \n] {
            set values [lrange $line 2 end]
            if {[lindex $line 1] eq "launch_$side"} {
                lassign $values slow fast
                set values [list $slow [expr {$fast + $late * 1e-12}]]
            } else {
                lassign $values channel stage slow fast
                set values [list $channel $stage $slow [expr {$fast + $late * 1e-12}]]
            }
            lappend lines "[lrange $line 0 1] $values"
        }
    }
    lappend lines "record events 5e-10 [expr {5e-10 + $interval_ns * 1e-9}]"
    lappend lines "record clocks 6e-10 6.03e-10 1.5e-09 [expr {1.5e-09 + $stop_late_ps * 1e-12}]"
    lappend lines "record rise_pairs_xstart 1e-09 1.001e-09 2e-09 2e-09"
    lappend lines "record rise_pairs_xstop 1e-09 1e-09 2e-09 2e-09"
    foreach side {xstart xstop} {
        set skews [lrange $fall_skews [expr {$side eq "xstart" ? 0 : 4}] [expr {$side eq "xstart" ? 3 : 7}]]
        set values {}
        foreach {y yb} $skews {lappend values 3e-10 [expr {3e-10 + $y * 1e-12}] 2e-10 [expr {2e-10 + $yb * 1e-12}]}
        lappend lines "record fall_pairs_$side [lrange $values 0 3]"
    }
    return [join $lines \n]
}

test systematic-equal {two equal interpolators read no offset} -body {
    set figures [systematic_figures [core_text]]
    list [format %.4f [figure $figures offset_lsb]] [format %.4f [figure $figures reading_start_lsb]] \
        [format %.4f [figure $figures reading_stop_lsb]]
} -result {0.0000 24.8250 24.8250}

test systematic-stop-late {a STOP fast launch 10 ps late reads STOP 0.25 LSB high, the code 0.25 LSB low} -body {
    set figures [systematic_figures [core_text 10.0]]
    list [format %.4f [figure $figures offset_lsb]] [format %.4f [figure $figures start_minus_stop_lsb]] \
        [format %.4f [figure $figures launch_part_lsb]] [format %.4f [figure $figures ff2_skew_ps]]
} -result {0.2500 -0.2500 -0.2500 -10.0000}

test systematic-start-late {a STOP fast launch 10 ps early reads the other sign} -body {
    set figures [systematic_figures [core_text -10.0]]
    list [format %.4f [figure $figures offset_lsb]] [format %.4f [figure $figures start_minus_stop_lsb]]
} -result {0.2500 0.2500}

test systematic-doubled {a 10 ps launch difference on 80 ps thresholds reads half the offset} -body {
    set figures [systematic_figures [core_text 10.0 80.0]]
    list [format %.4f [figure $figures lsb_stop_ps]] [format %.4f [figure $figures offset_lsb]] \
        [format %.4f [figure $figures threshold_part_lsb]]
} -result {80.0000 0.1250 0.0000}

test systematic-phase {a STOP 20 ps later in its period than START reads 0.5 LSB lower, which is taken off} -body {
    set figures [systematic_figures [core_text -20.0 40.0 12.02]]
    list [format %.4f [figure $figures reading_stop_lsb]] [format %.4f [figure $figures offset_lsb]]
} -result {24.3250 0.0000}

test systematic-outside {a STOP reading beyond the lines' reach is refused} -body {
    systematic_figures [core_text 8000.0]
} -returnCodes error -match glob -result {the xstop reading of * LSB lies outside the lines}

test systematic-negative {a STOP fast launch ahead of the thresholds' start is refused} -body {
    systematic_figures [core_text -1100.0]
} -returnCodes error -match glob -result {the xstop reading of -* LSB lies outside the lines}

test systematic-thresholds {STOP thresholds 4 ps later read a threshold part of 0.1 LSB} -body {
    set lines {}
    foreach line [split [core_text] \n] {
        if {[lindex $line 1] eq "arrival_xstop"} {
            lset line 4 [expr {[lindex $line 4] + 4e-12}]
        }
        lappend lines $line
    }
    set figures [systematic_figures [join $lines \n]]
    list [format %.4f [figure $figures threshold_part_lsb]] [format %.4f [figure $figures start_minus_stop_lsb]] \
        [expr {abs([figure $figures launch_part_lsb]) < 1e-6}]
} -result {0.1000 0.1000 1}

test systematic-ff1-skew {the first flip-flops' clocks are compared whole periods apart} -body {
    format %.3f [figure [systematic_figures [core_text]] ff1_skew_ps]
} -result -3.000

test systematic-rise-skew {the largest rising pair skew is read} -body {
    format %.3f [figure [systematic_figures [core_text]] aligner_rise_skew_ps]
} -result 1.000

test systematic-fall-worst-start {a larger fall skew on the START side sets the figure} -body {
    format %.3f [figure [systematic_figures [core_text 0 40.0 12.0 {6 0 0 0 0 2 0 0}]] aligner_fall_skew_ps]
} -result 6.000

test systematic-fall-worst-stop {a larger fall skew on the STOP side sets the figure} -body {
    format %.3f [figure [systematic_figures [core_text 0 40.0 12.0 {2 0 0 0 0 6 0 0}]] aligner_fall_skew_ps]
} -result 6.000

test systematic-no-stop {a log without the STOP arrivals is refused} -body {
    systematic_figures [regsub -all -line {^record arrival_xstop .*$} [core_text] ""]
} -returnCodes error -match glob -result {too few arrival records*}

test systematic-no-events {a log without its events record is refused} -body {
    systematic_figures [string map {"record events" "events"} [core_text]]
} -returnCodes error -match glob -result {expected one events record*}

test systematic-garbled {a clock edge that is no number is refused} -body {
    systematic_figures [string map {"record clocks 6e-10" "record clocks 6x-10"} [core_text]]
} -returnCodes error -match glob -result {*no number*}

test systematic-overlap {STOP launched while the START lines are in flight is refused} -body {
    systematic_figures [core_text 0 40.0 4.0]
} -returnCodes error -match glob -result {*still in flight*}

test systematic-same-period {a STOP within a period of START is refused} -body {
    systematic_figures [core_text 0 40.0 1.0]
} -returnCodes error -match glob -result {*less than a period*}

test deck-read {figures printed by a deck are read, other lines are not} -body {
    deck_figures "title\nomega_lsb = 10.002\nvctrl 1.0 line D 120 ps\nlate_ok = 1\nname = text"
} -result {omega_lsb 10.002 late_ok 1}

test deck-empty {a log without figures is refused} -body {
    deck_figures "title\nno figures here"
} -returnCodes error -match glob -result {*no figures*}

test convert-error {a code one LSB above the interval reads an error of 1} -body {
    figure [convert_figures "record code 2749" 109.92] error_lsb
} -result 1.0

test convert-error-below {a code below the interval reads a positive error} -body {
    format %.3f [figure [convert_figures "record code 2745" 109.915] error_lsb]
} -result 2.875

test convert-no-code {a log without a code is refused} -body {
    convert_figures "record valid 1" 110
} -returnCodes error -match glob -result {expected one code record*}

test convert-garbled {a code that is no number is refused} -body {
    convert_figures "record code 27x9" 110
} -returnCodes error -match glob -result {*no number*}

test convert-two {two codes are refused} -body {
    convert_figures "record code 1\nrecord code 2" 110
} -returnCodes error -match glob -result {expected one code record*}

test power-read {supply currents give milliwatts} -body {
    set figures [power_figures "record power 0.0008 0.0002"]
    list [format %.3f [figure $figures core_mw]] [format %.3f [figure $figures logic_interface_mw]]
} -result {0.800 0.200}

test power-sign {power fed back into the supply is refused} -body {
    power_figures "record power -0.0008 0.0002"
} -returnCodes error -match glob -result {*not drawn*}

test power-missing {a log without a power record is refused} -body {
    power_figures "record code 12"
} -returnCodes error -match glob -result {expected one power record*}

test drift-read {an LSB 4 % longer than at the reference reads 4 %} -body {
    format %.3f [figure [drift_figures [arrival_text 41.6] [arrival_text 40.0]] lsb_drift_pct]
} -result 4.000

test drift-shorter {an LSB 4 % shorter also reads 4 %} -body {
    format %.3f [figure [drift_figures [arrival_text 38.4] [arrival_text 40.0]] lsb_drift_pct]
} -result 4.000

test drift-missing {a reference without arrival records is refused} -body {
    drift_figures [arrival_text 40.0] "record launch 1e-09 2e-09"
} -returnCodes error -match glob -result {*too few*}

test words-read {a words file gives three words} -setup {
    set path [makeFile "# design-time words\ntrim0 64\ntrim1 65\ntrim2 63\n" words.tmp]
} -body {
    trim_words $path
} -cleanup {removeFile words.tmp} -result {64 65 63}

test words-truncated {a words file without channel 2 is refused} -setup {
    set path [makeFile "trim0 64\ntrim1 65\n" words.tmp]
} -body {
    trim_words $path
} -cleanup {removeFile words.tmp} -returnCodes error -match glob -result {no word for channel 2*}

test words-range {a word past 127 is refused} -setup {
    set path [makeFile "trim0 64\ntrim1 128\ntrim2 3\n" words.tmp]
} -body {
    trim_words $path
} -cleanup {removeFile words.tmp} -returnCodes error -match glob -result {*out of range*}

test words-missing {a missing words file is refused} -body {
    trim_words /nonexistent/tt.words
} -returnCodes error -match glob -result {no trim words*}

cleanupTests
