comparator input offset from a slow ramp
.include $ROOT/cells/comparator.spice
.param vdd=1.8

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clk_src 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclock clk_src clk 100

* DIFFERENTIAL RAMP
* 36 mV over 2.4 us gives 1.5 mV a decision.
vinp inp_src 0 pwl(0 0.891 2.4u 0.909)
vinn inn_src 0 pwl(0 0.909 2.4u 0.891)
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
save d inp_src inn_src
tran 40p 2.4u 0 40p

* FIRST DECISION FOR INP
let vin = v(inp_src) - v(inn_src)
let high = (v(d) gt 0.85) * (time gt 150n)
let offset_mv = 1000 * vecmin(high * vin + (1 - high) * 1)
let first_low = 1000 * vin[0]
echo "offset_mv = $&offset_mv"
.endc
.end
