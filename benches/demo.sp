CATRAC short conversion at the typical corner
* Half-scale input in the +-0.5 pF range: reset released at 8.25 us, 8 warm-up cycles,
* then 24 bits counted at the DSTB edges between 40.25 us and 136.25 us.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/typical.spice
.param vdd=1.8
* trim code 7 is the one that the trim search picks at tt (bench trim_search)
.param accel=0.2428 range_code=0 trim_code=7 t_release=8.25u powered=0
.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
save v(dout_pin) v(dstb_pin) v(dcap) v(vdd_pin) v(xcatrac.v1p) v(xcatrac.v1n) v(xcatrac.v2p) v(xcatrac.v2n)
tran 1n 137u 0 50n
set record_start = 40.25e-6
set record_stop = 136.25e-6
set record_bits = 24
let v1 = v(xcatrac.v1p) - v(xcatrac.v1n)
let v2 = v(xcatrac.v2p) - v(xcatrac.v2n)
wrdata build/demo/record.txt v(dout_pin) v1 v2 v(dcap)
.endc

.include $ROOT/benches/bit_count.spice

.control
echo "bitstream_mean = $&bitstream_density"
quit
.endc
.end
