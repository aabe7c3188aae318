DAC1 charge per step in the wide range over the narrow range, at the searched trim code
.include $ROOT/cells/switch.spice
.include $ROOT/cells/catrac_logic.spice
.include $ROOT/cells/dac1_unit.spice
.include $ROOT/cells/dac1.spice
.param vdd=1.8
.include $ROOT/benches/dac_ratio.spice

* The search runs on the narrow steps of the first 2 us, then the ratio at its code.
.include $ROOT/benches/trim_loop.spice

.control
alterparam trim_code = $&trim_code
reset
tran 0.5n 4u 0 2n

* CHARGE INTO SP MINUS SN
let idiff = i(vhold_p) - i(vhold_n)
meas tran q_narrow_up integ idiff from=450n to=1450n
meas tran q_narrow_down integ idiff from=1450n to=1950n
meas tran q_wide_up integ idiff from=2450n to=3450n
meas tran q_wide_down integ idiff from=3450n to=4u
let q_narrow_pc = 1e12 * (q_narrow_up - q_narrow_down) / 2
let q_wide_pc = 1e12 * (q_wide_up - q_wide_down) / 2
let ratio = q_wide_pc / q_narrow_pc
echo "q_narrow_pc = $&q_narrow_pc"
echo "q_wide_pc = $&q_wide_pc"
echo "ratio = $&ratio"
.endc
.end
