* The front end and the second integrator with their real neighbours (logic, bias,
* excitation driver, comparator as int2's load) in the bench surroundings, with the
* loop opened at d. P1 starts at 0.5 us + 4k us. d comes from a comparator of its own
* at each P1 rise, as in the whole circuit, so the DAC1 lines race the excitation as
* they do there. Its inputs are +-25 mV from the bench's d_src, which moves in the
* middle of P3 at 2.75 us + 4k us: d_src at d_high makes d = 1. d alternates between
* d_low and d_high every cycle, low in the first cycle after reset.
* Benches hold reset for about 20 MCLK periods, so that the CMFBs, which refresh at
* every MCLK edge in reset, have left their operating-point charge behind.
* The front-end benches run DAC1 at a fixed trim code near the middle of its range
* rather than the code that a search would pick at the corner.
.param trim_code=7
.include $ROOT/benches/surroundings.spice
.include $ROOT/cells/frontend.spice
.include $ROOT/cells/int2.spice

* DECISION FROM THE BENCH
* P1 is high through reset, so the comparator's clock is held low until the release,
* where it decides the first cycle. The operating point alone left that decision
* to chance.
vd d_src 0 pulse({d_low} {d_high} 6.75u 2n 2n 3.996u 8u)
bdecide_clock decide_clock 0 v = v(p1)*v(rst_pin)/{vdd}
bdecide_p decide_p 0 v = v(vcm_pin) + 0.05*(v(d_src)/{vdd} - 0.5)
bdecide_n decide_n 0 v = v(vcm_pin) - 0.05*(v(d_src)/{vdd} - 0.5)

* BLOCKS
xgap mclk_pin mclk_late vdd_pin 0 gap_delay
xlogic mclk_pin mclk_late rst_pin range0_pin range1_pin d p1 p1e p2 p3 p3e p4 pexc dac1_h dac1_l dac1w_h dac1w_l
+ dac2_h dac2_l wide clr cr1 cs1 cr2 cs2 dout dstb vdd_pin 0 catrac_logic
xbias ib1 ib2 ib3 vdd_pin 0 bias
xfrontend inp_pin inn_pin v1p v1n excb p1 p1e wide clr cr1 cs1 dac1_h dac1_l dac1w_h dac1w_l
+ trim0_pin trim1_pin trim2_pin trim3_pin vcm_pin vrefp_pin vrefn_pin ib1 ib3 vdd_pin 0 frontend
xint2 v1p v1n v2p v2n p3 p3e p4 clr cr2 cs2 dac2_h dac2_l vcm_pin vrefp_pin vrefn_pin ib2 vdd_pin 0 int2
xcomparator decide_p decide_n decide_clock d d_b vdd_pin 0 comparator
* int2's own load, as the comparator of the whole circuit
xcomparator_load v2n v2p p1 decision decision_b vdd_pin 0 comparator
cw_d d 0 10f
xexc pexc exc_pin excb vrefp_pin vrefn_pin vdd_pin 0 exc_driver
cw_v1p v1p 0 50f
cw_v1n v1n 0 50f
cw_dout dout 0 20f
cw_dstb dstb 0 20f
