Held-state change on ideal parts with no state on the hold capacitor
.include $ROOT/tests/cases/held_change_circuit.spice
.control
set num_threads=1
alterparam state_scale=0
reset
tran 1n 6u 0 5n
let held_voltage = v(top)
let hold_phase = v(phase)
let held_worst = 0
let held_found = 0
let held_expected = 1
set held_case = held_pos_pct
set held_rise = 1
.endc
.include $ROOT/benches/held_change.spice
.end
