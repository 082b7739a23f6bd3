#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
set rtl [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "$root/rtl/aldvern_ctrl.sv"}]]
set build [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : "$root/build/logic/bench"}]]
set here "$root/tests/logic"

file delete -force $build
file mkdir $build

# build
set command [list verilator --binary --timescale 1ps/1fs -Wno-ZERODLY --top-module aldvern_ctrl_bench \
  --Mdir $build -o aldvern_ctrl_bench $rtl $here/interpolator_model.sv $here/aldvern_ctrl_bench.sv $here/bench_exit.cpp]
if {[catch {exec {*}$command > $build/build.log 2>@1}]} {
  puts stderr [exec tail -n 30 $build/build.log]
  puts stderr "logic bench: build failed"
  exit 1
}

# run
set status 0
if {[catch {exec $build/aldvern_ctrl_bench 2>@1} output]} {
  set status 1
  regsub {\n?child process exited abnormally$} $output {} output
}
puts $output

if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]} {
  puts stderr "logic bench: no closing count"
  exit 1
}
puts "failures = $failed"

# A bench that counted its failures has run, and the failures figure judges them.
if {$status != 0 && $failed == 0} {
  puts stderr "logic bench: exited abnormally with no failure counted"
  exit 1
}
