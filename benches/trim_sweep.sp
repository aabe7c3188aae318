DAC1 range ratio and charge per step at every trim code, typical corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/typical.spice
.param vdd=1.8
.include $ROOT/benches/dac_ratio.spice

.control
set num_threads=1
save i(vhold_p) i(vhold_n)
echo "code  narrow_pc  wide_pc  ratio"
let code = 0
while code < 16
  alterparam trim_code = $&code
  reset
  tran 0.5n 4u 0 2n
  let idiff = i(vhold_p) - i(vhold_n)
  meas tran q_narrow_up integ idiff from=450n to=1450n
  meas tran q_narrow_down integ idiff from=1450n to=1950n
  meas tran q_wide_up integ idiff from=2450n to=3450n
  meas tran q_wide_down integ idiff from=3450n to=4u
  let q_narrow_pc = 1e12 * (q_narrow_up - q_narrow_down) / 2
  let q_wide_pc = 1e12 * (q_wide_up - q_wide_down) / 2
  let ratio = q_wide_pc / q_narrow_pc
  echo "$&code $&q_narrow_pc $&q_wide_pc $&ratio"
  let code = code + 1
end
.endc
.end
