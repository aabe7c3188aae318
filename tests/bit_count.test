package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set ::env(ROOT) [file dirname $here]
source [file join $here .. tools bitstream.tcl]

# Each case runs the record decks' own bit count on ideal sources.
proc count_case {name} {
    set deck [file join $::here cases bit_count_$name.sp]
    set work [file join $::env(ROOT) build tests]
    file mkdir $work
    cd $work
    if {[catch {exec ngspice -b $deck 2>@1} log]} { error "ngspice failed on $name: $log" }
    return $log
}

test count_known_stream {eight edges, five ones, the fourth bit read before DOUT falls} -body {
    set figures [bitstream::figures [count_case stream]]
    list [bitstream::figure $figures bits_counted stream] \
        [bitstream::figure $figures ones_counted stream] \
        [bitstream::figure $figures bitstream_density stream]
} -result {8 5 0.625}
test count_rounding {the same stream at an 18 ns step, whose point count once read 8 edges as not 8} -body {
    set figures [bitstream::figures [count_case rounding]]
    list [bitstream::figure $figures bits_counted rounding] \
        [bitstream::figure $figures ones_counted rounding] \
        [bitstream::figure $figures bitstream_density rounding]
} -result {8 5 0.625}
test count_window_off_by_one {nine edges where eight are expected give no density} -body {
    set log [count_case window]
    list [dict exists [bitstream::figures $log] bitstream_density] [regexp {9 DSTB edges} $log]
} -result {0 1}
test count_missing_edge {a missing DSTB edge gives no density} -body {
    set log [count_case missing]
    list [dict exists [bitstream::figures $log] bitstream_density] [regexp {7 DSTB edges} $log]
} -result {0 1}

cleanupTests
