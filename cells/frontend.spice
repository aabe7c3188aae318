* CDS front-end integrator with its OTA, CMFB, input common-mode loop and DAC1.
* Side P: INP -> Ch -> OTA inn, Cint1 from INP to outp. Side N mirrors it.

.subckt frontend inp inn outp outn excb p1 p1e wide clr cr1 cs1 dac1_h dac1_l dac1w_h dac1w_l
+ trim0 trim1 trim2 trim3 vcm vrefp vrefn ib1 ib3 vdd vss

* CONTROL COMPLEMENTS
* The logic's lines are buffered here, which keeps the wide switches' gates off them.
* The last P1 stages are strong so that the isolation switches open and close in step
* with the autozero switches.
xinv_p1 p1 p1_n vdd vss inverter wn=2
xbuf_p1 p1_n p1_buf vdd vss inverter wn=8
xinv_p1_drive p1_buf p1_b vdd vss inverter wn=32
xbuf_p1_drive p1_b p1_drive vdd vss inverter wn=32
xinv_p1e p1e p1e_n vdd vss inverter wn=2
xbuf_p1e p1e_n p1e_drive vdd vss inverter wn=8
xinv_p1e_drive p1e_drive p1e_b vdd vss inverter wn=8
xinv_wide wide wide_n vdd vss inverter wn=2
xbuf_wide wide_n wide_drive vdd vss inverter wn=8
xinv_wide_drive wide_drive wide_b vdd vss inverter wn=8
xinv_clr clr clr_n vdd vss inverter wn=2
xbuf_clr clr_n clr_drive vdd vss inverter wn=8
xinv_clr_drive clr_drive clr_b vdd vss inverter wn=8

* OTA1 AND ITS CMFB
xota g_p g_n outp outn cmc cmref ib1 vdd vss ota scale=1
xcmfb outp outn cmc cmref vcm cr1 cs1 vdd vss cmfb

* OTA1 LOAD IN P1
* About 36 pF per side on the outputs in P1 only, 22 units of 30 um, to narrow the
* autozero loop's noise bandwidth. Its driver follows p1_drive, so the load leaves
* after the autozero has sampled.
xinv_load p1_drive load_off vdd vss inverter wn=4
xbuf_load load_off load_on vdd vss inverter wn=4
xswitch_load_p outp load_p load_on load_off vdd vss tgate wn=60
xswitch_load_n outn load_n load_on load_off vdd vss tgate wn=60
xload_p1 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p2 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p3 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p4 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p5 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p6 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p7 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p8 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p9 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p10 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p11 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p12 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p13 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p14 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p15 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p16 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p17 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p18 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p19 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p20 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p21 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_p22 load_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n1 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n2 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n3 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n4 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n5 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n6 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n7 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n8 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n9 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n10 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n11 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n12 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n13 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n14 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n15 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n16 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n17 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n18 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n19 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n20 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n21 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xload_n22 load_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* INPUT COMMON-MODE LOOP
xicmfb inp inn icm vcm p1 ib3 vdd vss icmfb
* Cicm 9 pF per side, matched pair: 3 pF would need 1.1 V of drive for the 3.3 pC
* that the MIM corners leave, and icm swings only about 0.5 V at the fast corner.
* Every capacitor here is made of units of at most 30 um, as the MIM generator draws
* them: 27.23 um is 1.5 pF, 24.16 um is 1.18 pF.
xcicm_p_1 inp icm sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xcicm_p_2 inp icm sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xcicm_p_3 inp icm sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xcicm_p_4 inp icm sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xcicm_p_5 inp icm sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xcicm_p_6 inp icm sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xcicm_n_1 inn icm sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xcicm_n_2 inn icm sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xcicm_n_3 inn icm sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xcicm_n_4 inn icm sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xcicm_n_5 inn icm sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xcicm_n_6 inn icm sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
cbp_icm icm vss 360f

* FEEDBACK DAC
xdac inp inn dac1_h dac1_l dac1w_h dac1w_l trim0 trim1 trim2 trim3 vrefp vrefn vcm vdd vss dac1

