package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set ::env(ROOT) [file dirname $here]
source [file join $here .. tools bitstream.tcl]

# Each case runs fe_hold's own edge lines on synthetic gate waveforms.
proc edge_case {name} {
    set deck [file join $::here cases edge_order_$name.sp]
    set work [file join $::env(ROOT) build tests]
    file mkdir $work
    cd $work
    if {[catch {exec ngspice -b $deck 2>@1} log]} { error "ngspice failed on $name: $log" }
    return $log
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test edge_known_crossings {ramps with known 10%, 50% and 90% points give their delays and gaps} -body {
    set figures [bitstream::figures [edge_case known]]
    list [within [bitstream::figure $figures hold_open_ns known] 0.78 0.005] \
        [within [bitstream::figure $figures start_gap_ns known] 0.34 0.005] \
        [within [bitstream::figure $figures end_gap_ns known] 1.64 0.005] \
        [within [bitstream::figure $figures hold_closed_ns known] 3.28 0.005] \
        [within [bitstream::figure $figures d_delay_ns known] 2.1 0.005]
} -result {1 1 1 1 1}
test edge_missing_decision {d that never rises gives no edge figure} -body {
    set log [edge_case missing]
    set figures [bitstream::figures $log]
    list [dict exists $figures start_gap_ns] [dict exists $figures d_delay_ns] \
        [regexp {edge was not found} $log]
} -result {0 0 1}

cleanupTests
