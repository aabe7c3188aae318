DAC1 trim search: the code that brings the DAC charge per step to 2 x 0.25 pF x Vs
.include $ROOT/cells/switch.spice
.include $ROOT/cells/dac1_unit.spice
.include $ROOT/cells/dac1.spice
.param vdd=1.8
.include $ROOT/benches/trim_search.spice
.end
