* Switched-capacitor common-mode feedback for the folded-cascode OTA.

.subckt cmfb outp outn cmc cmref vcm rf rs vdd vss

* CONTROL COMPLEMENTS
xinv_rf_n rf_b rf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_rf_p rf_b rf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_rs_n rs_b rs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_rs_p rs_b rs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AVERAGING CAPACITORS
* 0.55 pF each, above five times Cr after the perimeter term, so a refresh moves cmc by under a sixth of its error
xavg_p cmc outp sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xavg_n cmc outn sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5

* REFRESH CAPACITORS
xref_p top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xref_n top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* REFRESH SWITCHES
xset_bot_p_n bot_p rs vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_bot_p_p bot_p rs_b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_top_p_n top_p rs cmref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_top_p_p top_p rs_b cmref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xput_bot_p_n bot_p rf outp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xput_bot_p_p bot_p rf_b outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xput_top_p_n top_p rf cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xput_top_p_p top_p rf_b cmc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_bot_n_n bot_n rs vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_bot_n_p bot_n rs_b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_top_n_n top_n rs cmref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_top_n_p top_n rs_b cmref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xput_bot_n_n bot_n rf outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xput_bot_n_p bot_n rf_b outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xput_top_n_n top_n rf cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xput_top_n_p top_n rf_b cmc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOADS
* MIM bottom plates (2% of each capacitor) until layout exists
cbp_avg_p outp vss 11f
cbp_avg_n outn vss 11f
cbp_ref_p bot_p vss 2f
cbp_ref_n bot_n vss 2f

.ends cmfb
