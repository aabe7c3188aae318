CATRAC whole circuit for eight conversion cycles, to time the simulator
* Supplies up at the operating point, reset released at 2.2 us, P1 ends at 3.5 us,
* then eight 4 us cycles.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/typical.spice
.param vdd=1.8
.param accel=0.2428 range_code=0 trim_code=7 t_release=2.2u powered=1
.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
save v(dout_pin)
tran 1n 35.5u 0 50n
meas tran dout_mean avg v(dout_pin) from=3.5u to=35.5u
let points = length(time)
echo "time_points = $&points"
rusage tranpoints trantime
.endc
.end
