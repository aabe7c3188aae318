CATRAC whole modulator with the sensor model, DC input at half scale
* 0.2428 g gives the model's own C1 - C2 of about +0.25 pF, half of the +-0.5 pF range.
* After the supply ramp and reset, 16 warm-up cycles, then a 96-cycle record.
.param vdd=1.8
.param accel=0.2428 range_code=0 t_release=24u powered=0
.param t_start={t_release+64u} t_stop={t_release+64u+384u}
.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
tran 1n 472u 0 50n
meas tran dout_mean avg v(dout_pin) from=88u to=472u
meas tran input_pf avg v(dcap) from=88u to=472u
meas tran supply_v avg v(vdd_pin) from=88u to=472u
let density = dout_mean/supply_v
let output_pf = 0.5*(2*density - 1)
let mean_error_pctfs = 100*abs(output_pf - input_pf)/0.5
echo "bitstream_density = $&density"
echo "mean_error_pctfs = $&mean_error_pctfs"
meas tran power_w avg -(v(supply_src)*i(vsupply)+v(refp_src)*i(vrefp_src)+v(refn_src)*i(vrefn_src)+v(cm_src)*i(vcm_src)) from=88u to=472u
let power_mw = 1000*power_w
echo "power_mw = $&power_mw"
meas tran cm_out_start find v(xcatrac.v1p) at=90.5u
.endc
.end
