* Fully differential folded-cascode OTA with NMOS inputs, shared by OTA1 and OTA2.

.subckt ota inp inn outp outn cmc cmref ib vdd vss params: scale=1

* BIAS CHAIN
* fixed size at every scale, about 37 uA from vdd besides the 10 uA into ib
xbias_n ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_p_sink vbp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the PMOS diode sits under its own cascode so that its drain matches the folding nodes
xbias_p bias_x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_p_cas vbp vbpc bias_x vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* starved diodes set the cascode gates, leaving 0.25 to 0.5 V across sources and sinks
xbias_pc_sink vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The PMOS diode is 2/4: at 1/4 it pulled vbpc to 0.09 V at ff, 1.7 V, 105 C, which
* left the PMOS cascodes in triode at the high output and the gain at 53 dB.
xbias_pc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_nc_src vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_nc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CMREF REPLICA
* A sixteenth of one branch: the source current less half the tail current flows in a
* cascoded sink replica, so cmref is the cmc level that balances the real branches.
* The sink replica is W=4 L=7 rather than W=1 L=2 to stay clear of the narrow-width shift.
xrep_src rep_fold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
xrep_pcas cmref vbpc rep_fold vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep_tail cmref ib vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xrep_ncas cmref vbnc rep_sink vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_sink rep_sink cmref vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* wide pair near weak inversion keeps gm above 1 mS and the tail out of deep triode at 0.8 V;
* 128/1 for flicker after CDS (256/1 slowed P2 settling at the slow corner)
* tail 170 uA at scale 1: the extra 30 uA buys back the P2 speed that the pair's gate area costs
xin_p fold_n inp tail vss sky130_fd_pr__nfet_01v8 w={128*scale} l=1 ad={37.12*scale} as={37.12*scale} pd={2*(128*scale+0.29)} ps={2*(128*scale+0.29)}
xin_n fold_p inn tail vss sky130_fd_pr__nfet_01v8 w={128*scale} l=1 ad={37.12*scale} as={37.12*scale} pd={2*(128*scale+0.29)} ps={2*(128*scale+0.29)}
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w={136*scale} l=1 ad={39.44*scale} as={39.44*scale} pd={2*(136*scale+0.29)} ps={2*(136*scale+0.29)}

* FOLDED BRANCHES
* sources carry 125 uA at scale 1, leaving about 40 uA in each cascode branch
xsrc_p fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w={100*scale} l=1 ad={29*scale} as={29*scale} pd={2*(100*scale+0.29)} ps={2*(100*scale+0.29)}
xsrc_n fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w={100*scale} l=1 ad={29*scale} as={29*scale} pd={2*(100*scale+0.29)} ps={2*(100*scale+0.29)}
xpcas_p outp vbpc fold_p vdd sky130_fd_pr__pfet_01v8 w={48*scale} l=1 ad={13.92*scale} as={13.92*scale} pd={2*(48*scale+0.29)} ps={2*(48*scale+0.29)}
xpcas_n outn vbpc fold_n vdd sky130_fd_pr__pfet_01v8 w={48*scale} l=1 ad={13.92*scale} as={13.92*scale} pd={2*(48*scale+0.29)} ps={2*(48*scale+0.29)}
xncas_p outp vbnc sink_p vss sky130_fd_pr__nfet_01v8 w={16*scale} l=1 ad={4.64*scale} as={4.64*scale} pd={2*(16*scale+0.29)} ps={2*(16*scale+0.29)}
xncas_n outn vbnc sink_n vss sky130_fd_pr__nfet_01v8 w={16*scale} l=1 ad={4.64*scale} as={4.64*scale} pd={2*(16*scale+0.29)} ps={2*(16*scale+0.29)}
* common-mode control acts on the sinks, long for output resistance
xsink_p sink_p cmc vss vss sky130_fd_pr__nfet_01v8 w={16*scale} l=2 ad={4.64*scale} as={4.64*scale} pd={2*(16*scale+0.29)} ps={2*(16*scale+0.29)}
xsink_n sink_n cmc vss vss sky130_fd_pr__nfet_01v8 w={16*scale} l=2 ad={4.64*scale} as={4.64*scale} pd={2*(16*scale+0.29)} ps={2*(16*scale+0.29)}

.ends ota
