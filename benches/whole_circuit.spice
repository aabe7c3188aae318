* The whole circuit in its bench surroundings, with pin loads on DOUT and DSTB.
.include $ROOT/benches/surroundings.spice
.include $ROOT/cells/frontend.spice
.include $ROOT/cells/int2.spice
.include $ROOT/cells/catrac.spice

xcatrac vdd_pin 0 inp_pin inn_pin exc_pin vrefp_pin vrefn_pin vcm_pin mclk_pin rst_pin
+ range1_pin range0_pin dout_pin dstb_pin catrac
cpin_dout dout_pin 0 2p
cpin_dstb dstb_pin 0 2p

* Device bypass skips the evaluation of MOSFETs whose terminals have not moved,
* most of the logic in any time step. Checked on the two 256-cycle records, whose
* bitstream means it leaves within 0.003 %FS.
.option bypass=1

* Breakpoints early in every rising MCLK ramp. After the breakpoint at the start of a
* ramp ngspice sometimes skips its usual cut of the step, and one step of about 0.2 ns
* across the start of the ramp can then move the phase counter twice. This source only
* drives a resistor; its corners hold the first steps of each rising ramp short.
vramp_steps ramp_steps 0 pwl(0 0 0.5u 0 0.50002u 1 0.50005u 0 0.5001u 1 0.5002u 0 0.5003u 1 0.5004u 0
+ 0.5005u 1 0.5006u 0 1u 0) r=0
rramp_steps ramp_steps 0 1meg
