package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools bitstream.tcl]

proc read_case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# KNOWN ANSWERS
test error_at_half_scale {three ones in four at +-0.5 pF is +0.25 pF} -body {
    bitstream::error_pctfs 0.75 0.25 0.5
} -result 0.0
test error_of_a_tenth {0.2 pF read as 0.25 pF is 10 %FS} -body {
    format %.6f [bitstream::error_pctfs 0.75 0.2 0.5]
} -result 10.000000
test error_wide_range {the same density means four times the charge at +-2 pF} -body {
    format %.6f [bitstream::error_pctfs 0.75 1.0 2.0]
} -result 0.000000
test error_sign {a stream below one half reads negative, so a positive input is far off} -body {
    format %.6f [bitstream::error_pctfs 0.25 0.25 0.5]
} -result 100.000000

# WORST CASE IN BOTH ORDERS
test worst_last {the larger error last} -body { bitstream::worst {0.5 1.5} } -result {1.5 1}
test worst_first {the larger error first} -body { bitstream::worst {1.5 0.5} } -result {1.5 0}

# LOGS
test log_figures {a record's log gives its counted density and its input} -body {
    set figures [bitstream::figures [read_case record_log.txt]]
    list [format %.4f [bitstream::figure $figures bitstream_density narrow]] [bitstream::figure $figures input_pf narrow]
} -result {0.7109 4.512000e-01}
test log_missing {a count with the wrong number of edges prints no density, which fails} -body {
    bitstream::figure [bitstream::figures [read_case record_log_garbled.txt]] bitstream_density narrow
} -returnCodes error -result {narrow: no figure bitstream_density in the ngspice log}
test log_garbled {a figure that is not a number is not read} -body {
    bitstream::figure [bitstream::figures [read_case record_log_garbled.txt]] input_pf narrow
} -returnCodes error -result {narrow: no figure input_pf in the ngspice log}
test density_out_of_range {a density above one is a misread supply} -body {
    bitstream::error_pctfs 1.2 0.25 0.5
} -returnCodes error -match glob -result {*outside 0 to 1}
test no_records {no errors to compare fails} -body { bitstream::worst {} } -returnCodes error -result {no errors to compare}

cleanupTests
