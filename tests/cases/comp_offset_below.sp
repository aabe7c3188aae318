Offset measure on an ideal comparator whose offset lies below the ramp (-60 mV)
.param offset=-60m
.include $ROOT/tests/cases/comp_offset_ideal.spice
cload_d d 0 10f
.include $ROOT/benches/offset_ramp.spice
.end
