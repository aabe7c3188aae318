Phase gaps of catrac_logic as kit-cell transistors
.include $ROOT/cells/catrac_logic.spice
.include $ROOT/cells/gap_delay.spice
.param vdd=1.8

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND RESET
* MCLK rises at 0.5 us and every 1 us after. Reset is released at 2.2 us, so P1
* ends at 3.5 us and the phases follow at each rising edge: P1 again at 6.5 and 10.5 us.
vmclk mclk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rmclk mclk_source mclk 50
vrst rst_source 0 pwl(0 0 2.2u 0 2.202u {vdd})
rrst rst_source rst_n 1k
vrange0 range_source0 0 0
rrange0 range_source0 range_sel0 1k
vrange1 range_source1 0 0
rrange1 range_source1 range_sel1 1k

* DECISION
* d moves 30 ns after each P1 rise, in both directions.
vd d_source 0 pwl(0 0 6.53u 0 6.531u {vdd} 10.53u {vdd} 10.531u 0)
rd d_source d 1k

xgap mclk mclk_late vdd vss gap_delay
xlogic mclk mclk_late rst_n range_sel0 range_sel1 d p1 p1e p2 p3 p3e p4 pexc dac1_h dac1_l dac1w_h dac1w_l
+ dac2_h dac2_l wide clr cr1 cs1 cr2 cs2 dout dstb vdd vss catrac_logic

* LOADS
* Switch gates and wiring of the front end and int2, estimated; the front end
* buffers P1 for its large autozero switches
cp1 p1 0 120f
cpexc pexc 0 30f
cp1e p1e 0 50f
cp2 p2 0 20f
cp3 p3 0 60f
cp3e p3e 0 20f
cp4 p4 0 60f
cdac1h dac1_h 0 60f
cdac1l dac1_l 0 60f
cdac1wh dac1w_h 0 60f
cdac1wl dac1w_l 0 60f
cdac2h dac2_h 0 20f
cdac2l dac2_l 0 20f
cwide wide 0 100f
cclr clr 0 50f
ccr1 cr1 0 30f
ccs1 cs1 0 30f
ccr2 cr2 0 30f
ccs2 cs2 0 30f
cdout dout 0 2p
cdstb dstb 0 2p

* The gaps are a few ns in a 12 us run, so the time step follows the edges closely.
.option trtol=1

.control
set num_threads=1
save v(vdd) i(vdd) v(p1) v(p2) v(p3) v(p4) v(pexc) v(cr1) v(cs1)
tran 1n 12u 0 2n
meas tran supply find v(vdd) at=1u
let half = supply/2

* GAPS
* From the fall of each phase to the rise of the next, over two conversions
meas tran f1a when v(p1)=$&half fall=1
meas tran r2a when v(p2)=$&half rise=1
meas tran f2a when v(p2)=$&half fall=1
meas tran r3a when v(p3)=$&half rise=1
meas tran f3a when v(p3)=$&half fall=1
meas tran r4a when v(p4)=$&half rise=1
meas tran f4a when v(p4)=$&half fall=1
meas tran r1b when v(p1)=$&half rise=1
meas tran f1b when v(p1)=$&half fall=2
meas tran r2b when v(p2)=$&half rise=2
let gaps = 1e9*vector(5)
let gaps[0] = 1e9*(r2a - f1a)
let gaps[1] = 1e9*(r3a - f2a)
let gaps[2] = 1e9*(r4a - f3a)
let gaps[3] = 1e9*(r1b - f4a)
let gaps[4] = 1e9*(r2b - f1b)

* EXCITATION LEAD
* pexc must rise about a gap delay after P1, once the front end has isolated Cint1
meas tran r1c when v(p1)=$&half rise=2
meas tran exc_rise_b when v(pexc)=$&half rise=1
meas tran exc_rise_c when v(pexc)=$&half rise=2
* the smaller lead in one expression, so that a missing edge leaves no figure
let lead_b = 1e9*(exc_rise_b - r1b)
let lead_c = 1e9*(exc_rise_c - r1c)
let exc_lead_ns = (lead_b + lead_c - abs(lead_b - lead_c))/2

* CMFB1 pair in reset
meas tran cr1_fall when v(cr1)=$&half fall=1
meas tran cs1_rise when v(cs1)=$&half rise=1
let reset_gap_ns = 1e9*(cs1_rise - cr1_fall)

let gap_min_ns = vecmin(gaps)
let gap_max_ns = vecmax(gaps)
meas tran logic_current avg i(vdd) from=6.5u to=10.5u
let logic_current_ua = -1e6*logic_current
echo "reset_gap_ns = $&reset_gap_ns"
echo "logic_current_ua = $&logic_current_ua"
echo "gap_max_ns = $&gap_max_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "exc_lead_ns = $&exc_lead_ns"
.endc
.end
