* CATRAC top level: second-order one-bit delta-sigma capacitance readout.

.subckt catrac vdd vss inp inn exc vrefp vrefn vcm mclk rst_n range1 range0 trim3 trim2 trim1 trim0 dout dstb

* LOGIC
xgap mclk mclk_late vdd vss gap_delay
xlogic mclk mclk_late rst_n range0 range1 d p1 p1e p2 p3 p3e p4 pexc dac1_h dac1_l dac1w_h dac1w_l
+ dac2_h dac2_l wide clr cr1 cs1 cr2 cs2 dout dstb vdd vss catrac_logic

* BIAS
xbias ib1 ib2 ib3 vdd vss bias

* SIGNAL PATH
xfrontend inp inn v1p v1n excb p1 p1e wide clr cr1 cs1 dac1_h dac1_l dac1w_h dac1w_l
+ trim0 trim1 trim2 trim3 vcm vrefp vrefn ib1 ib3 vdd vss frontend
xint2 v1p v1n v2p v2n p3 p3e p4 clr cr2 cs2 dac2_h dac2_l vcm vrefp vrefn ib2 vdd vss int2
* d = 1 when v2 is negative, which the DACs answer with a positive step
xcomparator v2n v2p p1 d d_b vdd vss comparator

* EXCITATION
xexc pexc exc excb vrefp vrefn vdd vss exc_driver

* ESTIMATED WIRE LOADS
* phase lines run the length of the front end
cw_mclk_late mclk_late vss 10f
cw_p1 p1 vss 60f
cw_p1e p1e vss 40f
cw_p2 p2 vss 10f
cw_pexc pexc vss 20f
cw_p3 p3 vss 30f
cw_p3e p3e vss 20f
cw_p4 p4 vss 30f
cw_dac1_h dac1_h vss 60f
cw_dac1_l dac1_l vss 60f
cw_dac1w_h dac1w_h vss 60f
cw_dac1w_l dac1w_l vss 60f
cw_dac2_h dac2_h vss 20f
cw_dac2_l dac2_l vss 20f
cw_wide wide vss 30f
cw_clr clr vss 30f
cw_cmfb1 cr1 vss 20f
cw_cmfb1s cs1 vss 20f
cw_cmfb2 cr2 vss 20f
cw_cmfb2s cs2 vss 20f
cw_v1p v1p vss 50f
cw_v1n v1n vss 50f
cw_v2p v2p vss 20f
cw_v2n v2n vss 20f
cw_d d vss 10f
.ends catrac
