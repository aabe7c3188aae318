# Run as: yosys -c flow/synth.tcl (from the project root, TMPDIR=/tmp)
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set output [expr {[info exists ::env(LOGIC_NETLIST)] ? $::env(LOGIC_NETLIST) : [file join $root build logic catrac_logic.v]}]
file mkdir [file dirname $output]

# READ
read_liberty -lib $liberty
read_verilog -sv -lib [file join $root rtl gap_delay.sv]
foreach source {phasegen range_control output_control catrac_logic} {
    read_verilog -sv [file join $root rtl $source.sv]
}
hierarchy -check -top catrac_logic

# MAP
# Modules are mapped one at a time, so abc never merges an output of one
# block with an equal function in another.
synth -top catrac_logic
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge

# FLATTEN
flatten
setundef -zero
splitnets -ports
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
