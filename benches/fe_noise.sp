CATRAC front-end noise estimate from .noise runs of the P1 and P2 networks
* ngspice has no periodic noise analysis, so the sampled noise is estimated from two
* static networks of the front end in the +-0.5 pF range:
* - P1 after the input reset has opened: OTA1 in autozero with its switches, the
*   summing nodes floating on Ch. The differential noise at INP/INN is what the end of
*   P1 freezes; it counts C_sum/Vs at the input, with C_sum = 58 pF nominal (sensor 18.92,
*   wire 10, Ccomp 18.92, Cicm 9, DAC1 1 pF).
* - P2: the integrator with Cint1 in feedback and the excitation on VREFP. Its output
*   noise counts Cint1/Vs (6 pF, 1.5 V) at the input.
* White noise sampled at fs = 250 kHz spreads over 0 to fs/2, so each density is
* sigma * sqrt(2/fs). Noiseless 1 TOhm resistors give the floating nodes their DC level.
.param vdd=1.8
.param accel=0 range_code=0 t_release=0 powered=1
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/frontend.spice

* SUPPLY AND REFERENCES
vsupply vdd_pin 0 {vdd}
vrefp_src refp_src 0 1.65
rrefp refp_src vrefp_pin 2
vrefn_src refn_src 0 0.15
rrefn refn_src vrefn_pin 2
vcm_src cm_src 0 0.9
rcm cm_src vcm_pin 2
vhigh high 0 {vdd}
vlow low 0 0

* P1 NETWORK
vacc acc 0 dc 0 ac 1
xsensor1 exc1 s1p s1n acc dcap1 0 sensor
xbias1 ib1a ib2a ib3a vdd_pin 0 bias
xexc1 high exc1 excb1 vrefp_pin vrefn_pin vdd_pin 0 exc_driver
xfe1 s1p s1n v1p_a v1n_a excb1 high low low low low high high low high high
+ vcm_pin vrefp_pin vrefn_pin ib1a ib3a vdd_pin 0 frontend
rdc1p s1p vcm_pin 1e12 noisy=0
rdc1n s1n vcm_pin 1e12 noisy=0
rdc1cm xfe1.cmc xfe1.cmref 1e12 noisy=0
cload_ib2a ib2a 0 10f
rload_ib2a ib2a 0 60k

* P2 NETWORK
xsensor2 exc2 s2p s2n acc dcap2 0 sensor
xbias2 ib1b ib2b ib3b vdd_pin 0 bias
xexc2 low exc2 excb2 vrefp_pin vrefn_pin vdd_pin 0 exc_driver
xfe2 s2p s2n v1p_b v1n_b excb2 low low low low low low low high high high
+ vcm_pin vrefp_pin vrefn_pin ib1b ib3b vdd_pin 0 frontend
rdc2p s2p vcm_pin 1e12 noisy=0
rdc2n s2n vcm_pin 1e12 noisy=0
rdc2gp xfe2.g_p v1n_b 1e12 noisy=0
rdc2gn xfe2.g_n v1p_b 1e12 noisy=0
rdc2cm xfe2.cmc xfe2.cmref 1e12 noisy=0
rdc2sense xfe2.xicmfb.sense xfe2.icm 1e12 noisy=0
rdc2ref xfe2.xicmfb.ref vcm_pin 1e12 noisy=0
rdc2cx xfe2.xicmfb.cx xfe2.xicmfb.first 1e12 noisy=0
cload_ib2b ib2b 0 10f
rload_ib2b ib2b 0 60k

.control
set num_threads=1
noise v(s1p,s1n) vacc dec 20 10 10g 1
setplot noise2
let sigma_az = onoise_total
noise v(v1p_b,v1n_b) vacc dec 20 10 10g 1
setplot noise4
let sigma_p2 = onoise_total
let density = sqrt(2/250e3)
let az_term_af = 1e18*58e-12*noise2.sigma_az/1.5*density
let p2_term_af = 1e18*6e-12*sigma_p2/1.5*density
let asd_af = sqrt(az_term_af^2 + p2_term_af^2)
let sigma_az_uv = 1e6*noise2.sigma_az
let sigma_p2_uv = 1e6*sigma_p2
echo "sigma_az_uv = $&sigma_az_uv"
echo "sigma_p2_uv = $&sigma_p2_uv"
echo "az_term_af = $&az_term_af"
echo "p2_term_af = $&p2_term_af"
echo "asd_af = $&asd_af"
.endc
.end
