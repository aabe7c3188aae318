# Deck writing and ngspice runs for the command benches, which signoff calls with the
# corner's header and the cells in $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

namespace eval decks {
    variable bench ""
}

# Stop with a message when signoff has not set what the bench needs, then work in its folder.
proc decks::start {bench_name root} {
    variable bench $bench_name
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($variable)]} { puts stderr "$bench: $variable is not set"; exit 2 }
    }
    cd $::env(SIGNOFF_DIR)
    # the bench files name each other under $ROOT, which ngspice reads from the environment
    set ::env(ROOT) $root
}

proc decks::head {channel title} {
    puts $channel $title
    puts $channel ".include \"$::env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$::env(SIGNOFF_NETLIST)\""
    puts $channel ".param vdd=$::env(SIGNOFF_VDD)"
}

# Run name.sp, print its wall time and return its log; any ngspice failure ends the bench.
proc decks::run {name} {
    variable bench
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        puts "$bench: ngspice failed on $name: $message"
        exit 1
    }
    set log [open $name.log]; set text [read $log]; close $log
    puts "${name}_wall_s = [expr {([clock milliseconds] - $start) / 1000.0}]"
    return $text
}

# A figure of a run, or the end of the bench with the name of the run that lacked it.
proc decks::figure {figures name where} {
    variable bench
    if {[catch {bitstream::figure $figures $name $where} value]} {
        puts "$bench: $value"
        exit 1
    }
    return $value
}

# The trim search's code, or the end of the bench where the code lies at an end of its
# range, where a gain slip would hide.
proc decks::trim_code {figures where} {
    variable bench
    set code [expr {int(round([figure $figures trim_code $where]))}]
    if {[figure $figures trim_at_end $where] != 0} {
        puts "$bench: the trim search picked code $code, at an end of its range"
        exit 1
    }
    return $code
}
