#!/usr/bin/env tclsh
# Whole-circuit DC records at one corner: the DAC1 trim search first, then the records
# side by side at the code it picks, one ngspice thread each. Called by signoff as a
# command bench with the record set as its argument; $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST hold the corner and the cells, and every file goes in $SIGNOFF_DIR.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bitstream.tcl]
source [file join $root tools decks.tcl]

# RECORD SETS
# name, acceleration in g, RANGE code, full scale and Cint1 in pF; the input is the
# sensor model's own C1 - C2. 0.2428 g is half of the +-0.5 pF range, 0.4371 g and
# -1.7484 g are 0.9 of each range. The summary figures (mean_error_pctfs and
# corrected_error_pctfs) are the worst of a set's records; the extra records run only
# at the corners named with them and print only their own figures. The 0.9 full-scale
# record rides with the half-scale one, so that it starts with the first runs of a
# sign-off rather than after the mismatch samples of the rows before its own.
set sets {
    modulator {cycles 64 records {half 0.2428 0 0.5 6}
               extra {plus90 0.4371 0 0.5 6} extra_corners {slow fast}}
    agreement {cycles 256 records {narrow_plus90 0.4371 0 0.5 6 wide_minus90 -1.7484 3 2.0 24}}
}
if {$argc != 1 || ![dict exists $sets [lindex $argv 0]]} {
    puts stderr "usage: dc_records.tcl [join [dict keys $sets] |]"
    exit 2
}
set set_name [lindex $argv 0]
set record_cycles [dict get $sets $set_name cycles]
set records [dict get $sets $set_name records]
set summary_names {}
foreach {name accel range_code fs cint1} $records { lappend summary_names $name }
if {[dict exists $sets $set_name extra]} {
    if {![info exists ::env(SIGNOFF_CORNER)]} { puts stderr "dc_records: SIGNOFF_CORNER is not set"; exit 2 }
    if {$::env(SIGNOFF_CORNER) in [dict get $sets $set_name extra_corners]} {
        lappend records {*}[dict get $sets $set_name extra]
    }
}
set warmup_cycles 16
set t_release 24.25e-6
set t_start [expr {$t_release + $warmup_cycles * 4e-6}]
set t_stop [expr {$t_start + $record_cycles * 4e-6}]

decks::start dc_records $root

# TRIM SEARCH
set deck [open trim_search.sp w]
decks::head $deck "CATRAC DAC1 trim search"
puts $deck ".include \"$root/benches/trim_search.spice\""
puts $deck ".end"
close $deck
set trim_code [decks::trim_code [bitstream::figures [decks::run trim_search]] trim_search]
puts "trim_code = $trim_code"

# RECORDS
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
foreach {name accel range_code fs cint1} $records {
    set deck [open $name.sp w]
    decks::head $deck "CATRAC DC record $name"
    puts $deck ".param accel=$accel range_code=$range_code trim_code=$trim_code"
    puts $deck ".param t_release=$t_release powered=0"
    puts $deck ".include \"$root/benches/whole_circuit.spice\""
    puts $deck ".control"
    puts $deck "set num_threads=1"
    puts $deck "save v(dout_pin) v(dstb_pin) v(dcap) v(vdd_pin) v(xcatrac.v1p) v(xcatrac.v1n)"
    puts $deck "+ i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src) v(supply_src) v(refp_src) v(refn_src) v(cm_src)"
    puts $deck "tran 1n [expr {$t_stop + 1e-6}] 0 50n"
    puts $deck "set record_start = $t_start"
    puts $deck "set record_stop = $t_stop"
    puts $deck "set record_bits = $record_cycles"
    puts $deck "set record_fs_pf = $fs"
    puts $deck "set record_cint1_pf = $cint1"
    puts $deck "meas tran input_pf avg v(dcap) from=$t_start to=$t_stop"
    puts $deck "let drawn = -(v(supply_src)*i(vsupply)+v(refp_src)*i(vrefp_src)+v(refn_src)*i(vrefn_src)+v(cm_src)*i(vcm_src))"
    puts $deck "meas tran power_w avg drawn from=$t_start to=$t_stop"
    puts $deck "let power_mw = 1000*power_w"
    puts $deck "echo \"power_mw = \$&power_mw\""
    puts $deck ".endc"
    puts $deck ".include \"$root/benches/bit_count.spice\""
    puts $deck ".include \"$root/benches/record_figures.spice\""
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
# The raw error is the locked figure; the corrected one resolves less than a bit.
set errors {}
set corrected_errors {}
set failed 0
foreach {name accel range_code fs cint1} $records {
    if {[dict exists $failures $name]} {
        puts "dc_records: ngspice failed on record $name: [dict get $failures $name]"
        set failed 1
        continue
    }
    set log [open $name.log]; set text [read $log]; close $log
    if {[catch {
        set figures [bitstream::figures $text]
        set density [bitstream::figure $figures bitstream_density $name]
        set input [bitstream::figure $figures input_pf $name]
        set corrected [bitstream::figure $figures corrected_pf $name]
        set change [bitstream::figure $figures v1_change_mv $name]
        set power [bitstream::figure $figures power_mw $name]
        set error [bitstream::error_pctfs $density $input $fs]
        set corrected_error [expr {100.0 * abs($corrected - $input) / $fs}]
    } message]} {
        puts "dc_records: $message"
        set failed 1
        continue
    }
    puts "${name}_input_pf = $input"
    puts "${name}_density = $density"
    puts "${name}_v1_change_mv = $change"
    puts "${name}_error_pctfs = $error"
    puts "${name}_corrected_error_pctfs = $corrected_error"
    puts "${name}_power_mw = $power"
    if {$name in $summary_names} {
        lappend errors $error
        lappend corrected_errors $corrected_error
        set summary_power $power
    }
}
if {$failed} { exit 1 }
puts "power_mw = $summary_power"
puts "corrected_error_pctfs = [lindex [bitstream::worst $corrected_errors] 0]"
puts "mean_error_pctfs = [lindex [bitstream::worst $errors] 0]"
