CATRAC front-end noise estimate at the OTA1 gate from .noise runs of the P1 and P2 networks
* This is an estimate: ngspice has no periodic noise analysis, so the sampled noise is
* built from two static networks of the front end in the +-0.5 pF range, P1 after the
* input reset has opened and P2 with Cint1 in feedback. Once the reset opens, the
* charge that reaches Cint1 is C_sum times the change of the gate voltage between the
* autozero sample and the isolation of Cint1 in the next P1, so OTA1 noise is read at
* the gate. C_sum is measured here at the corner (see the included charge section).
* White noise sampled at fs = 250 kHz is flat over 0 to fs/2, so a sampled sigma has
* the one-sided density sigma*sqrt(2/fs).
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
* DAC1 at trim code 7 (0111), the code that the search picks at tt, in both networks

* P1 NETWORK
* Noiseless 1 TOhm resistors give the floating nodes their DC level.
vacc acc 0 dc 0 ac 1
xsensor1 exc1 s1p s1n acc dcap1 0 sensor
xbias1 ib1a ib2a ib3a vdd_pin 0 bias
xexc1 high exc1 excb1 vrefp_pin vrefn_pin vdd_pin 0 exc_driver
xfe1 s1p s1n v1p_a v1n_a excb1 high low low low low high high low high high
+ high high high low vcm_pin vrefp_pin vrefn_pin ib1a ib3a vdd_pin 0 frontend
rdc1p s1p vcm_pin 1e12 noisy=0
rdc1n s1n vcm_pin 1e12 noisy=0
* The CMFB holds cmc as charge. A servo through 1 GH sets the level that puts the
* output common mode on VCM and leaves the noise analysis alone.
bcm1 cm1 0 v = max(0, min(1.2, v(xfe1.cmref) + 100*((v(v1p_a) + v(v1n_a))/2 - 0.9)))
lcm1 cm1 xfe1.cmc 1g
cload_ib2a ib2a 0 10f
rload_ib2a ib2a 0 60k
* Ch voltage, side p minus side n
bhold1 hold1 0 v = v(xfe1.g_n) - v(s1p) - v(xfe1.g_p) + v(s1n)

* P2 NETWORK
xsensor2 exc2 s2p s2n acc dcap2 0 sensor
xbias2 ib1b ib2b ib3b vdd_pin 0 bias
xexc2 low exc2 excb2 vrefp_pin vrefn_pin vdd_pin 0 exc_driver
xfe2 s2p s2n v1p_b v1n_b excb2 low low low low low low low high high high
+ high high high low vcm_pin vrefp_pin vrefn_pin ib1b ib3b vdd_pin 0 frontend
rdc2p s2p vcm_pin 1e12 noisy=0
rdc2n s2n vcm_pin 1e12 noisy=0
* The gates hold their autozero level as charge on Ch. Chokes tie them to the outputs
* at DC only: through 1 TOhm the gate leakage at 105 C dropped 10 mV, which moved
* OTA1's operating point away from the P1 network's.
lgp xfe2.g_p v1n_b 1e12
lgn xfe2.g_n v1p_b 1e12
bcm2 cm2 0 v = max(0, min(1.2, v(xfe2.cmref) + 100*((v(v1p_b) + v(v1n_b))/2 - 0.9)))
lcm2 cm2 xfe2.cmc 1g
rdc2sense xfe2.xicmfb.sense xfe2.icm 1e12 noisy=0
rdc2ref xfe2.xicmfb.ref vcm_pin 1e12 noisy=0
rdc2cx xfe2.xicmfb.cx xfe2.xicmfb.first 1e12 noisy=0
cload_ib2b ib2b 0 10f
rload_ib2b ib2b 0 60k
* Cint1 voltage, side p minus side n, on its own plates: across the output pins it
* would add the isolation switch's own noise voltage, which puts no charge on Cint1
bcint2 cint2 0 v = v(s2p) - v(xfe2.int_p) - v(s2n) + v(xfe2.int_n)
icharge_out v1n_b v1p_b dc 0 ac 0
icharge_in s2n s2p dc 0 ac 0

.control
set num_threads=1
set charge_gate_p = xfe2.g_n
set charge_gate_n = xfe2.g_p
set charge_sum_p = s2p
set charge_sum_n = s2n
set charge_out_p = v1p_b
set charge_out_n = v1n_b
.endc
.include $ROOT/benches/noise_charge.spice

