# The kit's MOSFETs are subcircuits that hold every size bin as a .model card, and
# ngspice copies all of them into each instance, about 0.8 MB a device. A whole-macro
# deck therefore held 8.4 GB. kit_header writes a copy of the corner header whose
# MOSFET subcircuits keep only the bins that some instance of the deck can select, so
# ngspice picks the same card as before and every value in it is the kit's own.
#
# Even cut to its bins, each instance still held its own cards, about 0.15 MB, and
# expanding them took 150 s of a whole-macro run. The one value of a card that depends on
# the instance is rsh = {swx_nrds}, and with rgeomod 0 the device reads it only as the
# products rsh*nrd and rsh*nrs. share_models therefore moves such cards to the top level
# with rsh = 1 and multiplies nrd and nrs on the device line by swx_nrds, so that every
# instance of a device selects the same shared card with the same result.

# text of a file
proc file_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# value of a SPICE number with its scale suffix
proc spice_number {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set factor [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} $suffix]
    return [expr {double($mantissa) * $factor}]
}

# statements of a netlist: continuation, comment and blank lines join the line before
proc spice_statements {text} {
    set statements {}
    set current {}
    foreach line [split $text \n] {
        if {$current ne "" && [regexp {^\s*([+*]|$)} $line]} {
            lappend current $line
            continue
        }
        if {$current ne ""} {lappend statements $current}
        set current [list $line]
    }
    if {$current ne ""} {lappend statements $current}
    return $statements
}

# one line of a statement, without comments and continuation marks
proc statement_text {statement} {
    set parts {}
    foreach line $statement {
        if {[regexp {^\s*\*} $line]} continue
        lappend parts [regsub {^\s*\+} $line ""]
    }
    return [string tolower [join $parts " "]]
}

# files a netlist includes, itself first, leaving out the excluded ones
proc netlist_files {path excluded} {
    set files [list $path]
    set text [file_text $path]
    foreach {line included} [regexp -all -inline -line -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $text] {
        if {[file pathtype $included] ne "absolute"} {
            set included [file join [file dirname $path] $included]
        }
        if {$included in $excluded || $included in $files} continue
        if {![file readable $included]} {error "$path includes $included, which is missing"}
        foreach file [netlist_files $included [concat $excluded $files]] {
            if {$file ni $files} {lappend files $file}
        }
    }
    return $files
}

# subcircuit a call line names: the last word before its parameters
proc called_subcircuit {line} {
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line "="]]
    set name ""
    foreach word [lrange $words 1 end] {
        if {[string first "=" $word] >= 0} break
        set name $word
    }
    return $name
}

# sizes of the kit MOSFETs that the deck's top level reaches through its subcircuits:
# device -> list of {l w nf}, or "any" where a size is an expression known only in ngspice
proc kit_sizes {files} {
    set calls [dict create "" {}]
    set current ""
    foreach path $files {
        foreach statement [spice_statements [file_text $path]] {
            set line [statement_text $statement]
            # ngspice keeps the first definition of a subcircuit and ignores a later one, as
            # the schematic tile after the extracted one that signoff puts first
            if {[regexp {^\s*\.subckt\s+(\S+)} $line -> name]} {
                set current [expr {[dict exists $calls $name] ? " ignored" : $name}]
                if {$current ne " ignored"} {dict set calls $current {}}
            } elseif {[regexp {^\s*\.ends} $line]} {
                set current ""
            } elseif {[regexp {^\s*x} $line] && $current ne " ignored"} {
                dict lappend calls $current $line
            }
        }
        set current ""
    }
    set sizes [dict create]
    set reached [list ""]
    for {set index 0} {$index < [llength $reached]} {incr index} {
        foreach line [dict get $calls [lindex $reached $index]] {
            set called [called_subcircuit $line]
            if {![regexp {^sky130_fd_pr__[np]fet_\w+$} $called]} {
                if {[dict exists $calls $called] && $called ni $reached} {lappend reached $called}
                continue
            }
            set values {l 1 w 1 nf 1}
            foreach {all name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $line] {
                if {$name in {l w nf}} {dict set values $name $value}
            }
            set size {}
            foreach name {l w nf} {
                if {[catch {spice_number [dict get $values $name]} number]} {
                    set size any
                    break
                }
                lappend size $number
            }
            if {$size eq "any"} {
                dict set sizes $called any
            } elseif {![dict exists $sizes $called]} {
                dict set sizes $called [list $size]
            } elseif {[dict get $sizes $called] ne "any" && $size ni [dict get $sizes $called]} {
                dict lappend sizes $called $size
            }
        }
    }
    return $sizes
}

