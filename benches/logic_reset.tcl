#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "$root/build/logic/reset"}]]
file delete -force $build
file mkdir $build

if {[catch {exec iverilog -g2012 -o $build/logic_reset.vvp $root/benches/logic_reset.sv $root/rtl/aldvern_ctrl.sv 2>@1} message]} {
  puts stderr $message
  puts stderr "logic reset: compile failed"
  exit 1
}
if {[catch {exec vvp -n $build/logic_reset.vvp 2>@1} output]} {
  puts stderr $output
  puts stderr "logic reset: simulation failed"
  exit 1
}
puts $output
if {![regexp -line {^unknown_outputs = \d+$} $output]} {
  puts stderr "logic reset: no count printed"
  exit 1
}
