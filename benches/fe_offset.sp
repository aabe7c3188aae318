CATRAC front-end offset before trim, one mismatch sample
* No acceleration, the wire imbalance of the sensor model (10 and 10.5 pF), and d
* alternating so that the DAC charge cancels over each pair of cycles. The drift of v1
* over one pair is the charge that the front end adds by itself, referred to the
* input through Cint1 (6 pF) and Vs (1.5 V), less the model's own C1 - C2.
.param vdd=1.8
.param accel=0 range_code=0 t_release=20.2u powered=1 d_low=0 d_high={vdd}
.include $ROOT/benches/front_end.spice

.control
set num_threads=1
save v(v1p) v(v1n) v(p1) v(dcap)
tran 1n 38u 0 20n
let v1 = v(v1p) - v(v1n)
meas tran t_first when v(p1)=0.85 rise=2
meas tran t_last when v(p1)=0.85 rise=4
let t_a = t_first - 5n
let t_b = t_last - 5n
meas tran v1_first find v1 at=$&t_a
meas tran v1_last find v1 at=$&t_b
meas tran sensor_pf avg v(dcap) from=$&t_a to=$&t_b
let offset_ff = -1000*(v1_last - v1_first)*6/(2*1.5) - 1000*sensor_pf
echo "offset_ff = $&offset_ff"
.endc
.end
