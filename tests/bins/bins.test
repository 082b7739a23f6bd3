package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. benches kit_bins.tcl]

set folder [makeDirectory bins]

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set out [open $path w]
    puts $out $text
    close $out
    return $path
}

# a kit file of two nfet bins split at w = 1 um and an unbinned resistor
set models [write models.spice [join {
    ".subckt sky130_fd_pr__nfet_01v8 d g s b"
    ".param l = 1 w = 1 nf = 1"
    "msky130_fd_pr__nfet_01v8 d g s b nshort l = {l} w = {w} nf = {nf}"
    ".model nshort.1 nmos"
    "* narrow"
    "+ lmin = 1.5e-07 lmax = 1e-06 wmin = 4.2e-07 wmax = 1e-06"
    "+ vth0 = 0.5"
    ".model nshort.2 nmos"
    "+ lmin = 1.5e-07 lmax = 1e-06"
    "+ wmin = 1e-06 wmax = 1e-04 vth0 = 0.4"
    ".ends"
    ".subckt sky130_fd_pr__res_high_po a b"
    ".model rpoly r lmin = 1e-6 lmax = 1e-3 wmin = 1e-6 wmax = 1e-3"
    ".ends"
} \n]]
set header [write header.spice ".option scale=1.0u\n.include $models\n.temp 27"]

proc deck {cells} {
    set netlist [write cells.spice $cells]
    return [write deck.sp "title\n.include $netlist\nx1 a b inverter\n.end"]
}

test spice-number {suffixes scale the mantissa} -body {
    list [spice_number 420000u] [spice_number 1.5] [spice_number 2meg] [spice_number 3m]
} -result {0.42 1.5 2000000.0 0.003}

test spice-number-garbled {a value that is no number is refused} -body {
    spice_number {{w}}
} -returnCodes error -match glob -result {*not a number*}

test sizes-reached {only subcircuits the top level reaches count} -body {
    kit_sizes [netlist_files [deck [join {
        ".subckt inverter a y"
        "xn y a 0 0 sky130_fd_pr__nfet_01v8 w = 0.5 l=0.15"
        ".ends"
        ".subckt unused a y"
        "xn y a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15"
        ".ends"
    } \n]] {}]
} -result {sky130_fd_pr__nfet_01v8 {{0.15 0.5 1.0}}}

test sizes-first-definition {a later definition of a subcircuit is ignored, as ngspice does} -body {
    kit_sizes [netlist_files [deck [join {
        ".subckt inverter a y"
        "xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"
        ".ends"
        ".subckt inverter a y"
        "xn y a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15"
        ".ends"
    } \n]] {}]
} -result {sky130_fd_pr__nfet_01v8 {{0.15 0.5 1.0}}}

test sizes-expression {a size given as an expression keeps every bin} -body {
    kit_sizes [netlist_files [deck [join {
        ".subckt inverter a y wide=1"
        "xn y a 0 0 sky130_fd_pr__nfet_01v8 w={wide} l=0.15"
        "xm y a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"
        ".ends"
    } \n]] {}]
} -result {sky130_fd_pr__nfet_01v8 any}

test reduce-narrow {a narrow device keeps the narrow bin alone, comments and all} -body {
    set deck [deck ".subckt inverter a y\nxn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends"]
    lassign [kit_header $header $deck $folder] copy dropped
    set handle [open [file join $folder kit_models.spice]]
    set text [read $handle]
    close $handle
    list $dropped [regexp {nshort\.1} $text] [regexp {nshort\.2} $text] [regexp {\* narrow} $text] [regexp {rpoly} $text]
} -result {1 1 0 1 1}

test reduce-fingers {a wide device in fingers keeps the bin of one finger as well} -body {
    set deck [deck ".subckt inverter a y\nxn y a 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=2\n.ends"]
    lassign [kit_header $header $deck $folder] copy dropped
    set dropped
} -result 0

test reduce-header {the copied header names the reduced file and keeps the rest} -body {
    set deck [deck ".subckt inverter a y\nxn y a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15\n.ends"]
    lassign [kit_header $header $deck $folder] copy dropped
    set handle [open $copy]
    set text [read $handle]
    close $handle
    list $dropped [string match "*kit_models.spice*" $text] [string match "*.temp 27*" $text]
} -result {1 1 1}

