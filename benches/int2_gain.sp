Second-integrator gain per cycle and DAC2 step at a v1 step, with the real logic, bias and comparator
.param vdd=1.8
.include $ROOT/cells/int2.spice

* SUPPLY AND REFERENCES
vsupply supply_src 0 {vdd}
rsupply supply_src vdd_pin 0.5
cdecouple vdd_pin 0 100n
vrefp_src refp_src 0 1.65
rrefp refp_src vrefp_pin 2
crefp vrefp_pin 0 100n
vrefn_src refn_src 0 0.15
rrefn refn_src vrefn_pin 2
crefn vrefn_pin 0 100n
vcm_src cm_src 0 0.9
rcm cm_src vcm_pin 2
ccm vcm_pin 0 100n

* CLOCK, RESET AND RANGE
* Reset is held for 16 MCLK periods because CMFB2, which refreshes at every MCLK edge
* in reset, starts from the operating point's charge: released after 4 us, it left
* the output common mode at 0.62 V in cycle 5 at the fast corner. The range change in
* the last P4 clears int2 in the P1 after it.
vmclk mclk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rmclk mclk_src mclk_pin 50
vrst rst_src 0 pwl(0 0 16.25u 0 16.252u {vdd})
rrst rst_src rst_pin 1k
vrange rng_src 0 pwl(0 0 35.8u 0 35.802u {vdd})
rrange0 rng_src range0_pin 1k
rrange1 rng_src range1_pin 1k
cpin_mclk mclk_pin 0 2p
cpin_rst rst_pin 0 2p

* No breakpoint source in the MCLK ramps, unlike the whole-circuit decks: with it, one
* mismatch sample at the slow corner stalled at the start of a ramp for 30 minutes.
* The phase sequence is checked below instead.

* DECISION AND INPUT
* Cycle 1 after reset takes v1 = 0, cycles 2 and 3 v1 = +0.2 V and cycles 4 and 5
* v1 = 0, each pair with d = 1 then d = 0, so the DAC step cancels from the gain and
* the input from the DAC step. d and v1 move 30 and 100 ns after the P1 rises at
* 20.5, 24.5, 28.5 and 32.5 us; v1 comes through 200 Ohm, the front end's output
* impedance.
vd d_src 0 pwl(0 0 20.53u 0 20.532u {vdd} 24.53u {vdd} 24.532u 0 28.53u 0 28.532u {vdd}
+ 32.53u {vdd} 32.532u 0)
rd d_src d 1k
vv1p v1p_src vcm_pin pwl(0 0 20.6u 0 20.62u 0.1 28.6u 0.1 28.62u 0)
rv1p v1p_src v1p 200
vv1n v1n_src vcm_pin pwl(0 0 20.6u 0 20.62u -0.1 28.6u -0.1 28.62u 0)
rv1n v1n_src v1n 200

* BLOCKS
xgap mclk_pin mclk_late vdd_pin 0 gap_delay
xlogic mclk_pin mclk_late rst_pin range0_pin range1_pin d p1 p1e p2 p3 p3e p4 pexc dac1_h dac1_l dac1w_h dac1w_l
+ dac2_h dac2_l wide clr cr1 cs1 cr2 cs2 dout dstb vdd_pin 0 catrac_logic
xbias ib1 ib2 ib3 vdd_pin 0 bias
xint2 v1p v1n v2p v2n p3 p3e p4 clr cr2 cs2 dac2_h dac2_l vcm_pin vrefp_pin vrefn_pin ib2 vdd_pin 0 int2
xcomparator v2n v2p p1 decision decision_b vdd_pin 0 comparator

* BIAS LOADS
* the bias inputs of OTA1 and the ICMFB, with their other pins held at VCM
xota1 vcm_pin vcm_pin ota1_p ota1_n ota1_ref ota1_ref ib1 vdd_pin 0 ota scale=1
xicmfb vcm_pin vcm_pin icm vcm_pin 0 ib3 vdd_pin 0 icmfb
rota1_p ota1_p vcm_pin 100k
rota1_n ota1_n vcm_pin 100k
ricm icm vcm_pin 100k

* PHASE LINE LOADS
* switch gates of the front end and wiring of the whole circuit, estimated
cw_mclk_late mclk_late 0 10f
cw_p1 p1 0 120f
cw_p1e p1e 0 50f
cw_p2 p2 0 20f
cw_pexc pexc 0 30f
cw_p3 p3 0 30f
cw_p3e p3e 0 20f
cw_p4 p4 0 30f
cw_dac1_h dac1_h 0 60f
cw_dac1_l dac1_l 0 60f
cw_dac1w_h dac1w_h 0 60f
cw_dac1w_l dac1w_l 0 60f
cw_dac2_h dac2_h 0 20f
cw_dac2_l dac2_l 0 20f
cw_wide wide 0 100f
cw_clr clr 0 30f
cw_cr1 cr1 0 30f
cw_cs1 cs1 0 30f
cw_cr2 cr2 0 20f
cw_cs2 cs2 0 20f
cw_v2p v2p 0 20f
cw_v2n v2n 0 20f
cw_d d 0 10f
cw_dout dout 0 20f
cw_dstb dstb 0 20f

