set root [pwd]
source [file join $root benches measure.tcl]
source [file join $root benches kit_bins.tcl]
source [file join $root trim search.tcl]
source [file join $root trim codes.tcl]

# timing of benches/trim.sp: the CLK edge that selects START, the read of CODE after
# VALID, and a limit on a run that never raises VALID
set edge_ns 9.025
set read_after_ns 0.5
set limit_ns 34.0
# FIRED_S rose 1.36 ns after the edge at tt, and the fast lines start a little later
# and pass a stage in 52 to 76 ps over the corners
set launch_ns 2.0
set stage_ns 0.085

set jobs 2
set limit ""
set probe 0
set words_folder [file join $root trim]
set low ""
set tested ""
# TRIM_OPTIONS adds options to a run through signoff, whose bench command is fixed
set options $argv
if {[info exists env(TRIM_OPTIONS)]} {lappend options {*}$env(TRIM_OPTIONS)}
foreach {key value} $options {
    switch -- $key {
        -jobs {set jobs $value}
        -limit {set limit $value}
        -probe {set probe $value}
        -words {set words_folder [file normalize $value]}
        -low {set low $value}
        -tested {set tested $value}
        -resolution {set trim::resolution_ps $value}
        default {fail "unknown option $key"}
    }
}

set corner [require_env SIGNOFF_CORNER]
set header [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]
set folder [require_env SIGNOFF_DIR]
set words_file [file join $words_folder $corner.words]
if {[catch {trim_words $words_file} start_words]} {fail $start_words}

# deck: title, corner header, cells, kit cells, then benches/trim.sp with $ROOT filled in
proc write_deck {deck header} {
    global root netlist folder
    set text [string map [list {$ROOT} $root] [file_text [file join $root benches trim.sp]]]
    foreach {line path} [regexp -all -inline -line {^\.include\s+(\S+)\s*$} $text] {
        if {![file readable $path]} {fail "trim.sp includes $path, which is missing"}
        set included [file_text $path]
        if {[string first {$ROOT} $included] < 0} continue
        set copy [file join $folder [file tail $path]]
        set out [open $copy w]
        puts -nonewline $out [string map [list {$ROOT} $root] $included]
        close $out
        set text [string map [list $line ".include $copy"] $text]
    }
    set lines [split $text \n]
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".include $header"
    puts $out ".include $netlist"
    puts $out ".include [file join [require_env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    puts $out [join [lrange $lines 1 end] \n]
    close $out
}

set deck [file join $folder trim.sp]
write_deck $deck $header
if {[catch {kit_header $header $deck $folder} reduced]} {fail "kit models: $reduced"}
lassign $reduced header dropped shared
puts "kit models: $dropped bins that no instance of trim.sp selects are left out, $shared devices share their cards"
write_deck $deck $header

# ngspice sessions
set ticks [exec getconf CLK_TCK]

proc cpu_seconds {process} {
    global ticks
    set handle [open /proc/$process/stat]
    set fields [split [lindex [split [read $handle] ")"] end]]
    close $handle
    return [expr {([lindex $fields 12] + [lindex $fields 13]) / double($ticks)}]
}

