CATRAC front-end settling in the +-2 pF range, worst-case step
* +0.9 FS input (the model's own C1 - C2 of about +1.8 pF) with d held low, so the DAC
* charge adds to the input charge. The first cycle after reset moves v1 from the
* autozero level to about -0.27 V, the largest that the loop's own v1 reaches at 0.9 FS.
.param vdd=1.8
.param accel=1.7484 range_code=3 t_release=20.2u powered=1 d_low=0 d_high=0
.include $ROOT/benches/front_end.spice

.control
set num_threads=1
save v(v1p) v(v1n) v(p2) v(p1)
tran 1n 25u 0 2n
let v1 = v(v1p) - v(v1n)
meas tran t_start when v(p2)=0.85 rise=1
meas tran t_next when v(p1)=0.85 rise=1
let t_check = t_start + 0.8u
let t_final = t_next - 5n
meas tran v1_check find v1 at=$&t_check
meas tran v1_final find v1 at=$&t_final
let error_pct = 100*abs(v1_check - v1_final)/abs(v1_final)
echo "error_pct = $&error_pct"
.endc
.end
