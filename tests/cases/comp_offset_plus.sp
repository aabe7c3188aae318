Offset measure on an ideal comparator, offset +25 mV
.param offset=25m
.include $ROOT/tests/cases/comp_offset_ideal.spice
cload_d d 0 10f
.include $ROOT/benches/offset_ramp.spice
.end
