* Charge that the front end moves onto Cint1 per volt at the OTA1 gate, on a static
* P2 network. Include this after a control section that names, in variables, both
* sides of the gate (charge_gate_p, charge_gate_n), the summing nodes (charge_sum_p,
* charge_sum_n) and the OTA outputs (charge_out_p, charge_out_n). Side p is the side
* whose Cint1 sits on charge_sum_p. The deck also holds two current sources at ac 0:
* icharge_out from charge_out_n to charge_out_p and icharge_in from charge_sum_n to
* charge_sum_p. Prints c_sum_pf and c_int_pf, and leaves charge_c_sum and charge_c_int
* (farads) in the plot named by the variable charge_plot.
.control

* OUTPUT INJECTION
* A current at the outputs moves the gate as OTA1 noise does, so the summing node
* follows it through Ch and Cint1 takes the charge of the rest of the node.
alter icharge_in ac = 0
alter icharge_out ac = 1
ac lin 1 1k 1k
set charge_plot_out = $curplot
let gate = v($charge_gate_p) - v($charge_gate_n)
let sum = v($charge_sum_p) - v($charge_sum_n)
let cint = sum - (v($charge_out_p) - v($charge_out_n))

* INPUT INJECTION
* The injected current splits between Cint1 and the rest of the node in the ratio
* that the first run gives, which yields Cint1 without knowing the node.
alter icharge_out ac = 0
alter icharge_in ac = 1
ac lin 1 1k 1k
set charge_plot = $curplot
let charge_valid = 0
let sum = v($charge_sum_p) - v($charge_sum_n)
let cint = sum - (v($charge_out_p) - v($charge_out_n))
let omega = 2*pi*frequency
let split = cint - {$charge_plot_out}.cint*sum/{$charge_plot_out}.sum
let charge_c_int = real(2/(j(omega)*split))
let charge_c_sum = -real(charge_c_int*{$charge_plot_out}.cint/{$charge_plot_out}.gate)
alter icharge_in ac = 0

* RESULTS
let charge_valid = (charge_c_int gt 0) * (charge_c_sum gt 0)
if charge_valid
  let c_sum_pf = 1e12*charge_c_sum
  let c_int_pf = 1e12*charge_c_int
  echo "c_sum_pf = $&c_sum_pf"
  echo "c_int_pf = $&c_int_pf"
else
  echo "noise_charge: no charge per gate volt from the injections"
end
.endc
