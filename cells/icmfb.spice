* Input common-mode loop: holds the mean of the summing nodes at its value at the end of P1.

.subckt icmfb sp sn icm vcm p1 ib vdd vss

* CONTROL COMPLEMENT
xinv_p1_n p1_b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_p1_p p1_b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSE CAPACITORS
xsense_p sense sp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xsense_n sense sn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81

* AUTOZERO
* NMOS only, because at 1.7 V and -40 C neither device of a gate passes 0.9 V well and
* the PMOS would add only unbalanced charge. The half-size dummies take back most of the
* charge. The reference input is sampled the same way onto a matched node, so what the
* dummies leave lands on both inputs and cancels in the pair.
xzero sense p1 icm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xzero_dummy sense p1_b sense vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref_switch ref p1 vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref_dummy ref p1_b ref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref_hold ref vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* BIAS
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FIRST STAGE
* 8 uA tail, pair near moderate inversion to keep the slew rate up in P1, when icm
* returns by up to 0.4 V. The mirror matches the output PMOS at 4 uA.
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_sense mirror sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_ref first ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.5 ad=1.914 as=1.914 pd=13.78 ps=13.78
xload first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.5 ad=1.914 as=1.914 pd=13.78 ps=13.78

* OUTPUT STAGE
* 40 uA class A. The sink sets the slew rate into the Cicm pair when icm falls, about
* 2.5 V/us, and icm must reach 0.5 V at the fast corner.
xdrive icm first vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=0.5 ad=19.14 as=19.14 pd=132.58 ps=132.58
xsink icm ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* COMPENSATION
* The P1 loop has unity feedback and the P2 loop about 0.12 through the sense and Cicm
* dividers, so Cx joins Cc in P1 only and both loops cross near 1.1 to 1.4 MHz.
xcc first icm sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
xcx_switch first p1 cx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cx 6 pF as four units of 27.3 um, within the largest MIM drawn
xcx1 cx icm sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcx2 cx icm sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcx3 cx icm sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcx4 cx icm sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3

* ESTIMATED WIRE LOADS
* MIM bottom plates (2% of each capacitor) until layout exists
cbp_sense_p sp vss 10f
cbp_sense_n sn vss 10f
cbp_comp icm vss 138f

.ends icmfb
