* Non-overlap delay of the phase generator: MCLK through a kit buffer, a poly
* resistor and a MIM capacitor, then a kit buffer that squares the slow edge.

.subckt gap_delay mclk mclk_late vdd vss
xdrive mclk vss vss vdd vdd drive junction_sky130_fd_sc_hd__buf_1
* 16 um of 0.35 um high-resistance poly, about 16 kOhm, into 0.2 pF, a time constant
* near 3.5 ns. At the process corners the resistor moves by about 15% and the MIM by
* 11.5%, far less than a chain of kit delay cells does.
xres drive slow vss sky130_fd_pr__res_high_po w=0.35 l=16
xcap slow vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsquare slow vss vss vdd vdd mclk_late junction_sky130_fd_sc_hd__buf_2
* estimated wire load until layout
cwire slow vss 2f
.ends gap_delay
