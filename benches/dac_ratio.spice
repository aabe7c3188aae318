* DAC1 with its summing nodes held at VCM, narrow steps in the first 2 us and wide steps
* in the next 2 us, TRIM from the parameter trim_code. A deck that includes this sets vdd.

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_src vrefp_in 0 1.65
vrefn_src vrefn_in 0 0.15
vcm_src vcm_in 0 0.9
rrefp vrefp_in vrefp 2
rrefn vrefn_in vrefn 2
rcm vcm_in vcm 2

* SUMMING NODES HELD AT VCM
vhold_p hold_p 0 0.9
vhold_n hold_n 0 0.9
rhold_p hold_p sp 10
rhold_n hold_n sn 10

* CONTROLS
* Narrow steps at 0.5 us and 1.5 us, wide steps at 2.5 us and 3.5 us on the
* same instance, with a 5 ns gap between l and h. Units 2 to 4 follow h and l
* once wide rises at 2 us, through the two NAND gates that the logic uses for them;
* no window spans that edge. A first swap at 0.1 us drives every trim
* plate once, because the operating point leaves the plates of an idle trim bit floating.
vl l_src 0 pwl(0 {vdd} 100n {vdd} 103n 0 308n 0 311n {vdd} 500n {vdd} 503n 0 1508n 0 1511n {vdd} 2500n {vdd} 2503n 0 3508n 0 3511n {vdd})
vh h_src 0 pwl(0 0 108n 0 111n {vdd} 300n {vdd} 303n 0 508n 0 511n {vdd} 1500n {vdd} 1503n 0 2508n 0 2511n {vdd} 3500n {vdd} 3503n 0)
vwide wide_src 0 pwl(0 0 2000n 0 2003n {vdd})
rl l_src l 100
rh h_src h 100
rwide wide_src wide 100
* the logic's own gates for the wide-range pair, as its netlist has them
xgate_hw h wide vss vss vdd vdd hw junction_sky130_fd_sc_hd__nand2b_1
xgate_lw l wide vss vss vdd vdd lw junction_sky130_fd_sc_hd__nand2b_1

* TRIM
.param trim_code=0
.include $ROOT/benches/trim_levels.spice
xtrim trim3 trim2 trim1 trim0 trim_levels code={trim_code}

* DAC
xdac sp sn h l hw lw trim0 trim1 trim2 trim3 vrefp vrefn vcm vdd vss dac1
