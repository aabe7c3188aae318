* Second integrator: samples v1 on Cs2 in P3 and integrates it with DAC2 onto Cint2 in P4.
* Side P: Cs2 from v1p, its right plate to OTA2 inn, Cint2 from that node to outp.

.subckt int2 inp inn outp outn p3 p3e p4 clr cr2 cs2 dac2_h dac2_l
+ vcm vrefp vrefn ib2 vdd vss

* SWITCH DRIVERS
* Each phase is buffered here, which keeps the wide switch gates off the logic's
* phase lines; the first inverter gives the PMOS gates, the second the NMOS gates.
xinv_p3 p3 p3_b vdd vss inverter wn=2
xbuf_p3 p3_b p3_drive vdd vss inverter wn=2
xinv_p3e p3e p3e_b vdd vss inverter wn=2
xbuf_p3e p3e_b p3e_drive vdd vss inverter wn=2
xinv_p4 p4 p4_b vdd vss inverter wn=2
xbuf_p4 p4_b p4_drive vdd vss inverter wn=4
xinv_clr clr clr_b vdd vss inverter wn=1
xbuf_clr clr_b clr_drive vdd vss inverter wn=1

* OTA2 AND ITS CMFB
xota sum_n sum_p outp outn cmc cmref ib2 vdd vss ota scale=0.25
xcmfb outp outn cmc cmref vcm cr2 cs2 vdd vss cmfb

* FEEDBACK DAC, sharing the right plates of Cs2
xdac right_p right_n dac2_h dac2_l vrefp vrefn vdd vss dac2

* SIDE P
* Switches are sized for 2.5 times their slow-corner resistance (ss, 1.7 V, -40 C),
* where both devices pass 0.9 V near threshold and threshold mismatch moves them
* exponentially. Sample and reset, 24/48 um: 2 pF settles in the half of P3 before
* the right plate opens.
xsample_p inp left_p p3_drive p3_b vdd vss tgate wn=24
xpark_p left_p vcm p4_drive p4_b vdd vss tgate wn=24
* Cs2 2 pF, two 1 pF units, left (bottom) plates driven
xcs_p1 right_p left_p sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcs_p2 right_p left_p sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
* bottom-plate sampling: the right plate opens first, on p3e
xreset_p right_p vcm p3e_drive p3e_b vdd vss tgate wn=24
xshare_p right_p sum_p p4_drive p4_b vdd vss tgate wn=24
* Cint2 4 pF, four 1 pF units of the same size as Cs2's, bottom plates on the OTA output
xcint_p1 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcint_p2 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcint_p3 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcint_p4 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
* clear, 12/24 um: 4 pF back to zero within one P1 at the slow corner
xclear_p sum_p outp clr_drive clr_b vdd vss tgate wn=12

* SIDE N
xsample_n inn left_n p3_drive p3_b vdd vss tgate wn=24
xpark_n left_n vcm p4_drive p4_b vdd vss tgate wn=24
xcs_n1 right_n left_n sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcs_n2 right_n left_n sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xreset_n right_n vcm p3e_drive p3e_b vdd vss tgate wn=24
xshare_n right_n sum_n p4_drive p4_b vdd vss tgate wn=24
xcint_n1 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcint_n2 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcint_n3 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcint_n4 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xclear_n sum_n outn clr_drive clr_b vdd vss tgate wn=12

* ESTIMATED WIRE LOADS
* MIM bottom plates, 20 fF (2%) a unit, until layout exists
cbp_cs_p left_p vss 40f
cbp_cs_n left_n vss 40f
cbp_cint_p outp vss 80f
cbp_cint_n outn vss 80f
cw_sum_p sum_p vss 20f
cw_sum_n sum_n vss 20f
.ends int2
