package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set ::env(ROOT) [file dirname $here]
source [file join $here .. tools bitstream.tcl]

# Each case runs fe_hold's own measurement lines on an ideal held state.
proc held_case {name} {
    set deck [file join $::here cases held_change_$name.sp]
    set work [file join $::env(ROOT) build tests]
    file mkdir $work
    cd $work
    if {[catch {exec ngspice -b $deck 2>@1} log]} { error "ngspice failed on $name: $log" }
    return $log
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test held_known_leaks {leaks of 1%, 2% and 1% of the state at three P1s give -2%, signed} -body {
    set figures [bitstream::figures [held_case known]]
    list [within [bitstream::figure $figures held_pos_pct known] -1.0 0.001] \
        [within [bitstream::figure $figures held_second_pct known] -2.0 0.001] \
        [within [bitstream::figure $figures held_neg_pct known] -1.0 0.001] \
        [within [bitstream::figure $figures held_change_pct known] -2.0 0.001]
} -result {1 1 1 1}
test held_missing_phase {a run that ends before the third P1 gives no figure} -body {
    set log [held_case missing]
    set figures [bitstream::figures $log]
    list [dict exists $figures held_neg_pct] [dict exists $figures held_change_pct] \
        [regexp {held_neg_pct: no P1} $log]
} -result {0 0 1}
test held_no_state {a hold capacitor with no state gives no figure} -body {
    set log [held_case empty]
    set figures [bitstream::figures $log]
    list [dict exists $figures held_pos_pct] [dict exists $figures held_change_pct] \
        [regexp {no held state} $log]
} -result {0 0 1}

cleanupTests
