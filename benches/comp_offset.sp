comparator input offset from a slow ramp
.include $ROOT/cells/comparator.spice
.param vdd=1.8

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* COMPARATOR AND LOAD
xcomp inp inn clk d db vdd vss comparator
cload_d d vss 10f
cload_db db vss 10f

.include $ROOT/benches/offset_ramp.spice
.end