.control
* NOISE RUNS
* P1 at the gate and across Ch, P2 at the gate and across Cint1
* Each run leaves its integrated plot current; the spectra are in the plot before it.
noise v(xfe1.g_n,xfe1.g_p) vacc dec 100 10 10g 1
setplot previous
set gate1 = $curplot
noise v(hold1) vacc dec 100 10 10g 1
setplot previous
set hold1 = $curplot
noise v(xfe2.g_n,xfe2.g_p) vacc dec 100 10 10g 1
setplot previous
set gate2 = $curplot
noise v(cint2) vacc dec 100 10 10g 1
setplot previous
set cint2 = $curplot

* SPLIT BY SOURCE
* White and flicker are separated by generator: ngspice reports each MOSFET's 1/f
* generator apart from its thermal and gate ones, so OTA1 flicker is the sum of its
* devices' 1overf spectra and OTA1 white noise is the rest of their spectra. All the
* other devices (switches, ICMFB, CMFB, DAC1, bias, EXC drivers, references) make the
* rest. The sensor's damping resistor is the bench's mechanics, not the front end, and
* is left out.
* every device of the OTA cell
set ota_devices = ( xin_p.msky130_fd_pr__nfet_01v8 xin_n.msky130_fd_pr__nfet_01v8 xtail.msky130_fd_pr__nfet_01v8 xsrc_p.msky130_fd_pr__pfet_01v8 )
set ota_devices = ( $ota_devices xsrc_n.msky130_fd_pr__pfet_01v8 xpcas_p.msky130_fd_pr__pfet_01v8 xpcas_n.msky130_fd_pr__pfet_01v8 xncas_p.msky130_fd_pr__nfet_01v8 )
set ota_devices = ( $ota_devices xncas_n.msky130_fd_pr__nfet_01v8 xsink_p.msky130_fd_pr__nfet_01v8 xsink_n.msky130_fd_pr__nfet_01v8 xbias_n.msky130_fd_pr__nfet_01v8 )
set ota_devices = ( $ota_devices xbias_p_sink.msky130_fd_pr__nfet_01v8 xbias_p.msky130_fd_pr__pfet_01v8 xbias_p_cas.msky130_fd_pr__pfet_01v8 xbias_pc_sink.msky130_fd_pr__nfet_01v8 )
set ota_devices = ( $ota_devices xbias_pc.msky130_fd_pr__pfet_01v8 xbias_nc_src.msky130_fd_pr__pfet_01v8 xbias_nc.msky130_fd_pr__nfet_01v8 xrep_src.msky130_fd_pr__pfet_01v8 )
set ota_devices = ( $ota_devices xrep_pcas.msky130_fd_pr__pfet_01v8 xrep_tail.msky130_fd_pr__nfet_01v8 xrep_ncas.msky130_fd_pr__nfet_01v8 xrep_sink.msky130_fd_pr__nfet_01v8 )
* Both networks' OTA1 devices are summed in every run; the other network adds nothing.
foreach run $gate1 $hold1 $gate2 $cint2
  setplot $run
  let ota_all = 0*frequency
  let ota_flicker = 0*frequency
  foreach device $ota_devices
    foreach fe xfe1 xfe2
      let next_all = ota_all + onoise.m.{$fe}.xota.{$device}^2
      let next_flicker = ota_flicker + onoise.m.{$fe}.xota.{$device}.1overf^2
      unlet ota_all ota_flicker
      let ota_all = next_all
      let ota_flicker = next_flicker
      unlet next_all next_flicker
    end
  end
  let ota_white = ota_all - ota_flicker
  let other = onoise_spectrum^2 - ota_all - onoise_r.xsensor1.rdamp^2 - onoise_r.xsensor2.rdamp^2
  let other = (other + abs(other))/2
end

* CONSTANTS
setplot $gate1
let vs = 1.5
let fs = 250e3
* The autozero opens at the end of P1 and Cint1 isolates at the start of the next
* P1; the phase gaps move this by under 0.2%.
let cds_interval = 3e-6
let c_sum = {$charge_plot}.charge_c_sum
let c_int = {$charge_plot}.charge_c_int

