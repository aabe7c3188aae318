* DAC1 alone in the narrow range for the trim search. A deck that includes this sets vdd.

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
* l and h swap at 0.5 us and back at 1.5 us, with a 5 ns gap; hw and lw sit high as in
* the narrow range. A first swap at 0.1 us drives every trim plate once, because the
* operating point leaves the plates of an idle trim bit floating. TRIM follows the
* parameter trim_code.
.param trim_code=0
vl l_src 0 pwl(0 {vdd} 100n {vdd} 103n 0 308n 0 311n {vdd} 500n {vdd} 503n 0 1508n 0 1511n {vdd})
vh h_src 0 pwl(0 0 108n 0 111n {vdd} 300n {vdd} 303n 0 508n 0 511n {vdd} 1500n {vdd} 1503n 0)
rl l_src l 100
rh h_src h 100
vwide_high wide_high 0 {vdd}
.include $ROOT/benches/trim_levels.spice
xtrim trim3 trim2 trim1 trim0 trim_levels code={trim_code}

xdac sp sn h l wide_high wide_high trim0 trim1 trim2 trim3 vrefp vrefn vcm vdd vss dac1

.include $ROOT/benches/trim_loop.spice
