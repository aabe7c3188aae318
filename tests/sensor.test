package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools bitstream.tcl]

# The sensor model against its own parameters: 125.2 N/m and 1.198 mg resonate at
# 1627 Hz, 1 g moves the mass by 93.9 nm and gives 1.015 pF, and 0.75 V across each
# gap softens the spring by 1.74 N/m, 1.39%.
set log [exec tclsh [file join $root tools ngsim.tcl] [file join $root benches sensor_check.sp] tt]
set figures [bitstream::figures $log]

test sensor_resonance {resonance from the spring and the mass} -body {
    expr {abs([bitstream::figure $figures f_resonance_hz sensor] / 1627.0 - 1) < 0.005}
} -result 1
test sensor_scale {capacitance per g at rest} -body {
    expr {abs([bitstream::figure $figures dcap_per_g_quiet_pf sensor] / 1.015 - 1) < 0.002}
} -result 1
test sensor_softening {the excitation softens the scale by about 1.4%} -body {
    set softening [bitstream::figure $figures softening_pct sensor]
    expr {$softening > 1.3 && $softening < 1.5}
} -result 1

cleanupTests
