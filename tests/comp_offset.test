package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set ::env(ROOT) [file dirname $here]
source [file join $here .. tools bitstream.tcl]

# Each case runs the offset bench's own ramp and measure on an ideal clocked comparator.
proc offset_case {name} {
    set deck [file join $::here cases comp_offset_$name.sp]
    set work [file join $::env(ROOT) build tests]
    file mkdir $work
    cd $work
    if {[catch {exec ngspice -b $deck 2>@1} log]} { error "ngspice failed on $name: $log" }
    return $log
}

# The ramp resolves 1 mV, and d follows the clock edge by about 3 ns, 0.06 mV of ramp.
proc within_step {value expected} {
    expr {$value >= $expected && $value <= $expected + 0.1}
}

test offset_positive {25 mV in series with inp reads +25 mV} -body {
    within_step [bitstream::figure [bitstream::figures [offset_case plus]] offset_mv plus] 25.0
} -result 1
test offset_negative {-25 mV in series with inp reads -25 mV} -body {
    within_step [bitstream::figure [bitstream::figures [offset_case minus]] offset_mv minus] -25.0
} -result 1
test offset_above_ramp {an offset that the ramp never crosses gives no figure} -body {
    set log [offset_case above]
    list [dict exists [bitstream::figures $log] offset_mv] [regexp {d never went high} $log]
} -result {0 1}
test offset_below_ramp {d high at the first decision gives no figure} -body {
    set log [offset_case below]
    list [dict exists [bitstream::figures $log] offset_mv] [regexp {d is high at the first decision} $log]
} -result {0 1}

cleanupTests
