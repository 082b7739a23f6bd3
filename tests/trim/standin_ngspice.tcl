# Stand-in for ngspice -p on benches/trim.sp: answers each conversion that trim/trim.tcl
# sends with the count of the stand-in case named in TRIM_STANDIN.
source [file join [file dirname [info script]] standin.tcl]
standin::load $env(TRIM_STANDIN)
array set level {}
set start_s ""
fconfigure stdout -buffering line
while {[gets stdin line] >= 0} {
    puts "ngspice -> $line"
    if {[regexp {^print @v(analog|logic)\[dc\]$} $line -> supply]} {puts "@v$supply\[dc\] = 1.800000e+00"}
    if {[regexp {^alter (v\w+) dc = (\S+)$} $line -> source value]} {set level($source) [expr {$value > 0.9}]}
    if {[regexp {^alter @vstart\[pulse\] = \[ \S+ \S+ (\S+) } $line -> start_s]} {}
    if {[regexp {^echo record valid (\d+)} $line -> number]} {
        puts "record valid $number 1.04e-08 2.51e-08"
    }
    if {[regexp {^echo record conversion (\d+)} $line -> number]} {
        set words {}
        foreach channel {0 1 2} {
            set word 0
            for {set bit 0} {$bit < 7} {incr bit} {incr word [expr {$level(vtrim${channel}_$bit) << $bit}]}
            lappend words $word
        }
        set channel [expr {$level(vmode0) + 2 * $level(vmode1) - 1}]
        set start [expr {($start_s * 1e9 - 9.0) * 1000.0}]
        puts "record conversion $number [standin::count $channel $words $start] 3000 1000 2000 4.9e-12"
    }
    if {$line eq "echo @@done"} {puts "@@done"}
    if {$line eq "quit"} break
}
