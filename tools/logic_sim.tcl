#!/usr/bin/env tclsh
# usage: tclsh tools/logic_sim.tcl [--netlist MAPPED.v] [--overlap]
# Runs benches/logic_tb.sv in Icarus on the RTL (or on the mapped netlist)
# with the kit's cell models. Exits non-zero only when the simulation could
# not run or printed no failure count.

set root [file normalize [file join [file dirname [info script]] ..]]
set netlist ""
set plusargs {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    switch -- [lindex $argv $index] {
        --netlist { set netlist [file normalize [lindex $argv [incr index]]] }
        --overlap { lappend plusargs +overlap }
        default { puts stderr "logic_sim: unknown option [lindex $argv $index]"; exit 2 }
    }
}

# CELL MODELS
# The kit's functional models have no delay, which would race the delay
# chain and the latches. A copy with one unit of delay on every gate
# primitive is made outside the work tree for this run.
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] catrac_logic_sim_[pid]]
file mkdir $work
set fd [open [file join $kit sky130_fd_sc_hd.v]]; set models [read $fd]; close $fd
regsub -all -line {^(\s*)(buf|not|and|or|nand|nor|xor|xnor)(\s+)(\w+\s*\()} $models {\1\2 #1\3\4} models
set fd [open [file join $work cells.v] w]; puts $fd $models; close $fd

# SOURCES
if {$netlist eq ""} {
    set design {}
    foreach name {phasegen range_control output_control catrac_logic} {
        lappend design [file join $root rtl $name.sv]
    }
} else {
    set design [list -DMAPPED_NETLIST $netlist]
}
set image [file join $work logic_tb.vvp]
set command [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image -s logic_tb \
    [file join $kit primitives.v] [file join $work cells.v] {*}$design [file join $root benches logic_tb.sv]]
if {[catch {exec {*}$command 2>@1} message]} {
    puts stderr "logic_sim: iverilog failed\n$message"
    file delete -force $work
    exit 1
}

# RUN
set status [catch {exec vvp -n $image {*}$plusargs 2>@1} log]
file delete -force $work
puts $log
if {$status && ![regexp {failures = \d+} $log]} {
    puts stderr "logic_sim: vvp failed"
    exit 1
}
if {![regexp -line {^failures = (\d+)$} $log -> failures]} {
    puts stderr "logic_sim: no failure count"
    exit 1
}
