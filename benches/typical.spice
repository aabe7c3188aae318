* Cells and options for the decks that ngspice runs on its own at the typical corner
* (make and make cycle-time), after their own .lib line for the kit's models, which
* ngspice does not take from an included file. Sign-off benches get signoff's header.
.include $ROOT/cells/bias.spice
.include $ROOT/cells/catrac_logic.spice
.include $ROOT/cells/cmfb.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/dac1_unit.spice
.include $ROOT/cells/dac1.spice
.include $ROOT/cells/dac2.spice
.include $ROOT/cells/dac_unit.spice
.include $ROOT/cells/exc_driver.spice
.include $ROOT/cells/gap_delay.spice
.include $ROOT/cells/icmfb.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/switch.spice
* the [spice] options of the sign-off configuration
.option reltol=1e-4 trtol=20
.temp 27
