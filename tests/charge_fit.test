package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set ::env(ROOT) [file dirname $here]
source [file join $here .. tools bitstream.tcl]

# Each case runs the in-situ DAC1 bench's own charge fit on synthetic waveforms, or its
# Cint1 measure on ideal capacitors.
proc fit_case {name} {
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

test fit_known {eight cycles of a - D b with a = 60 mV and b = 125 mV, six of them d high} -body {
    set figures [bitstream::figures [fit_case charge_fit_known]]
    list [bitstream::figure $figures fit_cycles known] [bitstream::figure $figures fit_ones known] \
        [within [bitstream::figure $figures fit_a_mv known] 60.0 1e-3] \
        [within [bitstream::figure $figures fit_b_mv known] 125.0 1e-3] \
        [within [bitstream::figure $figures fit_residual_mv known] 0.0 1e-3]
} -result {8 6 1 1 1}
test fit_loss {the same cycles losing 1% of vc early in P1: the third term takes the loss} -body {
    set figures [bitstream::figures [fit_case charge_fit_loss]]
    list [within [bitstream::figure $figures fit_b_loss_mv loss] 125.0 1e-3] \
        [within [bitstream::figure $figures fit_loss_pct loss] 1.0 1e-3] \
        [within [bitstream::figure $figures fit_b_mv loss] 125.0 0.1]
} -result {1 1 0}
test fit_missing_cycle {a run that ends before the eighth P2 gives no fit} -body {
    set log [fit_case charge_fit_short]
    list [dict exists [bitstream::figures $log] fit_b_mv] [regexp {7 complete cycles} $log]
} -result {0 1}
test fit_constant_d {d high in every cycle gives no fit} -body {
    set log [fit_case charge_fit_constant]
    list [dict exists [bitstream::figures $log] fit_b_mv] [regexp {d is the same in every cycle} $log]
} -result {0 1}

test cint_known {four ideal 1.5 pF units read 6 pF, one of 5.9 pF reads 5.9 pF} -body {
    set figures [bitstream::figures [fit_case cint_ramp_known]]
    list [within [bitstream::figure $figures cint1_p_pf cint] 6.0 1e-4] \
        [within [bitstream::figure $figures cint1_n_pf cint] 5.9 1e-4]
} -result {1 1}

cleanupTests
