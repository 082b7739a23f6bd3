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

cleanupTests
