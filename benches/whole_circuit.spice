* The whole circuit in its bench surroundings, with pin loads on DOUT and DSTB.
.include $ROOT/benches/surroundings.spice
.include $ROOT/cells/frontend.spice
.include $ROOT/cells/int2.spice
.include $ROOT/cells/catrac.spice

xcatrac vdd_pin 0 inp_pin inn_pin exc_pin vrefp_pin vrefn_pin vcm_pin mclk_pin rst_pin
+ range1_pin range0_pin trim3_pin trim2_pin trim1_pin trim0_pin dout_pin dstb_pin catrac
cpin_dout dout_pin 0 2p
cpin_dstb dstb_pin 0 2p

* Device bypass skips the evaluation of MOSFETs whose terminals have not moved,
* most of the logic in any time step. Checked on the two 256-cycle records, whose
* bitstream means it leaves within 0.003 %FS.
.option bypass=1
