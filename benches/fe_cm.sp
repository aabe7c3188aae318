CATRAC summing-node common-mode step at the end of P2
* The mean of INP and INN at the end of P2 against its value once the input reset
* has opened in P1 (p1e falls at mid-P1, about 0.5 us before p1), in the third cycle
* after reset. Ccomp is MIM and the sensor is not, so the slow and fast corners leave
* the most charge for the input loop.
.param vdd=1.8
.param accel=0 range_code=0 t_release=20.2u powered=1 d_low=0 d_high={vdd}
.include $ROOT/benches/front_end.spice

.control
set num_threads=1
save v(inp_pin) v(inn_pin) v(p1) v(p2)
tran 1n 31u 0 20n
let cm = (v(inp_pin) + v(inn_pin))/2
meas tran t_open when v(p1)=0.85 fall=3
meas tran t_end when v(p2)=0.85 fall=3
let t_sense = t_open - 1n
let t_hold = t_end - 1n
meas tran cm_open find cm at=$&t_sense
meas tran cm_end find cm at=$&t_hold
let cm_step_mv = 1000*(cm_end - cm_open)
echo "cm_step_mv = $&cm_step_mv"
.endc
.end
