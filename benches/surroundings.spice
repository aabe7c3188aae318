* Bench surroundings: supplies and references with their source impedance, clock and
* control pins with real edges, the sensor and the pin loads. A deck that includes this
* sets accel (g), range_code (0 narrow, 3 wide), trim_code (0 to 15), t_release, and
* powered (0: supplies and references ramp up from zero in 5 us, 1: they are up at the
* operating point).

.include $ROOT/benches/sensor.spice

* SUPPLY
vsupply supply_src 0 pwl(0 {powered*vdd} 5u {vdd})
rsupply supply_src vdd_pin 0.5
cdecouple vdd_pin 0 100n

* REFERENCES
vrefp_src refp_src 0 pwl(0 {powered*1.65} 5u 1.65)
rrefp refp_src vrefp_pin 2
crefp vrefp_pin 0 100n
vrefn_src refn_src 0 pwl(0 {powered*0.15} 5u 0.15)
rrefn refn_src vrefn_pin 2
crefn vrefn_pin 0 100n
vcm_src cm_src 0 pwl(0 {powered*0.9} 5u 0.9)
rcm cm_src vcm_pin 2
ccm vcm_pin 0 100n

* CLOCK AND CONTROL
vmclk mclk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rmclk mclk_src mclk_pin 50
vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+2n} {vdd})
rrst rst_src rst_pin 1k
vrange1 range1_src 0 {vdd*floor(range_code/2)}
rrange1 range1_src range1_pin 1k
vrange0 range0_src 0 {vdd*(range_code-2*floor(range_code/2))}
rrange0 range0_src range0_pin 1k
vtrim3 trim3_src 0 {vdd*floor(trim_code/8)}
rtrim3 trim3_src trim3_pin 1k
vtrim2 trim2_src 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
rtrim2 trim2_src trim2_pin 1k
vtrim1 trim1_src 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
rtrim1 trim1_src trim1_pin 1k
vtrim0 trim0_src 0 {vdd*(trim_code-2*floor(trim_code/2))}
rtrim0 trim0_src trim0_pin 1k
cpin_mclk mclk_pin 0 2p
cpin_rst rst_pin 0 2p

* SENSOR
vacc acc 0 {accel}
xsensor exc_pin inp_pin inn_pin acc dcap 0 sensor
