* The trim search over a DAC1 whose summing nodes are held at VCM through vhold_p and
* vhold_n, narrow-range steps at 0.5 us and 1.5 us, and TRIM from the parameter
* trim_code. Every code is run for 2 us; the code whose differential charge per step
* comes nearest 2 x 0.25 pF x Vs is kept in the vector trim_code, and trim_at_end
* flags a code at either end of the range, where a gain slip would hide.
.control
set num_threads=1
save i(vhold_p) i(vhold_n) v(vrefp_in) v(vrefn_in)
let trim_charge_pc = vector(16)
let trim_code_step = 0
while trim_code_step < 16
  alterparam trim_code = $&trim_code_step
  reset
  tran 0.5n 2u 0 2n
  let idiff = i(vhold_p) - i(vhold_n)
  meas tran q_up integ idiff from=450n to=1450n
  meas tran q_down integ idiff from=1450n to=2u
  let trim_charge_pc[trim_code_step] = 1e12 * (q_up - q_down) / 2
  let trim_code_step = trim_code_step + 1
end

* NEAREST CODE
let trim_target_pc = 2 * 0.25 * (1.65 - 0.15)
let trim_code = 0
let trim_best = abs(trim_charge_pc[0] - trim_target_pc)
let trim_code_step = 1
while trim_code_step < 16
  if abs(trim_charge_pc[trim_code_step] - trim_target_pc) < trim_best
    let trim_code = trim_code_step
    let trim_best = abs(trim_charge_pc[trim_code_step] - trim_target_pc)
  end
  let trim_code_step = trim_code_step + 1
end
let trim_at_end = (trim_code eq 0) + (trim_code eq 15)
let trim_residual_pct = 100 * (trim_charge_pc[trim_code] / trim_target_pc - 1)
let trim_step_pct = 100 * (trim_charge_pc[15] - trim_charge_pc[0]) / 15 / trim_target_pc
let trim_low_pct = 100 * (trim_charge_pc[0] / trim_target_pc - 1)
let trim_high_pct = 100 * (trim_charge_pc[15] / trim_target_pc - 1)
echo "trim_low_pct = $&trim_low_pct"
echo "trim_high_pct = $&trim_high_pct"
echo "trim_step_pct = $&trim_step_pct"
echo "trim_residual_pct = $&trim_residual_pct"
echo "trim_at_end = $&trim_at_end"
echo "trim_code = $&trim_code"
.endc