proc session_open {index} {
    global deck folder sessions
    set channel [open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -blocking 0
    set log [open [file join $folder session$index.log] w]
    fconfigure $log -buffering line
    dict set sessions $index [dict create channel $channel process [pid $channel] log $log lines {} done 0 cpu 0.0]
    fileevent $channel readable [list session_read $index]
    session_send $index [list "set num_threads=1" "option klu" "print @vanalog\[dc\]" "print @vlogic\[dc\]"]
}

proc session_read {index} {
    global sessions
    set channel [dict get $sessions $index channel]
    while {[gets $channel line] >= 0} {
        puts [dict get $sessions $index log] $line
        if {[string trim $line] eq "@@done"} {
            dict set sessions $index done 1
            set ::session_event $index
            return
        }
        dict with sessions $index {lappend lines $line}
    }
    if {[eof $channel]} {
        dict set sessions $index done -1
        set ::session_event $index
    }
}

proc session_send {index commands} {
    global sessions
    dict set sessions $index lines {}
    dict set sessions $index done 0
    set channel [dict get $sessions $index channel]
    foreach command $commands {puts $channel $command}
    puts $channel "echo @@done"
    flush $channel
}

# wait for the given sessions, and return their output lines
proc session_wait {indices} {
    global sessions
    set output {}
    while 1 {
        set waiting 0
        foreach index $indices {
            if {[dict get $sessions $index done] == 0} {set waiting 1}
        }
        if {!$waiting} break
        vwait ::session_event
    }
    foreach index $indices {
        if {[dict get $sessions $index done] < 0} {
            fail "ngspice session $index ended; see [file join $::folder session$index.log]"
        }
        lappend output [dict get $sessions $index lines]
    }
    return $output
}

set conversion 0
set cpu_total 0.0
set points_total 0

set saved [list valid fired_s logic_supply]
for {set bit 0} {$bit < 13} {incr bit} {lappend saved code_$bit}

# flight window of a conversion, in ns: from just before START until the fast lines
# have passed four stages beyond the level that the conversion decides on
proc flight_window {request} {
    global edge_ns launch_ns stage_ns
    lassign $request channel words start_ps level
    if {$level eq ""} {set level 36}
    set start_ns [expr {$edge_ns - 0.025 + $start_ps / 1000.0}]
    return [list $start_ns [expr {$start_ns - 0.1}] [expr {$edge_ns + $launch_ns + ($level + 4) * $stage_ns}]]
}

# Each run resets the circuit and then sets its sources with alter: without the reset, the
# cosimulated logic of a second transient neither arms nor raises VALID. A run stops once
# VALID rises; read_commands reads CODE a little later.
proc conversion_commands {number request} {
    global limit_ns saved supply logic_supply
    lassign $request channel words
    lassign [flight_window $request] start_ns from_ns to_ns
    set mode [expr {$channel + 1}]
    set commands [list reset "option klu" \
        [format "alter @vstart\[pulse\] = \[ 0 %s %.6e 50p 50p 1n 1u \]" $supply [expr {$start_ns * 1e-9}]] \
        [format "alter @vflight\[pulse\] = \[ 0 1 %.6e 50p 50p %.6e 1u \]" \
            [expr {$from_ns * 1e-9}] [expr {($to_ns - $from_ns) * 1e-9}]] \
        "alter vmode0 dc = [expr {$mode & 1 ? $logic_supply : 0}]" \
        "alter vmode1 dc = [expr {$mode & 2 ? $logic_supply : 0}]"]
    foreach index {0 1 2} word $words {
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend commands "alter vtrim${index}_$bit dc = [expr {($word >> $bit) & 1 ? $supply : 0}]"
        }
    }
    # delete all drops the deck's saves as well, so they are given again
    lappend commands "delete all" "save [join $saved]" \
        "stop when v(valid) > 0.9" "tran 10p ${limit_ns}n 0 1n" \
        "meas tran fired$number when v(fired_s)=0.9 rise=1" \
        "meas tran valid$number when v(valid)=0.9 rise=1" \
        "echo record valid $number \$&fired$number \$&valid$number"
    return $commands
}

proc read_commands {number request valid} {
    global read_after_ns
    lassign [flight_window $request] start_ns from_ns to_ns
    set read [expr {$valid + $read_after_ns * 1e-9}]
    set code "(v(code_0)"
    for {set bit 1} {$bit < 13} {incr bit} {append code " + [expr {1 << $bit}]*v(code_$bit)"}
    append code ")/v(logic_supply)"
    return [list "delete all" [format "stop when time > %.6e" $read] resume \
        "let volts$number = $code" \
        [format "meas tran code$number find volts$number at=%.6e" $read] \
        [format "let before$number = mean(time lt %.6e)*length(time)" [expr {$from_ns * 1e-9}]] \
        [format "let through$number = mean(time lt %.6e)*length(time)" [expr {$to_ns * 1e-9}]] \
        "let last$number = length(time) - 1" \
        "let previous$number = length(time) - 2" \
        "let step$number = time\[1,\$&last$number\] - time\[0,\$&previous$number\]" \
        [format "let inside$number = (time\[0,\$&previous$number\] gt %.6e) * (time\[0,\$&previous$number\] lt %.6e)" \
            [expr {$start_ns * 1e-9}] [expr {$to_ns * 1e-9}]] \
        "let longest$number = vecmax(step$number * inside$number)" \
        "let points$number = length(time)" \
        "echo record conversion $number \$&code$number \$&points$number \$&before$number \$&through$number \$&longest$number" \
        "destroy all"]
}

