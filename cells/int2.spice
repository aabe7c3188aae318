* Second integrator: samples v1 on Cs2 in P3 and integrates it with DAC2 onto Cint2 in P4.
* Side P: Cs2 from v1p, its right plate to OTA2 inn, Cint2 from that node to outp.

.subckt int2 inp inn outp outn p3 p3e p4 clr cr2 cs2 dac2_h dac2_l
+ vcm vrefp vrefn ib2 vdd vss

* CONTROL COMPLEMENTS
xinv_p3 p3 p3_b vdd vss inverter wn=0.5
xinv_p3e p3e p3e_b vdd vss inverter wn=0.5
xinv_p4 p4 p4_b vdd vss inverter wn=0.5
xinv_clr clr clr_b vdd vss inverter wn=0.5

* OTA2 AND ITS CMFB
xota sum_n sum_p outp outn cmc cmref ib2 vdd vss ota scale=0.25
xcmfb outp outn cmc cmref vcm cr2 cs2 vdd vss cmfb

* FEEDBACK DAC, sharing the right plates of Cs2
xdac right_p right_n dac2_h dac2_l vrefp vrefn vdd vss dac2

* SIDE P
xsample_p inp left_p p3 p3_b vdd vss tgate wn=2
xpark_p left_p vcm p4 p4_b vdd vss tgate wn=2
* Cs2 2 pF, left (bottom) plate driven
xcs_p right_p left_p sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* bottom-plate sampling: the right plate opens first, on p3e
xreset_p right_p vcm p3e p3e_b vdd vss tgate wn=1
xshare_p right_p sum_p p4 p4_b vdd vss tgate wn=2
* Cint2 4 pF, bottom plate on the OTA output
xcint_p sum_p outp sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xclear_p sum_p outp clr clr_b vdd vss tgate wn=1

* SIDE N
xsample_n inn left_n p3 p3_b vdd vss tgate wn=2
xpark_n left_n vcm p4 p4_b vdd vss tgate wn=2
xcs_n right_n left_n sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xreset_n right_n vcm p3e p3e_b vdd vss tgate wn=1
xshare_n right_n sum_n p4 p4_b vdd vss tgate wn=2
xcint_n sum_n outn sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xclear_n sum_n outn clr clr_b vdd vss tgate wn=1

* ESTIMATED WIRE LOADS
* MIM bottom plates (2%) until layout exists
cbp_cs_p left_p vss 40f
cbp_cs_n left_n vss 40f
cbp_cint_p outp vss 80f
cbp_cint_n outn vss 80f
cw_sum_p sum_p vss 20f
cw_sum_n sum_n vss 20f
.ends int2
