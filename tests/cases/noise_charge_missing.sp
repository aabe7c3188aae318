Noise conversion on ideal parts with the gate of side n not named
.include $ROOT/tests/cases/noise_charge_circuit.spice
.control
set num_threads=1
tran 1n 2u 0 5n
let q_cint = 6p*((v(sp) - v(xswitched_p.int)) - (v(sn) - v(xswitched_n.int)))
meas tran q_start find q_cint at=1.0u
meas tran q_end find q_cint at=1.9u
let q_cint_fc = 1e15*abs(q_end - q_start)
echo "q_cint_fc = $&q_cint_fc"
set charge_gate_p = g2p
set charge_sum_p = s2p
set charge_sum_n = s2n
set charge_out_p = o2p
set charge_out_n = o2n
.endc
.include $ROOT/benches/noise_charge.spice
.control
* the bench's conversion: charge is C_sum times the gate step
let converted = {$charge_plot}.charge_valid
if converted
  let q_estimate_fc = 1e15*{$charge_plot}.charge_c_sum*1m
  echo "q_estimate_fc = $&q_estimate_fc"
end
.endc
.end
