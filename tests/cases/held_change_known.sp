Held-state change on ideal parts, 1%, 2% and 1% of the state at three P1s
.include $ROOT/tests/cases/held_change_circuit.spice
.control
set num_threads=1
tran 1n 14u 0 5n
let held_voltage = v(top)
let hold_phase = v(phase)
let held_worst = 0
let held_found = 0
let held_expected = 3
set held_case = held_pos_pct
set held_rise = 1
.endc
.include $ROOT/benches/held_change.spice
.control
set held_case = held_second_pct
set held_rise = 2
.endc
.include $ROOT/benches/held_change.spice
.control
set held_case = held_neg_pct
set held_rise = 3
.endc
.include $ROOT/benches/held_change.spice
.end