# can an instance of these sizes select a bin of this range; the bounds are widened by a
# part in a million so that a rounding in ngspice can only keep a bin, never lose one
proc bin_selected {range sizes scale} {
    lassign $range lmin lmax wmin wmax
    set slack 1e-6
    foreach size $sizes {
        lassign $size l w nf
        set l [expr {$l * $scale}]
        if {$l < $lmin * (1 - $slack) || $l > $lmax * (1 + $slack)} continue
        foreach width [list [expr {$w * $scale}] [expr {$w * $scale / $nf}]] {
            if {$width >= $wmin * (1 - $slack) && $width <= $wmax * (1 + $slack)} {return 1}
        }
    }
    return 0
}

# a model file with the unselectable bins of the used MOSFET subcircuits left out
proc reduce_models {text sizes scale} {
    set kept {}
    set device ""
    set dropped 0
    foreach statement [spice_statements $text] {
        set line [statement_text $statement]
        if {[regexp {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set device $name
        } elseif {[regexp {^\s*\.ends} $line]} {
            set device ""
        } elseif {$device ne "" && [dict exists $sizes $device] && [dict get $sizes $device] ne "any"
                  && [regexp {^\s*\.model\s} $line]} {
            set range {}
            foreach bound {lmin lmax wmin wmax} {
                if {[regexp "\\m$bound\\s*=\\s*(\\S+)" $line -> value] && ![catch {spice_number $value} number]} {
                    lappend range $number
                }
            }
            if {[llength $range] == 4 && ![bin_selected $range [dict get $sizes $device] $scale]} {
                incr dropped
                continue
            }
        }
        lappend kept [join $statement \n]
    }
    return [list [join $kept \n] $dropped]
}

# names that a subcircuit defines for its instances: header and .param values
proc local_names {body} {
    set names {}
    foreach statement $body {
        set line [statement_text $statement]
        if {[regexp {^\s*\.(subckt|param)\s} $line]} {
            foreach {all name} [regexp -all -inline {(\w+)\s*=} $line] {lappend names $name}
        }
    }
    return $names
}

# a device's statements with its cards moved out, and the moved cards; both empty where
# a card depends on the instance in any other way, draws a random value, or the device
# line is not the one expected
proc share_device {device body} {
    set locals [local_names $body]
    if {"swx_nrds" ni $locals} {return {{} {}}}
    set models {}
    set devices {}
    set bases {}
    foreach statement $body {
        set line [statement_text $statement]
        if {[regexp {^\s*\.model\s+(\S+)} $line -> name]} {
            lappend models $statement
            set base [regsub {\.\d+$} $name ""]
            if {$base ni $bases} {lappend bases $base}
            set scaled 0
            foreach {all parameter expression} [regexp -all -inline {(\w+)\s*=\s*\{([^\}]*)\}} $line] {
                if {$parameter eq "rsh" && [string trim $expression] eq "swx_nrds"} {
                    set scaled 1
                    continue
                }
                if {[regexp {gauss|unif|limit\(} $expression]} {return {{} {}}}
                foreach name $locals {
                    if {[regexp "\\m$name\\M" $expression]} {return {{} {}}}
                }
            }
            if {!$scaled} {return {{} {}}}
        } elseif {[regexp {^\s*m\S*\s+(?:\S+\s+){4}(\S+)} $line -> called]} {
            lappend devices $statement
        }
    }
    if {[llength $devices] != 1 || [llength $bases] != 1 || $called ne [lindex $bases 0]} {return {{} {}}}
    set device_text [statement_text [lindex $devices 0]]
    foreach name {nrd nrs} {
        if {[regexp -all "\\m$name\\s*=\\s*\\{$name\\}" $device_text] != 1} {return {{} {}}}
    }

    # cards at the top level under the device's own name
    set moved {}
    foreach statement $models {
        set first [regsub -nocase {^(\s*\.model\s+)(\S+)} [lindex $statement 0] "\\1${device}__\\2"]
        set text [join [concat [list $first] [lrange $statement 1 end]] \n]
        lappend moved [regsub -nocase {\mrsh\s*=\s*\{\s*swx_nrds\s*\}} $text "rsh = 1"]
    }

    # device line naming them, with the squares scaled
    set kept {}
    foreach statement $body {
        if {$statement in $models} continue
        if {$statement eq [lindex $devices 0]} {
            set first [regsub -nocase {^(\s*\S+(?:\s+\S+){4}\s+)(\S+)} [lindex $statement 0] "\\1${device}__\\2"]
            set text [join [concat [list $first] [lrange $statement 1 end]] \n]
            foreach name {nrd nrs} {
                set text [regsub -nocase "\\m$name\\s*=\\s*\\{$name\\}" $text "$name = {$name*swx_nrds}"]
            }
            lappend kept $text
        } else {
            lappend kept [join $statement \n]
        }
    }
    return [list $kept $moved]
}

# a model file whose MOSFET cards each instance shares, and how many devices were changed
proc share_models {text} {
    set out {}
    set shared {}
    set count 0
    set body {}
    foreach statement [spice_statements $text] {
        set line [statement_text $statement]
        if {$body eq ""} {
            if {[regexp {^\s*\.subckt\s+(\S+)} $line -> device]} {
                set body [list $statement]
            } else {
                lappend out [join $statement \n]
            }
            continue
        }
        lappend body $statement
        if {![regexp {^\s*\.ends} $line]} continue
        lassign [share_device $device $body] kept moved
        if {$moved ne ""} {
            incr count
            lappend out {*}$kept
            lappend shared {*}$moved
        } else {
            foreach statement $body {lappend out [join $statement \n]}
        }
        set body {}
    }
    foreach statement $body {lappend out [join $statement \n]}
    return [list [join [concat $out $shared] \n] $count]
}

# scale of instance sizes, from the first .option scale in the files
proc netlist_scale {files} {
    foreach path $files {
        if {[regexp -nocase -line {^\s*\.options?\s+(?:parser\s+)?scale\s*=\s*(\S+)} [file_text $path] -> value]} {
            return [spice_number $value]
        }
    }
    return 1.0
}

# copy of the header, in folder, whose model files keep only the bins the deck can
# select; only files that the header includes itself are cut, as the kit's are
proc kit_header {header deck folder} {
    set sizes [kit_sizes [netlist_files $deck [list $header]]]
    set lines [split [file_text $header] \n]
    set included {}
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            if {[file pathtype $path] ne "absolute"} {set path [file join [file dirname $header] $path]}
            if {![file readable $path]} {error "$header includes $path, which is missing"}
            lappend included $path
        } else {
            lappend included ""
        }
    }
    set scale [netlist_scale [concat [list $header] [lsearch -all -inline -not -exact $included ""]]]
    set total 0
    set devices 0
    set copied {}
    foreach line $lines path $included {
        if {$path ne ""} {
            set text [file_text $path]
            if {[string match -nocase "*lmin*" $text]} {
                lassign [reduce_models $text $sizes $scale] reduced dropped
                lassign [share_models $reduced] reduced shared
                if {$dropped > 0 || $shared > 0} {
                    set line ".include [file join $folder kit_[file tail $path]]"
                    set out [open [file join $folder kit_[file tail $path]] w]
                    puts $out "* generated by benches/kit_bins.tcl from $path: $dropped bins that no instance selects are left out, and the cards of $shared devices are shared by their instances"
                    puts $out $reduced
                    close $out
                    incr total $dropped
                    incr devices $shared
                }
            }
        }
        lappend copied $line
    }
    set copy [file join $folder kit_header.spice]
    set out [open $copy w]
    puts $out [join $copied \n]
    close $out
    return [list $copy $total $devices]
}
