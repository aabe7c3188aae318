CATRAC short conversion at the typical corner
* Half-scale input in the +-0.5 pF range: about 32 cycles after reset.
.param vdd=1.8
.param accel=0.2428 range_code=0 t_release=24u powered=0
.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
save v(dout_pin) v(dstb_pin) v(dcap) v(vdd_pin) v(xcatrac.v1p) v(xcatrac.v1n) v(xcatrac.v2p) v(xcatrac.v2n)
tran 1n 152u 0 50n
meas tran dout_mean avg v(dout_pin) from=56u to=152u
meas tran input_pf avg v(dcap) from=56u to=152u
meas tran supply_v avg v(vdd_pin) from=56u to=152u
let density = dout_mean/supply_v
echo "bitstream_mean = $&density"
let v1 = v(xcatrac.v1p) - v(xcatrac.v1n)
let v2 = v(xcatrac.v2p) - v(xcatrac.v2n)
wrdata record.txt v(dout_pin) v1 v2 v(dcap)
.endc
.end
