#!/usr/bin/env tclsh
# Times the whole circuit over eight conversion cycles at the typical corner.
set root [file normalize [file join [file dirname [info script]] ..]]
set ::env(ROOT) $root
file mkdir [file join $root build cycle_time]
cd [file join $root build cycle_time]

# The kit's .lib call takes about 12 s to read, so the figure is ngspice's own
# transient time rather than the wall time of the run.
if {[catch {exec ngspice -b [file join $root benches cycle_time.sp] 2>@1} log]} {
    puts stderr "cycle_time: ngspice failed\n$log"
    exit 1
}
set fd [open run.log w]; puts $fd $log; close $fd
if {![regexp {time_points = (\d+)} $log -> points]
    || ![regexp {Transient analysis time\s*=\s*([0-9.eE+-]+)} $log -> seconds]} {
    puts stderr "cycle_time: the run printed no point count or transient time, see build/cycle_time/run.log"
    exit 1
}
puts [format "whole circuit: %.1f s of transient for 8 cycles and reset, %.2f s per cycle, %d time points" \
    $seconds [expr {$seconds / 8.0}] $points]
