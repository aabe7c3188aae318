* DAC1 charge per step in both ranges with its summing nodes held at VCM, at the code
* that trim_loop.spice picked, in the surroundings of dac_ratio.spice. Include this
* after trim_loop.spice.
.control
alterparam trim_code = $&trim_code
reset
tran 0.5n 4u 0 2n

* CHARGE INTO SP MINUS SN
let idiff = i(vhold_p) - i(vhold_n)
meas tran q_narrow_up integ idiff from=450n to=1450n
meas tran q_narrow_down integ idiff from=1450n to=1950n
meas tran q_wide_up integ idiff from=2450n to=3450n
meas tran q_wide_down integ idiff from=3450n to=4u
let held_narrow_pc = 1e12 * (q_narrow_up - q_narrow_down) / 2
let held_wide_pc = 1e12 * (q_wide_up - q_wide_down) / 2
let held_ratio = held_wide_pc / held_narrow_pc
echo "held_narrow_pc = $&held_narrow_pc"
echo "held_wide_pc = $&held_wide_pc"
echo "held_ratio = $&held_ratio"
.endc
