.subckt bias ib1 ib2 ib3 vdd vss

* CONSTANT-GM CORE
* moderate inversion, K = 8, about 4 uA a branch
xcore_n1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcore_n2 pb nb src vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcore_r src vss vss sky130_fd_pr__res_high_po w=0.35 l=18
xcore_p1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcore_p2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* VGS OVER R LOOP
* The core alone moves by -26% and +37% over the corners, because its current
* goes as T/R. Vgs/R follows R and stays within 4%, so every output takes about
* 4 uA from the core and 6 uA from this loop.
xvgs_n3 vx vy vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xvgs_n4 pc vx vy vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xvgs_r vy vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* Wide PMOS in weak inversion keep pc about 35 mV above vy at 1.7 V and -40 C.
xvgs_p3 vx pc vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xvgs_p4 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58

* START-UP
* Long devices keep the kick to a few uA. A stronger kick dragged pc below vy
* at the slow corner and held the loop in a false state.
xsu_up1 pull vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_up2 kick vss pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_core pb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_vgs pc kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* kick is released only when both loops conduct
xsu_off1 kick nb stack vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsu_off2 stack vy vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* OUTPUTS
xout1_core ib1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout1_vgs ib1 pc vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xout2_core ib2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout2_vgs ib2 pc vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xout3_core ib3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout3_vgs ib3 pc vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58

.ends bias
