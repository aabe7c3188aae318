* One DAC1 unit with its share of the gain trim: a MIM capacitor whose bottom plate an
* inverter between the reference pins drives, and four trim capacitors on the same top
* plate whose drivers swing only while their trim rail is raised.

.subckt dac1_unit top gate rail0 rail1 rail2 rail3 clear0 clear1 clear2 clear3 vrefp vrefn vdd vss
* gate low puts the bottom plates on vrefp and the rails, high on vrefn
xsw_p bottom gate vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_n bottom gate vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10.11 um is 211 fF, 0.845 of a 0.25 pF unit
xcap top bottom sky130_fd_pr__cap_mim_m3_1 w=10.11 l=10.11

* TRIM
* A 2.29 um trim unit is 12 fF, 4.8% of a full unit. Bit 0 swings from VCM, half the
* reference swing, which makes a 2.4% step; bits 1 to 3 swing the full references
* with 1, 2 and 4 units. The MIM corners move these unit sizes by +16% and -13%,
* because their perimeter counts, and the range of -15.5% to +20% at tt covers just
* that, so a unit drawn 5% off takes a code at one end at slow or fast. A rail at
* VREFN leaves its capacitors still.
* The driver pfet cannot pass VREFN, so a clear bit's plate would float while the gate
* is low, follow the summing-node dip at the P2 edge below ground, and lose charge to
* the nfet and its junction. A small nfet on the clear line holds it on VREFN.
* bit 0 passes VCM, where a pfet with its well on VDD hardly conducts at slow, so its
* well sits on rail 0
xtrim_p0 trim0 gate rail0 rail0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_n0 trim0 gate vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrim_c0 top trim0 sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
xhold0 trim0 clear0 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrim_p1 trim1 gate rail1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrim_n1 trim1 gate vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrim_c1 top trim1 sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
xhold1 trim1 clear1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrim_p2 trim2 gate rail2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrim_n2 trim2 gate vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrim_c2_1 top trim2 sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
xtrim_c2_2 top trim2 sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
xhold2 trim2 clear2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrim_p3 trim3 gate rail3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtrim_n3 trim3 gate vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrim_c3_1 top trim3 sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
xtrim_c3_2 top trim3 sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
xtrim_c3_3 top trim3 sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
xtrim_c3_4 top trim3 sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
xhold3 trim3 clear3 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
cwire bottom vss 5f
cwire_trim trim3 vss 1f
.ends dac1_unit
