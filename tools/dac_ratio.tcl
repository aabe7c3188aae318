#!/usr/bin/env tclsh
# DAC1 charge per cycle in the +-2 pF range over the +-0.5 pF range, with its top plates
# on the front end's summing nodes, at the code that the trim search picks. Called by
# signoff as a command bench.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bitstream.tcl]
source [file join $root tools decks.tcl]
decks::start dac_ratio $root

# One cycle after reset settles the start, then three are fitted (d = 1, 0, 1).
set t_release 4.2e-6
set copy_start [expr {$t_release + 4e-6}]
set copy_cycles 3
set t_stop [expr {$copy_start + $copy_cycles * 4e-6 + 1.0e-6}]

# TRIM SEARCH AND HELD CHARGE
set deck [open held.sp w]
decks::head $deck "CATRAC DAC1 trim search and charge per step on held summing nodes"
puts $deck ".include \"$root/benches/dac_ratio.spice\""
puts $deck ".include \"$root/benches/trim_loop.spice\""
puts $deck ".include \"$root/benches/held_ratio.spice\""
puts $deck ".end"
close $deck
set figures [bitstream::figures [decks::run held]]
set trim_code [decks::trim_code $figures held]
set held_narrow [decks::figure $figures held_narrow_pc held]
set held_wide [decks::figure $figures held_wide_pc held]
set held_ratio [decks::figure $figures held_ratio held]

# FRONT END, BOTH RANGES
# One run holds both ranges, so that the copy keeps one mismatch draw.
set deck [open front.sp w]
decks::head $deck "CATRAC DAC1 charge per cycle on the front end's summing nodes"
puts $deck ".param accel=0 range_code=0 t_release=$t_release powered=1"
puts $deck ".param d_low=0 d_high=$::env(SIGNOFF_VDD)"
puts $deck ".include \"$root/benches/front_end.spice\""
# after front_end.spice, whose own fixed code it replaces
puts $deck ".param trim_code=$trim_code"
puts $deck ".include \"$root/benches/dac_front_end.spice\""
foreach {range range_code} {narrow 0 wide 3} {
    puts $deck ".control"
    puts $deck "set num_threads=1"
    puts $deck "save v(p1e) v(p2) v(d) v(copy_meter)"
    puts $deck "alterparam range_code = $range_code"
    puts $deck "reset"
    puts $deck "tran 1n $t_stop 0 20n"
    puts $deck "rusage trantime"
    foreach {variable value} [list copy_start $copy_start copy_cycles $copy_cycles copy_vdd $::env(SIGNOFF_VDD)] {
        puts $deck "set $variable = $value"
    }
    puts $deck ".endc"
    puts $deck ".include \"$root/benches/copy_charge.spice\""
    puts $deck ".control"
    puts $deck "echo \"${range}_pc = \$&copy_b_pc\""
    puts $deck "echo \"${range}_a_pc = \$&copy_a_pc\""
    puts $deck ".endc"
}
puts $deck ".end"
close $deck
set text [decks::run front]
set figures [bitstream::figures $text]
set narrow [decks::figure $figures narrow_pc front]
set wide [decks::figure $figures wide_pc front]

# RESULTS
# The held charge is the search's own DAC1, whose mismatch draw is not the copy's.
puts "trim_code = $trim_code"
puts "held_narrow_pc = $held_narrow"
puts "held_wide_pc = $held_wide"
puts "held_ratio = $held_ratio"
puts "narrow_pc = $narrow"
puts "wide_pc = $wide"
puts "narrow_excess_pct = [expr {100.0 * ($narrow / $held_narrow - 1.0)}]"
puts "wide_excess_pct = [expr {100.0 * ($wide / $held_wide - 1.0)}]"
puts "ratio = [expr {$wide / $narrow}]"