* CONVERSION TO CHARGE
* At the gate every volt is C_sum of charge, and across Cint1 it is Cint1. Across Ch
* it is the whole P1 summing node, C_sum times the gate-to-Ch ratio of one input
* device's contribution at 1 kHz, which then holds for any source in P1.
let node_ratio = {$gate1}.onoise.m.xfe1.xota.xin_p.msky130_fd_pr__nfet_01v8.id[200] / {$hold1}.onoise.m.xfe1.xota.xin_p.msky130_fd_pr__nfet_01v8.id[200]
let c_node = c_sum*node_ratio

* INTEGRALS
* Trapezoids on the shared grid. OTA1 flicker is correlated between the autozero
* sample and the end of integration, so its sampled difference has the spectrum
* s1 + s2 - 2 sqrt(s1 s2) cos(2 pi f T), which is 4 sin^2(pi f T) s where the two
* networks agree. The cosine is dropped above 2/T, where its mean is zero, since the
* grid no longer resolves it.
* The other sources are taken once at the autozero sample and once at the end of
* integration. The P2 network only counts what builds up within T of the sample, so
* its spectrum is weighted by 4 sin^2(pi f T) where that is below one: leakage noise
* of the off switches charges the floating gate and range nodes, and the static
* network would otherwise integrate it from 10 Hz.
let points = length(frequency)
let last = points - 1
let before = points - 2
let width = frequency[1,$&last] - frequency[0,$&before]
let coherent = cos(2*pi*frequency*cds_interval) * (frequency lt 2/cds_interval)
let build_up = 4*sin(pi*frequency*cds_interval)^2
let build_up = build_up - (build_up - 1)*(build_up gt 1)
let flicker_gate = {$gate1}.ota_flicker + {$gate2}.ota_flicker - 2*sqrt({$gate1}.ota_flicker*{$gate2}.ota_flicker)*coherent
let other_charge1 = c_node^2*{$hold1}.other
let other_charge2 = c_int^2*{$cint2}.other*build_up
let other_charge = other_charge1 + other_charge2
let az_white_gate = {$gate1}.ota_white
let p2_white_gate = {$gate2}.ota_white
foreach term flicker_gate other_charge other_charge1 other_charge2 az_white_gate p2_white_gate
  let trapezoid = width*({$term}[0,$&before] + {$term}[1,$&last])/2
  let variance_{$term} = mean(trapezoid)*length(trapezoid)
end

* TERMS
let to_af = 1e18*sqrt(2/fs)/vs
let az_white_af = to_af*c_sum*sqrt(variance_az_white_gate)
let p2_white_af = to_af*c_sum*sqrt(variance_p2_white_gate)
let flicker_af = to_af*c_sum*sqrt(variance_flicker_gate)
let rest_af = to_af*sqrt(variance_other_charge)
* the two phases of the rest apart
let rest_p1_af = to_af*sqrt(variance_other_charge1)
let rest_p2_af = to_af*sqrt(variance_other_charge2)

* IN-BAND DENSITY
* The sampled terms are flat. OTA1 flicker also keeps a small in-band spectrum after
* CDS, where the finite loop gain makes the two networks differ by about 0.15%; it is
* added before the highest value in 10 Hz to 1.5 kHz is taken.
let floor_af2 = az_white_af^2 + p2_white_af^2 + flicker_af^2 + rest_af^2
let direct_af2 = (1e18*c_sum/vs)^2*flicker_gate
let in_band = (frequency ge 10) * (frequency le 1.5e3)
let density_af = sqrt(floor_af2 + direct_af2)*in_band
let asd_af = vecmax(density_af)
let c_node_pf = 1e12*c_node

* RESULTS
let noise_valid = 0
let noise_valid = (c_sum gt 0) * (c_node gt c_sum) * (asd_af gt 0) * (rest_af ge 0)
if noise_valid
  echo "c_node_pf = $&c_node_pf"
  echo "az_white_af = $&az_white_af"
  echo "p2_white_af = $&p2_white_af"
  echo "flicker_af = $&flicker_af"
  echo "rest_af = $&rest_af"
  echo "rest_p1_af = $&rest_p1_af"
  echo "rest_p2_af = $&rest_p2_af"
  echo "asd_af = $&asd_af"
else
  echo "fe_noise: a term is missing, no density"
end
.endc
.end
