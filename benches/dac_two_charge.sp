DAC2 charge per step and unit capacitance
.include $ROOT/cells/dac_unit.spice
.include $ROOT/cells/dac2.spice
.param vdd=1.8

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_src vrefp_in 0 1.65
vrefn_src vrefn_in 0 0.15
rrefp vrefp_in vrefp 2
rrefn vrefn_in vrefn 2

* PLATES HELD AT VCM
vhold_p hold_p 0 0.9
vhold_n hold_n 0 0.9
rhold_p hold_p rp 10
rhold_n hold_n rn 10

* CONTROLS
vl l_src 0 pwl(0 {vdd} 500n {vdd} 503n 0 1508n 0 1511n {vdd})
vh h_src 0 pwl(0 0 508n 0 511n {vdd} 1500n {vdd} 1503n 0)
rl l_src l 100
rh h_src h 100

* DAC
xdac rp rn h l vrefp vrefn vdd vss dac2

.control
set num_threads=1
save i(vhold_p) i(vhold_n)
tran 0.5n 2u 0 2n

* CHARGE INTO RP MINUS RN
let idiff = i(vhold_p) - i(vhold_n)
meas tran q_up integ idiff from=450n to=1450n
meas tran q_down integ idiff from=1450n to=2u
let q_dac2_fc = 1e15 * (q_up - q_down) / 2
let cdac2_ff = q_dac2_fc / 3
echo "q_dac2_fc = $&q_dac2_fc"
echo "cdac2_ff = $&cdac2_ff"
.endc
.end
