#!/usr/bin/env tclsh
# Whole-circuit DC records at the typical corner, run side by side, one ngspice thread each.
# Called by signoff as a command bench: $SIGNOFF_HEADER and $SIGNOFF_NETLIST hold the corner
# and the cells, and every file is written in $SIGNOFF_DIR.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bitstream.tcl]

# RECORDS
# name, acceleration in g, RANGE code, full scale in pF; the input is the model's own C1 - C2
set records {
    narrow_plus90 0.4371 0 0.5
    wide_minus90 -1.7484 3 2.0
}
set warmup_cycles 16
set record_cycles 256
set t_release 24.25e-6
set t_start [expr {$t_release + $warmup_cycles * 4e-6}]
set t_stop [expr {$t_start + $record_cycles * 4e-6}]

foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($variable)]} { puts stderr "agreement: $variable is not set"; exit 2 }
}
cd $::env(SIGNOFF_DIR)
# the bench files name each other under $ROOT, which ngspice reads from the environment
set ::env(ROOT) $root

# DECKS
set running 0
set failures {}
proc drain {name channel log} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} { dict set ::failures $name $message }
    close $log
    incr ::running -1
}
foreach {name accel range_code fs} $records {
    set deck [open $name.sp w]
    puts $deck "CATRAC DC record $name"
    puts $deck ".include \"$::env(SIGNOFF_HEADER)\""
    puts $deck ".include \"$::env(SIGNOFF_NETLIST)\""
    puts $deck ".param vdd=$::env(SIGNOFF_VDD) accel=$accel range_code=$range_code t_release=$t_release powered=0"
    puts $deck ".include \"$root/benches/whole_circuit.spice\""
    puts $deck ".control"
    puts $deck "set num_threads=1"
    puts $deck "save v(dout_pin) v(dstb_pin) v(dcap) v(vdd_pin)"
    puts $deck "tran 1n [expr {$t_stop + 1e-6}] 0 50n"
    puts $deck "set record_start = $t_start"
    puts $deck "set record_stop = $t_stop"
    puts $deck "set record_bits = $record_cycles"
    puts $deck "meas tran input_pf avg v(dcap) from=$t_start to=$t_stop"
    puts $deck ".endc"
    puts $deck ".include \"$root/benches/bit_count.spice\""
    puts $deck ".end"
    close $deck
    # each log is drained as it comes, so that a full pipe never holds one run up
    set channel [open "|ngspice -b $name.sp 2>@1" r]
    fconfigure $channel -blocking 0
    set log [open $name.log w]
    fileevent $channel readable [list drain $name $channel $log]
    incr running
}
while {$running > 0} { vwait running }

# RESULTS
set errors {}
set failed 0
foreach {name accel range_code fs} $records {
    if {[dict exists $failures $name]} {
        puts "agreement: ngspice failed on record $name: [dict get $failures $name]"
        set failed 1
        continue
    }
    set log [open $name.log]; set text [read $log]; close $log
    if {[catch {
        set figures [bitstream::figures $text]
        set density [bitstream::figure $figures bitstream_density $name]
        set input [bitstream::figure $figures input_pf $name]
        set error [bitstream::error_pctfs $density $input $fs]
    } message]} {
        puts "agreement: $message"
        set failed 1
        continue
    }
    puts "${name}_input_pf = $input"
    puts "${name}_density = $density"
    puts "${name}_error_pctfs = $error"
    lappend errors $error
}
if {$failed} { exit 1 }
puts "mean_error_pctfs = [lindex [bitstream::worst $errors] 0]"
