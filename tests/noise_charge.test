package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set ::env(ROOT) [file dirname $here]
source [file join $here .. tools bitstream.tcl]

# Each case runs the noise bench's own charge conversion on an ideal front end.
proc charge_case {name} {
    set deck [file join $::here cases noise_charge_$name.sp]
    set work [file join $::env(ROOT) build tests]
    file mkdir $work
    cd $work
    if {[catch {exec ngspice -b $deck 2>@1} log]} { error "ngspice failed on $name: $log" }
    return $log
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test charge_at_the_gate {1 mV at the gate at the autozero sample puts 58 fC on Cint1 with a 58 pF node} -body {
    set figures [bitstream::figures [charge_case known]]
    list [within [bitstream::figure $figures q_cint_fc known] 58.0 0.1] \
        [within [bitstream::figure $figures q_estimate_fc known] 58.0 0.1] \
        [within [bitstream::figure $figures c_int_pf known] 6.0 0.01]
} -result {1 1 1}
test charge_missing_gate {an unnamed gate node gives no charge per gate volt} -body {
    set log [charge_case missing]
    set figures [bitstream::figures $log]
    list [dict exists $figures c_sum_pf] [dict exists $figures q_estimate_fc] \
        [regexp {no charge per gate volt} $log]
} -result {0 0 1}

cleanupTests
