excitation driver settling into the sensor and Ccomp loads
.include $ROOT/cells/exc_driver.spice
.param vdd=1.8

* SUPPLY, REFERENCES AND PHASE
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_src vrefp_in 0 1.65
vrefn_src vrefn_in 0 0.15
vcm_src vcm_in 0 0.9
rrefp vrefp_in vrefp 2
rrefn vrefn_in vrefn 2
vphase p1_src 0 pwl(0 0 200n 0 203n {vdd} 1.2u {vdd} 1.203u 0)
rphase p1_src p1 100

* DRIVER
xdrv p1 exc excb vrefp vrefn vdd vss exc_driver

* SUMMING NODES HELD AT VCM
rsum_p vcm_in sp 10
rsum_n vcm_in sn 10

* SENSOR ON EXC
csens1 exc sp 18.92p
csens2 exc sn 18.92p
* pin and route make up 60 pF
cpin_exc exc vss 22p

* CCOMP ON EXCB
xccomp_p sp excb sky130_fd_pr__cap_mim_m3_1 w=97.26 l=97.26
xccomp_n sn excb sky130_fd_pr__cap_mim_m3_1 w=97.26 l=97.26
* pin, route and the Ccomp bottom plates make up about 60 pF
cwire_excb excb vss 20.76p

.control
set num_threads=1
save exc excb p1
tran 0.5n 2.2u 0 0.5n

* SETTLING AFTER EACH P1 EDGE
meas tran t_rise when v(p1)=0.85 rise=1
meas tran t_fall when v(p1)=0.85 fall=1
meas tran exc_low find v(exc) at=1.19u
meas tran excb_high find v(excb) at=1.19u
meas tran exc_high find v(exc) at=2.19u
meas tran excb_low find v(excb) at=2.19u
let band = 1.5 * 1e-4
let first = (time gt t_rise) * (time lt 1.19u)
let second = (time gt t_fall) * (time lt 2.19u)
let late1 = vecmax(first * (abs(v(exc) - exc_low) gt band) * time)
let late2 = vecmax(first * (abs(v(excb) - excb_high) gt band) * time)
let late3 = vecmax(second * (abs(v(exc) - exc_high) gt band) * time)
let late4 = vecmax(second * (abs(v(excb) - excb_low) gt band) * time)
let t_exc_fall_ns = (late1 - t_rise) * 1e9
let t_excb_rise_ns = (late2 - t_rise) * 1e9
let t_exc_rise_ns = (late3 - t_fall) * 1e9
let t_excb_fall_ns = (late4 - t_fall) * 1e9
let t_settle_ns = max(max(t_exc_fall_ns, t_excb_rise_ns), max(t_exc_rise_ns, t_excb_fall_ns))
echo "t_exc_fall_ns = $&t_exc_fall_ns"
echo "t_excb_rise_ns = $&t_excb_rise_ns"
echo "t_exc_rise_ns = $&t_exc_rise_ns"
echo "t_excb_fall_ns = $&t_excb_fall_ns"
echo "t_settle_ns = $&t_settle_ns"
.endc
.end
