* Two-range feedback DAC of the front end: four 0.25 pF units a side, with one gain
* trim for every unit. Side P sits on VREFP while h is high and on VREFN while l is
* high; side N is the other way round. Units 2 to 4 follow hw and lw, which the logic
* holds high in the narrow range, so their bottom plates rest on VREFN and never switch.

.subckt dac1 sp sn h l hw lw trim0 trim1 trim2 trim3 vrefp vrefn vcm vdd vss

* TRIM RAILS
* TRIM is static. A set bit raises its rail to VREFP, or to VCM for bit 0, and the trim
* drivers of every unit then swing from it; a clear bit holds the rail at VREFN, and
* its complement holds every unit's trim plate of that bit on VREFN.
xtrim_inv0 trim0 trim0_b vdd vss inverter wn=0.5
xtrim_inv1 trim1 trim1_b vdd vss inverter wn=0.5
xtrim_inv2 trim2 trim2_b vdd vss inverter wn=0.5
xtrim_inv3 trim3 trim3_b vdd vss inverter wn=0.5
* VCM is where both devices of a gate are weakest at slow, so rail 0 has a wide gate
* and its own reservoir: the bit 0 units of a whole side draw from it at one edge
xrail_on0 vcm rail0 trim0 trim0_b vdd vss tgate wn=8
xrail_off0 vrefn rail0 trim0_b trim0 vdd vss tgate wn=1
xrail_on1 vrefp rail1 trim1 trim1_b vdd vss tgate wn=1
xrail_off1 vrefn rail1 trim1_b trim1 vdd vss tgate wn=1
xrail_on2 vrefp rail2 trim2 trim2_b vdd vss tgate wn=1
xrail_off2 vrefn rail2 trim2_b trim2 vdd vss tgate wn=1
xrail_on3 vrefp rail3 trim3 trim3_b vdd vss tgate wn=2
xrail_off3 vrefn rail3 trim3_b trim3 vdd vss tgate wn=2
xreservoir0 rail0 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* rails run along both unit rows
crail0 rail0 vss 20f
crail1 rail1 vss 20f
crail2 rail2 vss 20f
crail3 rail3 vss 20f

* SIDE P
xunit_p1 sp l rail0 rail1 rail2 rail3 trim0_b trim1_b trim2_b trim3_b vrefp vrefn vdd vss dac1_unit
xunit_p2 sp lw rail0 rail1 rail2 rail3 trim0_b trim1_b trim2_b trim3_b vrefp vrefn vdd vss dac1_unit
xunit_p3 sp lw rail0 rail1 rail2 rail3 trim0_b trim1_b trim2_b trim3_b vrefp vrefn vdd vss dac1_unit
xunit_p4 sp lw rail0 rail1 rail2 rail3 trim0_b trim1_b trim2_b trim3_b vrefp vrefn vdd vss dac1_unit

* SIDE N
xunit_n1 sn h rail0 rail1 rail2 rail3 trim0_b trim1_b trim2_b trim3_b vrefp vrefn vdd vss dac1_unit
xunit_n2 sn hw rail0 rail1 rail2 rail3 trim0_b trim1_b trim2_b trim3_b vrefp vrefn vdd vss dac1_unit
xunit_n3 sn hw rail0 rail1 rail2 rail3 trim0_b trim1_b trim2_b trim3_b vrefp vrefn vdd vss dac1_unit
xunit_n4 sn hw rail0 rail1 rail2 rail3 trim0_b trim1_b trim2_b trim3_b vrefp vrefn vdd vss dac1_unit
.ends dac1
