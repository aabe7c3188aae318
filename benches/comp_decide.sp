comparator decision time at 1 mV, both polarities
.include $ROOT/cells/comparator.spice
.param vdd=1.8

* SUPPLY AND CLOCK
* A 400 ns period keeps the 20 ps step affordable. The decision does not
* depend on the period, and the latch is static through the reset phase.
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clk_src 0 pulse(0 {vdd} 300n 3n 3n 100n 400n)
rclock clk_src clk 100

* INPUTS
* The difference is changed in the middle of each reset phase.
vinp inp_src 0 pwl(0 0.8995 500n 0.8995 510n 0.9005 900n 0.9005 910n 0.8995)
vinn inn_src 0 pwl(0 0.9005 500n 0.9005 510n 0.8995 900n 0.8995 910n 0.9005)
rinp inp_src inp 2k
rinn inn_src inn 2k
cinp inp vss 0.5p
cinn inn vss 0.5p

* COMPARATOR AND LOAD
xcomp inp inn clk d db vdd vss comparator
cload_d d vss 10f
cload_db db vss 10f

.control
set num_threads=1
save clk d db inp inn
tran 20p 1.25u 0 20p
meas tran t_clk_rise when v(clk)=0.85 rise=2
meas tran t_d_rise when v(d)=0.85 rise=1 from=690n
meas tran t_clk_fall_case when v(clk)=0.85 rise=3
meas tran t_d_fall when v(d)=0.85 fall=1 from=1.09u
let t_rise_ns = (t_d_rise - t_clk_rise) * 1e9
let t_fall_ns = (t_d_fall - t_clk_fall_case) * 1e9
let t_decide_ns = max(t_rise_ns, t_fall_ns)
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_decide_ns = $&t_decide_ns"

* POLARITY
meas tran d_neg find v(d) at=450n
meas tran d_pos find v(d) at=850n
meas tran d_neg2 find v(d) at=1.24u
let errors = (d_neg gt 0.85) + (d_pos lt 0.85) + (d_neg2 gt 0.85)
echo "polarity_errors = $&errors"

* KICKBACK
meas tran kick_max max v(inp) from=700n to=720n
meas tran kick_min min v(inp) from=700n to=720n
let kick_mv = 1000 * max(abs(kick_max - 0.9005), abs(kick_min - 0.9005))
echo "kickback_mv = $&kick_mv"
.endc
.end
