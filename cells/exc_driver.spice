.subckt exc_driver p1 exc excb vrefp vrefn vdd vss

* PHASE INVERSION
xinv_n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT LEGS
xexc p1 exc vrefp vrefn vdd vss exc_leg
xexcb p1b excb vrefp vrefn vdd vss exc_leg

.ends exc_driver


.subckt exc_leg low out vrefp vrefn vdd vss

* NMOS GATE, RISES ONLY ONCE THE PMOS GATE IS HIGH
xnand_n1 nand_out low nand_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_n2 nand_mid gate_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_p1 nand_out low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_p2 nand_out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_nn gate_n nand_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_np gate_n nand_out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS GATE, FALLS ONLY ONCE THE NMOS GATE IS LOW
* Strong NMOS and weak PMOS put the gate_n threshold low, so the output PMOS
* turns on only after the output NMOS has stopped conducting from vrefn.
xnor_n1 nor_out low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_n2 nor_out gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_p1 nor_mid low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_p2 nor_out gate_n nor_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_pn gate_p nor_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_pp gate_p nor_out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT SWITCHES
* 60 pF settles to 0.01% in about 30 ns at the slow corner
xsw_p out gate_p vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw_n out gate_n vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends exc_leg
