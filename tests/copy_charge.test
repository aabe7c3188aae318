package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set ::env(ROOT) [file dirname $here]
source [file join $here .. tools bitstream.tcl]

# Each case runs the range-ratio bench's charge meter and fit on a copy made of ideal
# capacitors, whose summing node leaves VCM between P2 and the next P1.
proc copy_case {name} {
    set deck [file join $::here cases $name.sp]
    set work [file join $::env(ROOT) build tests]
    file mkdir $work
    cd $work
    if {[catch {exec ngspice -b $deck 2>@1} log]} { error "ngspice failed on $name: $log" }
    return $log
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test copy_known {three cycles of a + D b with b = 0.75 pC and a = 0.01 pC, d = 101} -body {
    set figures [bitstream::figures [copy_case copy_charge_known]]
    list [within [bitstream::figure $figures copy_b_pc known] 0.75 1e-4] \
        [within [bitstream::figure $figures copy_a_pc known] 0.01 1e-4]
} -result {1 1}
test copy_short {a run that ends before the third cycle closes gives no fit} -body {
    set log [copy_case copy_charge_short]
    list [dict exists [bitstream::figures $log] copy_b_pc] [regexp {2 complete cycles of 3} $log]
} -result {0 1}
test copy_constant_d {d high in every cycle gives no fit} -body {
    set log [copy_case copy_charge_constant]
    list [dict exists [bitstream::figures $log] copy_b_pc] [regexp {d is the same in every cycle} $log]
} -result {0 1}

cleanupTests