* SIDE P
* reset 300/600 um: about 0.5 kOhm at the slow corner against some 88 pF, so the summing
* node is back at VCM well within the half of P1 before P1e falls; its charge and noise
* are frozen on Ch and cancel
xreset_p inp vcm p1e_drive p1e_b vdd vss tgate wn=60 copies=5
* Ch 30 pF, twenty 1.5 pF units; gate side on the top plate. Matched capacitors are
* separate units so that each draws its own mismatch.
xhold_p1_1 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p1_2 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p1_3 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p1_4 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p2_1 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p2_2 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p2_3 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p2_4 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p3_1 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p3_2 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p3_3 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p3_4 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p4_1 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p4_2 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p4_3 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p4_4 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p5_1 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p5_2 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p5_3 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_p5_4 g_n inp sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
* autozero switch under 2 kOhm at the slow corner, where both devices pass 0.9 V
* near threshold; it sits inside the unity-gain loop. 90/180 um is 1.67 kOhm there
* (ss, 1.7 V, -40 C), where 75/150 um was 2.0.
xzero_p g_n outp p1_drive p1_b vdd vss tgate wn=90
* Cint1 in four 6 pF units of four 1.5 pF each: unit 1 always, units 2 to 4 joined on
* the output side in the wide range.
* In the narrow range their output plates float, so they add only their bottom-plate
* parasitic to the summing node; the clear on a range change sets them again.
xint_p_1 inp int_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xint_p_2 inp int_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xint_p_3 inp int_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xint_p_4 inp int_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_p2_1 inp intw_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_p2_2 inp intw_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_p2_3 inp intw_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_p2_4 inp intw_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_p3_1 inp intw_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_p3_2 inp intw_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_p3_3 inp intw_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_p3_4 inp intw_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_p4_1 inp intw_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_p4_2 inp intw_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_p4_3 inp intw_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_p4_4 inp intw_p sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
* The range and isolation switches carry the common-mode current of Cint1 while the
* input common-mode loop settles in P2. A tgate with its PMOS on the vdd well is several
* kOhm at the slow corner near 1 V, where v1's high side sits, and the unequal drops of
* the two sides then settle v1 at that loop's pace. The range switch is therefore
* 480/960 um; it only moves on a range change, so its size costs no charge per cycle.
* Its PMOS stays on the vdd well: in the narrow range the plates of units 2 to 4
* float, and a well tied to int_p would clamp them through the drain junction, which
* conducts at 105 C.
xrange_p intw_p int_p wide_drive wide_b vdd vss tgate wn=60 copies=8
* Isolation opens in P1 so Cint1 holds the state while the OTA autozeroes. In P1 the
* held plate sits up to 0.16 V above the output and forward-biases the PMOS drain into
* its well, which at 105 C moves the held state by about 0.3% of v1 over the phase.
xhold_out_p int_p outp p1_b p1_drive vdd vss tgate_well wn=60 copies=2
* The clear has one P1 after a range change to bring about 24 pF to VCM: 60/120 um is
* about 2.5 kOhm at the slow corner, a time constant of 0.15 us even at 2.5 times that.
xclear_p int_p vcm clr_drive clr_b vdd vss tgate wn=60
* Ccomp 18.92 pF, sixteen 1.18 pF units, bottom plate driven by EXCB
xcomp_p1_1 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p1_2 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p1_3 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p1_4 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p2_1 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p2_2 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p2_3 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p2_4 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p3_1 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p3_2 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p3_3 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p3_4 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p4_1 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p4_2 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p4_3 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_p4_4 inp excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16

* SIDE N
xreset_n inn vcm p1e_drive p1e_b vdd vss tgate wn=60 copies=5
xhold_n1_1 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n1_2 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n1_3 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n1_4 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n2_1 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n2_2 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n2_3 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n2_4 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n3_1 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n3_2 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n3_3 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n3_4 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n4_1 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n4_2 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n4_3 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n4_4 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n5_1 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n5_2 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n5_3 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xhold_n5_4 g_p inn sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xzero_n g_p outn p1_drive p1_b vdd vss tgate wn=90
xint_n_1 inn int_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xint_n_2 inn int_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xint_n_3 inn int_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xint_n_4 inn int_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_n2_1 inn intw_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_n2_2 inn intw_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_n2_3 inn intw_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_n2_4 inn intw_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_n3_1 inn intw_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_n3_2 inn intw_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_n3_3 inn intw_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_n3_4 inn intw_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_n4_1 inn intw_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_n4_2 inn intw_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_n4_3 inn intw_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xintw_n4_4 inn intw_n sky130_fd_pr__cap_mim_m3_1 w=27.23 l=27.23
xrange_n intw_n int_n wide_drive wide_b vdd vss tgate wn=60 copies=8
xhold_out_n int_n outn p1_b p1_drive vdd vss tgate_well wn=60 copies=2
xclear_n int_n vcm clr_drive clr_b vdd vss tgate wn=60
xcomp_n1_1 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n1_2 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n1_3 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n1_4 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n2_1 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n2_2 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n2_3 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n2_4 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n3_1 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n3_2 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n3_3 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n3_4 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n4_1 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n4_2 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n4_3 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16
xcomp_n4_4 inn excb sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16

* ESTIMATED WIRE LOADS
* MIM bottom plates (2% of each capacitor) until layout exists
cbp_hold_p inp vss 600f
cbp_hold_n inn vss 600f
cbp_int_p int_p vss 120f
cbp_int_n int_n vss 120f
cbp_intw_p intw_p vss 360f
cbp_intw_n intw_n vss 360f
cbp_comp excb vss 760f
* n-wells of the isolation PMOS
cwell_outp outp vss 80f
cwell_outn outn vss 80f
* gate and output routing
cw_gp g_p vss 50f
cw_gn g_n vss 50f
cw_outp outp vss 100f
cw_outn outn vss 100f
.ends frontend