test reduce-missing {a missing include is refused} -body {
    kit_header $header [write broken.sp "title\n.include [file join $folder nothing.spice]\n.end"] $folder
} -returnCodes error -match glob -result {*missing*}

# one nfet whose card depends on the instance through rsh = {swx_nrds} alone
proc kit_device {value} {
    join [list \
        ".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1" \
        ".param l = 1 w = 1 nf = 1 nrd = {0.14/w} nrs = {0.14/w}" \
        "+ swx_nrds = {89.1*nf/w+443.5}" \
        "msky130_fd_pr__nfet_01v8 d g s b nshort l = {l} w = {w} nrd = {nrd} nrs = {nrs} nf = {nf}" \
        ".model nshort.1 nmos" \
        "+ lmin = 1.5e-07 lmax = 1e-06 wmin = 4.2e-07 wmax = 1e-04" \
        "+ rsh = {swx_nrds} vth0 = $value" \
        ".ends"] \n
}

test share-cards {the card moves to the top level and the device line scales its squares} -body {
    lassign [share_models [kit_device {{0.5+sw_vth}}]] text count
    set ends [string first ".ends" $text]
    set card [string first ".model sky130_fd_pr__nfet_01v8__nshort.1 nmos" $text]
    list $count [expr {$card > $ends}] [regexp {\mrsh = 1\M} $text] [regexp {rsh = \{swx_nrds\}} $text] \
        [regexp {nfet_01v8__nshort l = \{l\} w = \{w\} nrd = \{nrd\*swx_nrds\} nrs = \{nrs\*swx_nrds\}} $text]
} -result {1 1 1 0 1}

test share-instance {a card that reads the width elsewhere stays in each instance} -body {
    set device [kit_device {{0.5+0.01/w}}]
    lassign [share_models $device] text count
    list $count [expr {$text eq $device}]
} -result {0 1}

test share-random {a card that draws a random value stays in each instance} -body {
    lassign [share_models [kit_device {{0.5+agauss(0,1,1)}}]] text count
    set count
} -result 0

# the kit's own devices, once with their cards in each instance and once shared
proc drain_currents {header} {
    global folder env
    set deck [write currents.sp [join [list "currents" ".include $header" \
        "vdd vdd 0 1.8" "vgn gn 0 0.9" "vgp gp 0 0.9" \
        "xn1 vdd gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "xn2 vdd gn 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52" \
        "xn3 vdd gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "xp1 0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
        ".control" "set num_threads=1" "set numdgt=12" "op" \
        "print @m.xn1.msky130_fd_pr__nfet_01v8\[id\] @m.xn2.msky130_fd_pr__nfet_01v8\[id\]" \
        "print @m.xn3.msky130_fd_pr__nfet_01v8_lvt\[id\] @m.xp1.msky130_fd_pr__pfet_01v8\[id\]" \
        ".endc" ".end"] \n]]
    write .spiceinit "set ngbehavior=hsa\nset ng_nomodcheck"
    set env(SPICE_USERINIT_DIR) $folder
    if {[catch {exec ngspice -b $deck} log]} {error "ngspice: $log"}
    set currents [regexp -all -inline {\[id\] = (\S+)} $log]
    if {[llength $currents] != 8} {error "four currents expected in: $log"}
    return [lmap {all value} $currents {set value}]
}

test share-kit-currents {the kit's devices draw the same currents with shared cards} -body {
    set pdk [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file {continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom
            continuous/models_global continuous/models_fet continuous/models_resistors continuous/models_capacitors
            corners/tt rescap/res_typical__cap_typical} {
        lappend lines ".include [file join $pdk $file.spice]"
    }
    lappend lines ".temp 27"
    set kit [write kit_header_in.spice [join $lines \n]]
    set own [drain_currents $kit]
    lassign [kit_header $kit [file join $folder currents.sp] $folder] copy dropped shared
    set cut [drain_currents $copy]
    list [expr {$shared >= 3}] [expr {[lindex $own 0] > 1e-5}] [expr {$own eq $cut}]
} -result {1 1 1}

cleanupTests
