package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set ::env(ROOT) [file dirname $here]
source [file join $here .. tools bitstream.tcl]

# Each case runs the loop benches' own margin lines on loops written as functions of
# frequency, whose margins are known in closed form.
proc margin_case {name} {
    set deck [file join $::here cases loop_margin_$name.sp]
    set work [file join $::env(ROOT) build tests]
    file mkdir $work
    cd $work
    if {[catch {exec ngspice -b $deck 2>@1} log]} { error "ngspice failed on $name: $log" }
    return [bitstream::figures $log]
}
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test margin_two_poles {two poles: 51.90 degrees at 786.2 kHz} -body {
    set figures [margin_case two]
    list [near [bitstream::figure $figures pm_two two] 51.90 0.1] \
        [near [bitstream::figure $figures ugf_two two] 0.7862 0.002]
} -result {1 1}
test margin_past_360 {a phase past -360 degrees before crossover reads -224.4, not 135.6} -body {
    near [bitstream::figure [margin_case wrapped] pm_five wrapped] -224.40 0.2
} -result 1
test margin_worst_both_orders {the worst of 51.90 and 44.74 degrees, last and first} -body {
    set figures [margin_case order]
    list [near [bitstream::figure $figures worst_last order] 44.74 0.1] \
        [near [bitstream::figure $figures worst_first order] 44.74 0.1]
} -result {1 1}
test margin_missing_crossover {no unity crossing reads -180, positive feedback -89.94} -body {
    set figures [margin_case missing]
    list [bitstream::figure $figures pm_low missing] \
        [near [bitstream::figure $figures pm_wrong missing] -89.94 0.1]
} -result {-180 1}

cleanupTests
