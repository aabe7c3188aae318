* Ideal front end for the noise conversion cases: one side of the CDS integrator with a
* 58 pF summing node, Ch 30 pF, Cint1 6 pF, switches of 10 Ohm and 10 TOhm and an
* inverting VCVS of gain 1e5 with 1 MOhm output resistance. test adds a voltage at the
* OTA input.

* The switches are conductances set by their control, since ngspice's own switch
* keeps its initial off state in an AC analysis.
.subckt ideal_switch a b on
bswitch a b i = v(a,b)*(v(on) > 0.9 ? 0.1 : 1e-13)
.ends ideal_switch

.subckt ideal_side sum gate out vcm exc excb reset zero isolate test
* summing node, 58.00 pF without Cint1
csensor sum exc 18.92p
cwire sum 0 10p
ccomp sum excb 18.92p
cicm sum 0 9p
cdac sum 0 1.16p
chold gate sum 30p
cint sum int 6p
xreset sum vcm reset ideal_switch
xzero gate out zero ideal_switch
xisolate int out isolate ideal_switch
vtest input gate 0
etest input_shifted input test 0 1
eota drive vcm vcm input_shifted 1e5
rout drive out 1meg
cout out 0 1p
.ends ideal_side

vcm vcm 0 0.9
vexc exc 0 0.15
vexcb excb 0 1.65
vlow low 0 0
vhigh high 0 1.8

* SWITCHED COPY
* reset opens at 0.5 us, the autozero at 1.0 us, Cint1 joins at 1.05 us; the test
* voltage is 1 mV on side p from 0.6 us, after the reset opens, to 1.1 us.
vreset reset 0 pwl(0 1.8 0.5u 1.8 0.501u 0)
vzero zero 0 pwl(0 1.8 1u 1.8 1.001u 0)
visolate isolate 0 pwl(0 0 1.05u 0 1.051u 1.8)
vtest_p test_p 0 pwl(0 0 0.6u 0 0.601u 1m 1.1u 1m 1.101u 0)
xswitched_p sp gp op vcm exc excb reset zero isolate test_p ideal_side
xswitched_n sn gn on vcm exc excb reset zero isolate low ideal_side

* STATIC P2 COPY
xstatic_p s2p g2p o2p vcm exc excb low low high low ideal_side
xstatic_n s2n g2n o2n vcm exc excb low low high low ideal_side
rdc_sp s2p vcm 1e12
rdc_sn s2n vcm 1e12
rdc_gp g2p o2p 1e15
rdc_gn g2n o2n 1e15
icharge_out o2n o2p dc 0 ac 0
icharge_in s2n s2p dc 0 ac 0
