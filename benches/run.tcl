set root [pwd]
source [file join $root benches measure.tcl]
source [file join $root benches kit_bins.tcl]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# deck: title, corner header, cells, trim pins, then the bench's own lines
proc write_deck {deck title header body} {
    global root netlist words words_corner overrides
    set out [open $deck w]
    puts $out $title
    puts $out ".include $header"
    puts $out ".include $netlist"
    if {[regexp -nocase {sky130_fd_sc_hd__|aldvern_logic} $body]} {
        puts $out ".include [file join [require_env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    }
    puts $out "* trim words of $words_corner: $words"
    foreach channel {0 1 2} word $words {
        for {set bit 0} {$bit < 7} {incr bit} {
            set level [expr {($word >> $bit) & 1 ? "{vdd}" : "0"}]
            puts $out "vtrim${channel}_$bit trim_source${channel}_$bit 0 $level"
            puts $out "rtrim${channel}_$bit trim_source${channel}_$bit trim${channel}_$bit 1k"
        }
    }
    if {[info exists ::env(SIGNOFF_INTERVAL_NS)]} {
        puts $out ".param interval_ns=$::env(SIGNOFF_INTERVAL_NS)"
    }
    if {$overrides ne ""} {
        set control [string first "\n.control" $body]
        if {$control < 0} {fail "[file tail $deck] has no .control section for [join $overrides]"}
        set body "[string range $body 0 $control][join $overrides \n][string range $body $control end]"
    }
    puts $out $body
    close $out
}

# ngspice in batch; any error or failed measure fails the bench
proc simulate {deck} {
    set log "[file rootname $deck].log"
    if {[catch {exec ngspice -b $deck -o $log >@ stdout 2>@ stderr} message]} {
        fail "ngspice failed on $deck: $message"
    }
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|^\s*meas.*failed} $line]} {
            fail "ngspice reported: $line (see $log)"
        }
    }
    return $text
}

set bench [lindex $argv 0]
if {$bench eq ""} {fail "no bench named"}
set words_corner [require_env SIGNOFF_CORNER]
set measure ""
set reference_temp ""
set catch_bench ""
set overrides {}
foreach {key value} [lrange $argv 1 end] {
    switch -- $key {
        -words {set words_corner $value}
        -param {lappend overrides ".param $value"}
        -measure {set measure $value}
        -catch {set catch_bench $value}
        -reference-temp {set reference_temp $value}
        default {fail "unknown option $key"}
    }
}
set header [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]
set folder [require_env SIGNOFF_DIR]
if {[catch {trim_words [file join $root trim $words_corner.words]} words]} {fail $words}

# included files get their own copy with $ROOT filled in, as signoff does for plain decks
proc bench_text {bench} {
    global root
    set text [string map [list {$ROOT} $root] [read_file [file join $root benches $bench.sp]]]
    foreach {line path} [regexp -all -inline -line {^\.include\s+(\S+)\s*$} $text] {
        if {![file readable $path]} {fail "$bench.sp includes $path, which is missing"}
        set included [read_file $path]
        if {[string first {$ROOT} $included] < 0} continue
        set copy [file join [require_env SIGNOFF_DIR] [file tail $path]]
        set out [open $copy w]
        puts -nonewline $out [string map [list {$ROOT} $root] $included]
        close $out
        set text [string map [list $line ".include $copy"] $text]
    }
    set lines [split $text \n]
    return [list [lindex $lines 0] [join [lrange $lines 1 end] \n]]
}

# kit models cut to the bins each deck selects
proc run_bench {bench} {
    global folder header
    lassign [bench_text $bench] title body
    set deck [file join $folder $bench.sp]
    write_deck $deck $title $header $body
    if {[catch {kit_header $header $deck $folder} reduced]} {fail "kit models: $reduced"}
    lassign $reduced bench_header dropped shared
    puts "kit models: $dropped bins that no instance of $bench.sp selects are left out, $shared devices share their cards"
    write_deck $deck $title $bench_header $body
    return [list [simulate $deck] $title $bench_header $body]
}

# the latest event that the first flip-flop takes, from the front of the same circuit
set catch_text ""
if {$catch_bench ne ""} {
    set catch_text [lindex [run_bench $catch_bench] 0]
}
lassign [run_bench $bench] text title header body

# the same deck at a reference temperature, for the drift of the LSB
if {$reference_temp ne ""} {
    set reference_header [file join $folder reference_header.spice]
    set changed [regsub -line {^\.temp .*$} [read_file $header] ".temp $reference_temp" reference_text]
    if {$changed != 1} {fail "the corner header has no single .temp line"}
    set out [open $reference_header w]
    puts $out $reference_text
    close $out
    set reference_deck [file join $folder ${bench}_reference.sp]
    write_deck $reference_deck "$title, at $reference_temp C" $reference_header $body
    set reference_text [simulate $reference_deck]
}

switch -- $measure {
    arrival {
        if {$catch_bench ne ""} {
            set command [list window_figures $text $catch_text]
        } else {
            set command [list arrival_figures $text]
        }
    }
    deck {set command [list deck_figures $text]}
    systematic {set command [list systematic_figures $text]}
    convert {set command [list convert_figures $text [require_env SIGNOFF_INTERVAL_NS]]}
    power {set command [list power_figures $text]}
    drift {
        if {$reference_temp eq ""} {fail "drift needs -reference-temp"}
        set command [list drift_figures $text $reference_text]
    }
    default {fail "unknown measure '$measure'"}
}
if {[catch $command figures]} {fail "$measure: $figures"}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
