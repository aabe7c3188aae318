* A 64-cycle DC record of the whole circuit: supply ramp, reset released at 24.25 us,
* a quarter period from the MCLK edges, 16 warm-up cycles, then the 64 bits that DSTB
* strobes between 88.25 us and 344.25 us. The error is taken against the specified
* +-0.5 pF full scale and the sensor model's own C1 - C2.
* A deck that includes this sets accel (g) and range_code first.
.param t_release=24.25u powered=0
.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
save v(dout_pin) v(dstb_pin) v(dcap) v(vdd_pin) v(xcatrac.v1p) v(xcatrac.v1n) i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src) v(supply_src) v(refp_src) v(refn_src) v(cm_src)
tran 1n 345u 0 50n
set record_start = 88.25e-6
set record_stop = 344.25e-6
set record_bits = 64
meas tran input_pf avg v(dcap) from=88.25u to=344.25u
let drawn = -(v(supply_src)*i(vsupply)+v(refp_src)*i(vrefp_src)+v(refn_src)*i(vrefn_src)+v(cm_src)*i(vcm_src))
meas tran power_w avg drawn from=88.25u to=344.25u
let power_mw = 1000*power_w
echo "power_mw = $&power_mw"
* output common mode of the front end at the start of the record, in P3
meas tran v1p_start find v(xcatrac.v1p) at=91u
meas tran v1n_start find v(xcatrac.v1n) at=91u
let cm_out_start_v = (v1p_start + v1n_start)/2
echo "cm_out_start_v = $&cm_out_start_v"
.endc

.include $ROOT/benches/bit_count.spice

* A failed count leaves bitstream_density undefined, so no error figure is printed.
.control
let output_pf = 0.5*(2*bitstream_density - 1)
let mean_error_pctfs = 100*abs(output_pf - input_pf)/0.5
echo "mean_error_pctfs = $&mean_error_pctfs"
.endc