proc valid_result {number request lines} {
    set record ""
    foreach line $lines {
        if {[regexp "^record valid $number (\\S+) (\\S+)\$" [string trim $line] -> fired valid]} {
            set record [list $fired $valid]
        }
    }
    if {$record eq "" || ![string is double -strict [lindex $record 0]] || ![string is double -strict [lindex $record 1]]} {
        set errors [lsearch -all -inline -regexp $lines {(?i)error}]
        fail "conversion $number ([lrange $request 0 2]) raised no FIRED_S or VALID by $::limit_ns ns: [join $errors {; }]"
    }
    return $record
}

proc conversion_result {number request lines} {
    set record ""
    foreach line $lines {
        if {[regexp "^record conversion $number (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)\$" [string trim $line] -> code points before through longest]} {
            set record [list $code $points $before $through $longest]
        }
    }
    if {$record eq ""} {
        set errors [lsearch -all -inline -regexp $lines {(?i)error}]
        fail "conversion $number ([lrange $request 0 2]) gave no code: [join $errors {; }]"
    }
    foreach value $record {
        if {![string is double -strict $value]} {fail "conversion $number: unreadable record $record"}
    }
    lassign $record volts points before through longest
    set points [expr {int(round($points))}]
    set code [expr {int(round($volts))}]
    if {abs($volts - $code) > 0.1} {fail "conversion $number: CODE pins not at logic levels ($volts)"}
    set before [expr {int(round($before))}]
    set through [expr {int(round($through))}]
    return [list $code $points $before [expr {$through - $before}] [expr {$points - $through}] $longest]
}

# the macro for trim::convert: requests spread over the sessions, in rounds
proc spice_convert {requests} {
    global sessions conversion cpu_total points_total
    set indices [dict keys $sessions]
    set codes {}
    for {set first 0} {$first < [llength $requests]} {incr first [llength $indices]} {
        set batch [lrange $requests $first [expr {$first + [llength $indices] - 1}]]
        set used {}
        set numbers {}
        foreach request $batch index $indices {
            if {$request eq ""} break
            incr conversion
            session_send $index [conversion_commands $conversion $request]
            lappend used $index
            lappend numbers $conversion
        }
        set outputs [session_wait $used]
        set times {}
        foreach request $batch index $used number $numbers lines $outputs {
            set record [valid_result $number $request $lines]
            lappend times $record
            session_send $index [read_commands $number $request [lindex $record 1]]
        }
        set outputs [session_wait $used]
        foreach request $batch index $used number $numbers lines $outputs record $times {
            lassign $record fired valid
            lassign [conversion_result $number $request $lines] code points before flight after longest
            set cpu [cpu_seconds [dict get $sessions $index process]]
            set spent [expr {$cpu - [dict get $sessions $index cpu]}]
            dict set sessions $index cpu $cpu
            set cpu_total [expr {$cpu_total + $spent}]
            incr points_total $points
            puts [format "conversion %d: channel %d words %s START %.3f ps, count %d, FIRED_S %.4f ns, VALID %.4f ns, %d points (%d before the flight window, %d in it, %d after), longest step in flight %.2f ps, %.0f CPU s" \
                $number [lindex $request 0] [lindex $request 1] [lindex $request 2] $code \
                [expr {$fired * 1e9}] [expr {$valid * 1e9}] $points $before $flight $after [expr {$longest * 1e12}] $spent]
            flush stdout
            lappend codes $code
        }
    }
    return $codes
}

