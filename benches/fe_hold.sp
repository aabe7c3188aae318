CATRAC first-integrator held state over P1 in both ranges
* vc, the Cint1 voltage (INP - int_p) - (INN - int_n), is read 5 ns before P1 rises and
* 5 ns before it falls, while the isolation holds Cint1, and its change is printed as a
* share of the state before P1. With no input, DAC1 alone builds the states, about
* 0.125 V a cycle: two cycles of d = 0 from a cleared integrator give +0.25 V and two
* of d = 1 give -0.25 V. A range change clears both integrators in the next P1, so
* the range pins step between the cases, and the run holds +0.25 V in the +-0.5 pF
* range, -0.25 V in the +-2 pF range, -0.25 V in the +-0.5 pF range and +0.25 V in
* the +-2 pF range, at the P1 rises at 28.5, 40.5, 52.5 and 64.5 us. The figure is the
* change of the largest magnitude, signed.
.param vdd=1.8
.param accel=0 range_code=0 t_release=20.2u powered=1 d_low=0 d_high={vdd}
.include $ROOT/benches/front_end.spice

* RANGE STEPS
* A stiffer source overrides the surroundings' range pins, in the middle of P3 and P4
* before the P1 rises at 32.5, 44.5 and 56.5 us.
vrange_step range_step 0 pwl(0 0 31.25u 0 31.26u {vdd} 43.25u {vdd} 43.26u 0 55.25u 0 55.26u {vdd})
rrange_step0 range_step range0_pin 1
rrange_step1 range_step range1_pin 1
.csparam d_level={vdd}

.control
set num_threads=1
save v(inp_pin) v(inn_pin) v(xfrontend.int_p) v(xfrontend.int_n) v(p1)
save v(xfrontend.p1_drive) v(xfrontend.p1_b) v(d)

* d_src is low for the decisions at the release and at 24.5 and 28.5 us, high from
* 32.5 to 52.5 us, and low again from 56.5 us.
alter @vd[pulse] = [ 0 $&d_level 30.75u 2n 2n 24u 100u ]
tran 1n 65.6u 0 20n

let held_voltage = v(inp_pin) - v(xfrontend.int_p) - v(inn_pin) + v(xfrontend.int_n)
let hold_phase = v(p1)
let held_worst = 0
let held_found = 0
let held_expected = 4

* CASES
* The first P1 rise is the one at 24.5 us, since P1 is high through reset.
set held_case = held_narrow_pos_pct
set held_rise = 2
.endc
.include $ROOT/benches/held_change.spice
.control
set held_case = held_wide_neg_pct
set held_rise = 5
.endc
.include $ROOT/benches/held_change.spice
.control
set held_case = held_narrow_neg_pct
set held_rise = 8
.endc
.include $ROOT/benches/held_change.spice
.control
set held_case = held_wide_pos_pct
set held_rise = 11
.endc
.include $ROOT/benches/held_change.spice

.control
* EDGE ORDER
* The switch edges at the second P1 rise, where d stays low, and d's rise after the
* third, from the comparator's decision.
let order_phase = v(p1)
let hold_gate_n = v(xfrontend.p1_b)
let hold_gate_p = v(xfrontend.p1_drive)
let zero_gate_n = v(xfrontend.p1_drive)
let zero_gate_p = v(xfrontend.p1_b)
let decision = v(d)
let order_level = d_level
set order_rise = 2
set decision_rise = 3
.endc
.include $ROOT/benches/edge_order.spice
.end
