# Bitstream figures read from ngspice logs: density, mean error against the input, worst case.

namespace eval bitstream {}

# Every "name = number" line of an ngspice log, as a dict. A name printed twice keeps its last value.
proc bitstream::figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# The figure called name, or an error that says which run lacked it.
proc bitstream::figure {figures name where} {
    if {![dict exists $figures $name]} {
        error "$where: no figure $name in the ngspice log"
    }
    return [dict get $figures $name]
}

# Mean error in %FS of a one-bit stream whose density of ones is density (0 to 1),
# for a full scale of +-fs_pf and an input of input_pf (the sensor model's own C1 - C2).
proc bitstream::error_pctfs {density input_pf fs_pf} {
    if {$density < 0 || $density > 1} { error "bitstream density $density is outside 0 to 1" }
    if {$fs_pf <= 0} { error "full scale $fs_pf pF is not positive" }
    set output_pf [expr {$fs_pf * (2.0 * $density - 1.0)}]
    return [expr {100.0 * abs($output_pf - $input_pf) / $fs_pf}]
}

# The largest of a list of errors, with its index.
proc bitstream::worst {errors} {
    if {[llength $errors] == 0} { error "no errors to compare" }
    set index 0
    for {set i 1} {$i < [llength $errors]} {incr i} {
        if {[lindex $errors $i] > [lindex $errors $index]} { set index $i }
    }
    return [list [lindex $errors $index] $index]
}