.control
set num_threads=1
save v(v2p) v(v2n) v(p1) v(p3) v(p3e) v(p4) v(clr) v(v1p) v(v1n)
+ v(xint2.left_p) v(xint2.left_n) v(xint2.right_p) v(xint2.right_n)
tran 1n 37.52u 0 20n
let v2 = v(v2p) - v(v2n)
let v1 = v(v1p) - v(v1n)
let cm2 = (v(v2p) + v(v2n))/2

* PHASE SEQUENCE
* Cycle k's P4 ends at 16.5 + 4k us, and the cycle-6 clear P1 ends at 37.5 us. A
* sequence off by an edge leaves a measure unfound or out of place, and the figures
* are then not printed, so the run fails.
meas tran t_p4_1 when v(p4)=0.85 fall=1
meas tran t_p4_2 when v(p4)=0.85 fall=2
meas tran t_p4_3 when v(p4)=0.85 fall=3
meas tran t_p4_4 when v(p4)=0.85 fall=4
meas tran t_p4_5 when v(p4)=0.85 fall=5
meas tran t_p3e_2 when v(p3e)=0.85 fall=2
meas tran t_clr when v(clr)=0.85 rise=1 from=32.6u

* v2 AT THE END OF EACH P4
let t_read = t_p4_1 - 2n
meas tran v2_1 find v2 at=$&t_read
let t_read = t_p4_2 - 2n
meas tran v2_2 find v2 at=$&t_read
let t_read = t_p4_3 - 2n
meas tran v2_3 find v2 at=$&t_read
let t_read = t_p4_4 - 2n
meas tran v2_4 find v2 at=$&t_read
let t_read = t_p4_5 - 2n
meas tran v2_5 find v2 at=$&t_read
meas tran cm2_p4 find cm2 at=$&t_read

* SAMPLED v1 ON Cs2
* left plates minus the right plates as the right plates open in P3, cycle 2
let t_read = t_p3e_2 - 2n
meas tran vl_p find v(xint2.left_p) at=$&t_read
meas tran vl_n find v(xint2.left_n) at=$&t_read
meas tran vr_p find v(xint2.right_p) at=$&t_read
meas tran vr_n find v(xint2.right_n) at=$&t_read
meas tran v1_held find v1 at=$&t_read

* GAIN AND DAC STEP
let step_2 = v2_2 - v2_1
let step_3 = v2_3 - v2_2
let step_4 = v2_4 - v2_3
let step_5 = v2_5 - v2_4
let c2_gain = ((step_2 + step_3) - (step_4 + step_5))/0.4
let dac2_step_mv = 1000*((step_2 - step_3) + (step_4 - step_5))/4
let sampled_mv = 1000*((vl_p - vr_p) - (vl_n - vr_n))
let v1_mv = 1000*v1_held

* OFFSET AND CLEAR
* v2's step per cycle at v1 = 0, both polarities of d, holds the switches' charge
* injection and OTA2's offset. After the clear v2 is OTA2's offset alone.
let offset_step_mv = 1000*(step_4 + step_5)/2
let t_read = 37.5u - 10n
meas tran v2_cleared find v2 at=$&t_read
let v2_cleared_mv = 1000*v2_cleared

* RESULTS
let cm2_p4_mv = 1000*cm2_p4
let v2_held_mv = 1000*v2_5
let late_ns = 0
foreach k 1 2 3 4 5
  let off_ns = abs(t_p4_{$k} - 16.5e-6 - 4e-6*$k)*1e9
  if off_ns > late_ns
    let late_ns = off_ns
  end
end
let off_ns = abs(t_p3e_2 - 23e-6)*1e9
if off_ns > late_ns
  let late_ns = off_ns
end
let off_ns = abs(t_clr - 36.5e-6)*1e9
if off_ns > late_ns
  let late_ns = off_ns
end
if late_ns > 20
  echo "phase sequence broken: an edge is $&late_ns ns from its place"
else
  echo "c2_gain = $&c2_gain"
  echo "dac2_step_mv = $&dac2_step_mv"
  echo "sampled_mv = $&sampled_mv"
  echo "v1_mv = $&v1_mv"
  echo "v2_held_mv = $&v2_held_mv"
  echo "offset_step_mv = $&offset_step_mv"
  echo "v2_cleared_mv = $&v2_cleared_mv"
  echo "cm2_p4_mv = $&cm2_p4_mv"
end
.endc
.end
