#!/usr/bin/env tclsh
# Runs one bench deck at one corner by hand, outside signoff, while designing.
# usage: tclsh tools/ngsim.tcl DECK [tt|slow|fast] [--mm SEED] [--cells]
# Its options follow the [spice] options of signoff/catrac.toml.
# The run folder is build/dev/DECKNAME-CORNER; the log is run.log there. With --cells the
# run includes the cells that signoff/catrac.toml lists and the kit's standard cells, as signoff would.

set root [file normalize [file join [file dirname [info script]] ..]]
set deck [file normalize [lindex $argv 0]]
set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt"}]
set seed ""
if {[set at [lsearch $argv --mm]] >= 0} { set seed [lindex $argv [expr {$at + 1}]] }

# CORNERS
array set process {tt tt slow ss fast ff}
array set passive {tt {nom nom typical typical} slow {high high high high} fast {low low low low}}
array set vdd {tt 1.8 slow 1.7 fast 1.9}
array set temp {tt 27 slow -40 fast 105}
if {![info exists process($corner)]} { puts stderr "ngsim: no corner $corner"; exit 2 }

# MODEL SECTION
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set section $process($corner)[expr {$seed ne "" ? "_mm" : ""}]
proc section_lines {path name} {
    set fd [open $path]; set text [read $fd]; close $fd
    set inside 0; set out {}
    foreach line [split $text \n] {
        if {[regexp "^\\.lib $name\\s*$" $line]} { set inside 1; continue }
        if {$inside && [string match ".endl*" $line]} { break }
        if {!$inside} continue
        set words [regsub -all {["']} $line {}]
        if {[string match ".lib *" $line]} {
            lappend out {*}[section_lines [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend out ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string match ".*" $line]} {
            lappend out $line
        }
    }
    return $out
}
set models [join [section_lines $library $section] \n]
lassign $passive($corner) res cap resname capname
if {$corner ne "tt"} {
    set models [string map [list res_nom res_$res cap_nom cap_$cap res_typical__cap_typical res_${resname}__cap_${capname}] $models]
}

# RUN FOLDER
set name [file rootname [file tail $deck]]-$corner[expr {$seed ne "" ? "-mm$seed" : ""}]
set folder [file join $root build dev $name]
file mkdir $folder
set fd [open $deck]; set body [read $fd]; close $fd
set body [string map [list {$ROOT} $root] $body]
set lines [split $body \n]
set fd [open [file join $folder run.sp] w]
puts $fd "* [file tail $deck] at $corner"
puts $fd $models
puts $fd ".option seed=[expr {$seed ne "" ? $seed : 1}] reltol=1e-4 trtol=20"
puts $fd ".temp $temp($corner)"
if {"--cells" in $argv} {
    set config [open [file join $root signoff catrac.toml]]
    set listed [lsort -unique [regexp -all -inline {cells/\w+\.spice} [read $config]]]
    close $config
    foreach cell $listed { puts $fd ".include [file join $root $cell]" }
    puts $fd ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
}
foreach line [lrange $lines 1 end] {
    if {![regexp -nocase {^\.end\s*$} $line]} { puts $fd $line }
}
puts $fd ".param vdd=$vdd($corner)"
puts $fd ".end"
close $fd
set fd [open [file join $folder .spiceinit] w]
puts $fd "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $fd
cd $folder
set ::env(SPICE_USERINIT_DIR) $folder
set ::env(ROOT) $root
if {[catch {exec ngspice -b run.sp >& run.log} message]} { puts stderr "ngsim: ngspice: $message" }
set fd [open run.log]; set log [read $fd]; close $fd
foreach line [split $log \n] {
    if {[regexp {^\s*\w+\s*=\s*[-+0-9.eE]+} $line] || [regexp -nocase {error|warning} $line]} { puts $line }
}
puts "log: $folder/run.log"