set sessions [dict create]
for {set index 0} {$index < $jobs} {incr index} {session_open $index}
set loaded [session_wait [dict keys $sessions]]
foreach index [dict keys $sessions] lines $loaded {
    foreach line $lines {
        if {[regexp -nocase {^\s*error|fatal|unknown subckt} $line]} {
            fail "ngspice could not load trim.sp: $line (see session$index.log)"
        }
    }
    foreach {name pattern} {supply {^@vanalog\[dc\] = (\S+)$} logic_supply {^@vlogic\[dc\] = (\S+)$}} {
        set value ""
        foreach line $lines {regexp $pattern [string trim $line] -> value}
        if {![string is double -strict $value] || $value <= 0} {fail "session $index printed no $name voltage"}
        set $name [format %.4f $value]
    }
    set cpu [cpu_seconds [dict get $sessions $index process]]
    dict set sessions $index cpu $cpu
    puts [format "session %d loaded in %.0f CPU s" $index $cpu]
    set cpu_total [expr {$cpu_total + $cpu}]
}

# A trim that starts from levels of an earlier trim at its words is held to 40
# conversions; one from design-time words needs about twice as many.
set known [trim::known_levels $words_file $start_words]
if {$limit eq ""} {set limit [expr {[dict size $known] == 3 ? 40 : 100}]}
set trim::echo 1
set codes_file [file join $folder $corner.codes]
trim::reset spice_convert $limit $jobs $codes_file
set started [clock seconds]

# Probe 1 locates channel 0's low level, unless -low gives it as {level offset}, and
# makes one word test at the starting words. Probe 2 then locates the level right of
# the test's START offset, for the increment at those words; -tested gives an earlier
# test as {start count}.
if {$probe} {
    coroutine ::trim::probe apply {{words jobs low tested probe} {
        yield [info coroutine]
        if {$low eq ""} {
            set located [trim::locate_first 0 $words $jobs]
        } else {
            set located [list {*}$low {*}[lrange $low 1 1] [lrange $low 1 1] $words]
        }
        trim::note [format "channel 0: level %d at %.3f ps (%.3f to %.3f ps)" {*}[lrange $located 0 3]]
        lassign $located level offset
        if {$tested eq ""} {
            set increment [expr {$trim::target_ps * (1.0 - $trim::step_share / 2.0)}]
            lassign [trim::word_test 0 $words $located $increment] longer
            lassign [lrange [lindex [dict get $trim::state records] end] 4 5] start code
            trim::note "channel 0 at words $words: D [expr {$longer ? "above" : "at or below"}] [format %.2f $increment] ps"
        } else {
            lassign $tested start code
        }
        if {$probe < 2} {return $located}
        set estimate [expr {($offset - $start) / ($code - $level + 0.5)}]
        set high [trim::bracket 0 $words $code $start [expr {$start + 1.1 * $estimate}] $jobs 1 0]
        trim::note [format "channel 0: level %d at %.3f ps (%.3f to %.3f ps)" {*}[lrange $high 0 3]]
        set increment [expr {($offset - [lindex $high 1]) / ($code - $level)}]
        set spread [expr {([lindex $high 3] - [lindex $high 2] + [lindex $located 3] - [lindex $located 2]) / 2.0 / ($code - $level)}]
        trim::note [format "channel 0 at words %s: increment %.3f +- %.3f ps, period %.2f LSB" $words $increment $spread [trim::period_lsb $increment]]
        return $located
    }} $start_words $jobs $low $tested $probe
    if {[catch {trim::run_tasks ::trim::probe} result]} {
        trim::write_codes $codes_file [dict get $trim::state records] "probe of make trim at $corner, stopped: $result"
        fail $result
    }
    trim::write_codes $codes_file [dict get $trim::state records] "probe of make trim at $corner"
} else {
    if {[catch {trim::search_all $start_words $known} result]} {
        trim::write_codes $codes_file [dict get $trim::state records] "make trim at $corner, stopped: $result"
        fail $result
    }
    lassign $result words levels
    set records [dict get $trim::state records]
    trim::write_codes $codes_file $records "make trim at $corner"
    if {[catch {trim::result_lines $records $levels} lines]} {fail $lines}
    trim::write_words $words_file $corner $words $lines
    foreach line $lines {puts $line}
    puts "words $words written to $words_file"
}
set wall [expr {[clock seconds] - $started}]
foreach index [dict keys $sessions] {
    puts [dict get $sessions $index channel] quit
    catch {close [dict get $sessions $index channel]}
    close [dict get $sessions $index log]
}
puts "conversions = [dict get $trim::state conversions]"
puts [format "cpu_s = %.0f" $cpu_total]
puts "points = $points_total"
puts "wall_s = $wall"
