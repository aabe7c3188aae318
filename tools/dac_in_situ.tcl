#!/usr/bin/env tclsh
# DAC1 charge per cycle in the whole circuit against the trim search's surroundings, at
# the code that the search picks. Called by signoff as a command bench; $SIGNOFF_HEADER
# and $SIGNOFF_NETLIST hold the corner and the cells, and every file goes in $SIGNOFF_DIR.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bitstream.tcl]
source [file join $root tools decks.tcl]
decks::start dac_in_situ $root

# Half of the +-0.5 pF range. Two cycles after reset settle the start, then eight are fitted.
set accel 0.2428
set t_release 2.2e-6
set fit_start 10e-6
set fit_cycles 8
set t_stop [expr {$fit_start + 0.5e-6 + $fit_cycles * 4e-6 + 0.1e-6}]

# CINT1 UNITS
# The search's charge is turned into mV of vc with the capacitance of the front end's
# own narrow-range Cint1 units at this corner, read from its netlist.
set netlist [open [file join $root cells frontend.spice]]
set units {}
foreach line [split [read $netlist] \n] {
    if {[regexp {^x(int_[pn]_\d+)\s+in[pn]\s+int_([pn])\s+(sky130_fd_pr__cap_mim_m3_1\s.*)$} $line -> unit side rest]} {
        lappend units $unit $side $rest
    }
}
close $netlist
if {[llength $units] == 0} {
    puts "dac_in_situ: no Cint1 units xint_p_N and xint_n_N in cells/frontend.spice"
    exit 1
}

# TRIM SEARCH SURROUNDINGS
set deck [open search.sp w]
decks::head $deck "CATRAC DAC1 charge in the trim search's surroundings"
foreach {unit side rest} $units {
    puts $deck "x$unit cint_$side 0 $rest"
}
puts $deck ".include \"$root/benches/trim_search.spice\""
puts $deck ".control"
puts $deck "let search_charge_pc = trim_charge_pc\[trim_code\]"
puts $deck "echo \"search_charge_pc = \$&search_charge_pc\""
puts $deck ".endc"
puts $deck ".include \"$root/benches/cint_ramp.spice\""
puts $deck ".end"
close $deck
set figures [bitstream::figures [decks::run search]]
set trim_code [decks::trim_code $figures search]
set cint_p [decks::figure $figures cint1_p_pf search]
set cint_n [decks::figure $figures cint1_n_pf search]
set charge [decks::figure $figures search_charge_pc search]
# half the differential charge lands on each side's Cint1
set b_search [expr {1000.0 * $charge / 2.0 * (1.0 / $cint_p + 1.0 / $cint_n)}]

# WHOLE CIRCUIT
set deck [open whole.sp w]
decks::head $deck "CATRAC DAC1 charge in the whole circuit"
puts $deck ".param accel=$accel range_code=0 trim_code=$trim_code t_release=$t_release powered=1"
puts $deck ".include \"$root/benches/whole_circuit.spice\""
puts $deck ".control"
puts $deck "set num_threads=1"
puts $deck "save v(vdd_pin) v(inp_pin) v(inn_pin) v(xcatrac.xfrontend.int_p) v(xcatrac.xfrontend.int_n)"
puts $deck "+ v(xcatrac.p1) v(xcatrac.p2) v(xcatrac.d)"
puts $deck "tran 1n $t_stop 0 50n"
puts $deck "rusage trantime"
foreach {variable value} [list fit_inp inp_pin fit_inn inn_pin fit_int_p xcatrac.xfrontend.int_p \
        fit_int_n xcatrac.xfrontend.int_n fit_p1 xcatrac.p1 fit_p2 xcatrac.p2 fit_d xcatrac.d \
        fit_vdd vdd_pin fit_start $fit_start fit_cycles $fit_cycles] {
    puts $deck "set $variable = $value"
}
puts $deck ".endc"
puts $deck ".include \"$root/benches/charge_fit.spice\""
puts $deck ".end"
close $deck
set text [decks::run whole]
set figures [bitstream::figures $text]
set b_whole [decks::figure $figures fit_b_mv whole]
set a_whole [decks::figure $figures fit_a_mv whole]
set residual [decks::figure $figures fit_residual_mv whole]
if {[regexp {Transient analysis time\s*=\s*([0-9.eE+-]+)} $text -> seconds]} {
    puts "whole_tran_s = $seconds"
}

# RESULTS
puts "trim_code = $trim_code"
puts "cint1_pf = [expr {($cint_p + $cint_n) / 2.0}]"
puts "search_charge_pc = $charge"
puts "b_search_mv = $b_search"
puts "a_whole_mv = $a_whole"
puts "b_whole_mv = $b_whole"
puts "fit_residual_mv = $residual"
puts "charge_mismatch_pct = [expr {100.0 * ($b_whole / $b_search - 1.0)}]"

# The fit with a held-state loss as a third term tells this gap from a leak of Cint1.
if {[dict exists $figures fit_b_loss_mv] && [dict exists $figures fit_loss_pct]} {
    set b_loss [dict get $figures fit_b_loss_mv]
    puts "b_whole_loss_mv = $b_loss"
    puts "loss_pct = [dict get $figures fit_loss_pct]"
    puts "charge_mismatch_loss_pct = [expr {100.0 * ($b_loss / $b_search - 1.0)}]"
}
