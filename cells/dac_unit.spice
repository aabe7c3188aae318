* One DAC unit: a MIM capacitor whose bottom plate an inverter between the
* reference pins drives, so every unit injects the same switch charge.

.subckt dac_unit top gate vrefp vrefn vdd vss params: side=11.03
* gate low puts the bottom plate on vrefp, high on vrefn
xsw_p bottom gate vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_n bottom gate vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the model adds 0.15 um to each side: 11.03 um gives 0.250 pF, 6.29 um gives 83 fF
xcap top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
* estimated wire load until layout
cwire bottom vss 5f
.ends dac_unit
