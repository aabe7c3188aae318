#!/usr/bin/env tclsh
# Times the whole circuit over eight conversion cycles at the typical corner.
set root [file normalize [file join [file dirname [info script]] ..]]
set start [clock milliseconds]
set log [exec tclsh [file join $root tools ngsim.tcl] [file join $root benches cycle_time.sp] tt --cells]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
if {![regexp {time_points = (\d+)} $log -> points]} {
    puts stderr "cycle_time: the run printed no point count\n$log"
    exit 1
}
puts [format "whole circuit: %.1f s for 8 cycles and reset, %.2f s per cycle, %d time points" \
    $seconds [expr {$seconds / 8.0}] $points]
