DAC1 charge per step in the wide range over the narrow range
.include $ROOT/cells/dac_unit.spice
.include $ROOT/cells/dac1.spice
.param vdd=1.8

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_src vrefp_in 0 1.65
vrefn_src vrefn_in 0 0.15
rrefp vrefp_in vrefp 2
rrefn vrefn_in vrefn 2

* SUMMING NODES HELD AT VCM
vhold_p hold_p 0 0.9
vhold_n hold_n 0 0.9
rhold_p hold_p sp 10
rhold_n hold_n sn 10

* CONTROLS
* Narrow steps at 0.5 us and 1.5 us, wide steps at 2.5 us and 3.5 us on the
* same instance, with a 5 ns gap between l and h. Units 2 to 4 follow h and l
* once wide rises at 2 us, as the logic gives them (hw = h or not wide, lw = l or
* not wide); no window spans that edge.
vl l_src 0 pwl(0 {vdd} 500n {vdd} 503n 0 1508n 0 1511n {vdd} 2500n {vdd} 2503n 0 3508n 0 3511n {vdd})
vh h_src 0 pwl(0 0 508n 0 511n {vdd} 1500n {vdd} 1503n 0 2508n 0 2511n {vdd} 3500n {vdd} 3503n 0)
vwide wide_src 0 pwl(0 0 2000n 0 2003n {vdd})
rl l_src l 100
rh h_src h 100
rwide wide_src wide 100
bhw hw_src 0 v={max(v(h), vdd - v(wide))}
blw lw_src 0 v={max(v(l), vdd - v(wide))}
rhw hw_src hw 100
rlw lw_src lw 100

* DAC
xdac sp sn h l hw lw vrefp vrefn vdd vss dac1

.control
set num_threads=1
save i(vhold_p) i(vhold_n)
tran 0.5n 4u 0 2n

* CHARGE INTO SP MINUS SN
let idiff = i(vhold_p) - i(vhold_n)
meas tran q_narrow_up integ idiff from=450n to=1450n
meas tran q_narrow_down integ idiff from=1450n to=1950n
meas tran q_wide_up integ idiff from=2450n to=3450n
meas tran q_wide_down integ idiff from=3450n to=4u
let q_narrow_pc = 1e12 * (q_narrow_up - q_narrow_down) / 2
let q_wide_pc = 1e12 * (q_wide_up - q_wide_down) / 2
let ratio = q_wide_pc / q_narrow_pc
echo "q_narrow_pc = $&q_narrow_pc"
echo "q_wide_pc = $&q_wide_pc"
echo "ratio = $&ratio"
.endc
.end
