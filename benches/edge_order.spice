* Order of the isolation and autozero edges around one P1, and the comparator's
* delay. Include this after a control section that leaves in the current plot the
* vectors order_phase (P1), hold_gate_n and hold_gate_p (the isolation's NMOS and
* PMOS gates), zero_gate_n and zero_gate_p (the autozero's), decision (d) and
* order_level (vdd), and sets the variables order_rise (the P1 rise whose edges are
* read) and decision_rise (the P1 rise after which d rises).
* A switch counts as open once its NMOS gate is below 10% of vdd and its PMOS gate
* above 90%, as starting to close once either gate has passed those points the other
* way, and as closed once both are past 90% and 10%.
.control

* EDGES
let level_low = 0.1*order_level
let level_high = 0.9*order_level
let level_mid = 0.5*order_level
let edge_p1_rise = -1
let edge_p1_fall = -1
let edge_hold_n_off = -1
let edge_hold_p_off = -1
let edge_zero_n_on = -1
let edge_zero_p_on = -1
let edge_zero_n_off = -1
let edge_zero_p_off = -1
let edge_hold_n_on = -1
let edge_hold_p_on = -1
let edge_hold_n_full = -1
let edge_hold_p_full = -1
let edge_d_p1 = -1
let edge_d = -1
meas tran edge_p1_rise when order_phase=$&level_mid rise=$order_rise
if edge_p1_rise > 0
  meas tran edge_p1_fall when order_phase=$&level_mid fall=1 td=$&edge_p1_rise
  meas tran edge_hold_n_off when hold_gate_n=$&level_low fall=1 td=$&edge_p1_rise
  meas tran edge_hold_p_off when hold_gate_p=$&level_high rise=1 td=$&edge_p1_rise
  meas tran edge_zero_n_on when zero_gate_n=$&level_low rise=1 td=$&edge_p1_rise
  meas tran edge_zero_p_on when zero_gate_p=$&level_high fall=1 td=$&edge_p1_rise
end
if edge_p1_fall > 0
  meas tran edge_zero_n_off when zero_gate_n=$&level_low fall=1 td=$&edge_p1_fall
  meas tran edge_zero_p_off when zero_gate_p=$&level_high rise=1 td=$&edge_p1_fall
  meas tran edge_hold_n_on when hold_gate_n=$&level_low rise=1 td=$&edge_p1_fall
  meas tran edge_hold_p_on when hold_gate_p=$&level_high fall=1 td=$&edge_p1_fall
  meas tran edge_hold_n_full when hold_gate_n=$&level_high rise=1 td=$&edge_p1_fall
  meas tran edge_hold_p_full when hold_gate_p=$&level_low fall=1 td=$&edge_p1_fall
end
meas tran edge_d_p1 when order_phase=$&level_mid rise=$decision_rise
if edge_d_p1 > 0
  meas tran edge_d when decision=$&level_mid rise=1 td=$&edge_d_p1
end

* DELAYS AND GAPS
let edges_found = 1
foreach edge edge_p1_rise edge_p1_fall edge_hold_n_off edge_hold_p_off edge_zero_n_on edge_zero_p_on edge_zero_n_off edge_zero_p_off edge_hold_n_on edge_hold_p_on edge_hold_n_full edge_hold_p_full edge_d_p1 edge_d
  if $edge < 0
    let edges_found = 0
  end
end
if edges_found
  let hold_open = (edge_hold_n_off + edge_hold_p_off + abs(edge_hold_n_off - edge_hold_p_off))/2
  let zero_closing = (edge_zero_n_on + edge_zero_p_on - abs(edge_zero_n_on - edge_zero_p_on))/2
  let zero_open = (edge_zero_n_off + edge_zero_p_off + abs(edge_zero_n_off - edge_zero_p_off))/2
  let hold_closing = (edge_hold_n_on + edge_hold_p_on - abs(edge_hold_n_on - edge_hold_p_on))/2
  let hold_closed = (edge_hold_n_full + edge_hold_p_full + abs(edge_hold_n_full - edge_hold_p_full))/2
  let hold_open_ns = 1e9*(hold_open - edge_p1_rise)
  let start_gap_ns = 1e9*(zero_closing - hold_open)
  let end_gap_ns = 1e9*(hold_closing - zero_open)
  let hold_closed_ns = 1e9*(hold_closed - edge_p1_fall)
  let d_delay_ns = 1e9*(edge_d - edge_d_p1)
  echo "hold_open_ns = $&hold_open_ns"
  echo "start_gap_ns = $&start_gap_ns"
  echo "end_gap_ns = $&end_gap_ns"
  echo "hold_closed_ns = $&hold_closed_ns"
  echo "d_delay_ns = $&d_delay_ns"
else
  echo "a P1, switch or d edge was not found, so no edge figure"
end
.endc
