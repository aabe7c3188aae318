CATRAC sensor model check: resonance and capacitance per g
.include $ROOT/benches/sensor.spice
.param vdd=1.8

* QUIET SENSOR, 1 g
xquiet quiet_exc quiet_p quiet_n one_g quiet_dcap 0 sensor
vquiet_exc quiet_exc 0 0.9
vquiet_p quiet_p 0 0.9
vquiet_n quiet_n 0 0.9
vone one_g 0 dc 1 ac 1

* EXCITED SENSOR, 1 g: mass steps VREFN to VREFP at 250 kHz, stators at VCM
xdriven driven_exc driven_p driven_n one_g driven_dcap 0 sensor
vdriven_exc driven_exc 0 pulse(0.15 1.65 1u 5n 5n 2.995u 4u)
vdriven_p driven_p 0 0.9
vdriven_n driven_n 0 0.9

* REST, for the static part of the excited sensor
xrest rest_exc rest_p rest_n zero_g rest_dcap 0 sensor
vrest_exc rest_exc 0 pulse(0.15 1.65 1u 5n 5n 2.995u 4u)
vrest_p rest_p 0 0.9
vrest_n rest_n 0 0.9
vzero zero_g 0 0

.control
set num_threads=1
ac dec 50 100 100k
meas ac resonance when vp(xquiet.spring)=-1.5707963
echo "f_resonance_hz = $&resonance"
tran 20n 2m 0 100n
let excitation_part = v(driven_dcap) - v(rest_dcap)
meas tran excited avg excitation_part from=1.6m to=2m
meas tran quiet avg v(quiet_dcap) from=1.6m to=2m
let softening_pct = 100*(excited/quiet - 1)
echo "dcap_per_g_quiet_pf = $&quiet"
echo "dcap_per_g_excited_pf = $&excited"
echo "softening_pct = $&softening_pct"
.endc
.end
