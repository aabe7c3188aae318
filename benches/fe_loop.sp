Front-end loop stability: OTA1 differential, CMFB1 and ICMFB loops in P1 and P2
.include $ROOT/cells/switch.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/cmfb.spice
.include $ROOT/cells/icmfb.spice
.include $ROOT/cells/bias.spice

.param vdd=1.8
* OTA1 autozero switch, as a tgate width. It must match the front end. A tgate of
* wn=5 is 50 kOhm at the slow corner when it passes 0.9 V, and leaves 32 degrees.
.param az_wn=90
* ICMFB switch widths, copied from the cell for its P1 loop, which is opened outside it
.param zero_wn=20 cx_wn=2
vsupply vdd 0 {vdd}

* LOOP PROBES
* Every loop is broken by a series voltage probe and a shunt current probe (Tian),
* both driven from vdrive and idrive, which the control block switches in turn.
* Probes whose gain is 0 are transparent, so each copy opens one loop only.
vdrive vdrive 0 dc 0 ac 1
vidrive idrive 0 dc 0 ac 0

* OUTSIDE COPIES OF THE ICMFB SWITCHES
.subckt nmos_switch a b on vdd vss params: wn=1
xn a on b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nmos_switch

* FRONT END
* Both sides of the front end in one phase, switches held by DC gate levels.
* az=1 is P1 (reset and autozero closed, Cint1 isolated), az=0 is P2.
* Inductors of 1 GH give the DC levels that the switched circuit holds as charge.
.subckt fe vdd vdrive idrive params: az=0 wide=0 refresh=0 outside=0 pd=0 pc=0 pi=0 pz=0

* sources with the output impedance of their drivers
vcm_s vcm_i 0 0.9
rcm vcm_i vcm 50
vexc_s exc_i 0 {0.15 + 1.5*(1-az)}
rexc exc_i exc 100
vexcb_s excb_i 0 {1.65 - 1.5*(1-az)}
rexcb excb_i excb 100
vdac_s dac_i 0 1.65
rdac dac_i dacref 100
* the real bias block, its OTA2 output loaded by an OTA2 bias input
xbias ib1 ib2 ib3 vdd 0 bias
xota2 vcm vcm ota2_p ota2_n ota2_ref ota2_ref ib2 vdd 0 ota scale=0.25
rota2_p ota2_p vcm 100k
rota2_n ota2_n vcm 100k

* phase levels and their complements
vp1 p1 0 {az*vdd}
vp1b p1_b 0 {(1-az)*vdd}
vwide wide 0 {wide*vdd}
vwideb wide_b 0 {(1-wide)*vdd}
vrf rf 0 {refresh*vdd}
vrs rs 0 0
vzero zero_in 0 {az*(1-outside)*vdd}
vzx zx 0 {outside*vdd}

* OTA1 with CMFB1
xota gb_n gb_p outp outn cmc_b cmref ib1 vdd 0 ota scale=1
xcmfb outp outn cmc_a cmref vcm rf rs vdd 0 cmfb
* the servo stands in for the level that the switched-capacitor CMFB holds on Cc
bcm cm_dc 0 v = max(0, min(1.2, v(cmref) + (v(outp)+v(outn))/2 - 0.9))
lcm cm_dc cmc_a 1g
cw_outp outp 0 0.2p
cw_outn outn 0 0.2p
* the OTA1 load of P1, 22 units of 30 um a side, as the front end has it
xswitch_load_p outp load_p p1 p1_b vdd 0 tgate wn=60
xswitch_load_n outn load_n p1 p1_b vdd 0 tgate wn=60
xload_p load_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
xload_n load_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
rload_p load_p vcm 1e12
rload_n load_n vcm 1e12

* ICMFB with its Cicm return pair, 9 pF per side
xicm sp sn icm_a vcm zero_in ib3 vdd 0 icmfb
* The amplifier inputs inside the cell are reached by their flattened node names.
* With the cell's own switches open they hold charge, so inductors give their levels.
lsense xicm.sense icm_a 1g
lref xicm.ref vcm 1g
xcicm_p sp icm_b sky130_fd_pr__cap_mim_m3_1 w=66.93 l=66.93
xcicm_n sn icm_b sky130_fd_pr__cap_mim_m3_1 w=66.93 l=66.93
cbp_icm icm_b 0 360f
* Copies of the ICMFB switches outside the cell, so that its P1 loop can be opened.
* The compensation switch must be closed in P1 as well, or the loop is tested with the
* P2 compensation only.
xzero_out icm_a zx_a zx vdd 0 nmos_switch wn={zero_wn}
xref_out xicm.ref vcm zx vdd 0 nmos_switch wn={zero_wn}
xcx_out xicm.first xicm.cx zx vdd 0 nmos_switch wn={cx_wn}

* SIDE P
csensor_p sp exc 18.92p
cwire_p sp 0 10p
xcomp_p sp excb sky130_fd_pr__cap_mim_m3_1 w=48.48 l=48.48 m=4
xdac_p sp dacref sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 m={1+3*wide}
xreset_p sp vcm p1 p1_b vdd 0 tgate wn=60 copies=5
xhold_p ga_p sp sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62 m=5
xzero_p ga_p outp p1 p1_b vdd 0 tgate wn={az_wn}
xint_p sp int_p sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62
xintw_p sp intw_p sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62 m=3
xrange_p intw_p int_p wide wide_b vdd 0 tgate wn=60 copies=8
* the unused units float in the narrow range; a 1 TOhm resistor gives them a DC level
rpark_p intw_p vcm 1e12
xhold_out_p int_p outp p1_b p1 vdd 0 tgate_well wn=60 copies=2
ls_p sp vcm 1g
lg_p ga_p outp 1g
lint_p int_p int_x_p 1g
rint_p int_x_p vcm {1e15 - az*(1e15 - 1)}
cw_gp ga_p 0 50f
* MIM bottom plates (2% of each capacitor), estimated wire load until layout exists
cbp_hold_p sp 0 600f
cbp_int_p int_p 0 120f
cbp_intw_p intw_p 0 360f
cbp_comp_p excb 0 380f
cbp_dac_p dacref 0 5f

* SIDE N
csensor_n sn exc 18.92p
cwire_n sn 0 10.5p
xcomp_n sn excb sky130_fd_pr__cap_mim_m3_1 w=48.48 l=48.48 m=4
xdac_n sn dacref sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 m={1+3*wide}
xreset_n sn vcm p1 p1_b vdd 0 tgate wn=60 copies=5
xhold_n ga_n sn sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62 m=5
xzero_n ga_n outn p1 p1_b vdd 0 tgate wn={az_wn}
xint_n sn int_n sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62
xintw_n sn intw_n sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62 m=3
xrange_n intw_n int_n wide wide_b vdd 0 tgate wn=60 copies=8
* the unused units float in the narrow range; a 1 TOhm resistor gives them a DC level
rpark_n intw_n vcm 1e12
xhold_out_n int_n outn p1_b p1 vdd 0 tgate_well wn=60 copies=2
ls_n sn vcm 1g
lg_n ga_n outn 1g
lint_n int_n int_x_n 1g
rint_n int_x_n vcm {1e15 - az*(1e15 - 1)}
cw_gn ga_n 0 50f
cbp_hold_n sn 0 600f
cbp_int_n int_n 0 120f
cbp_intw_n intw_n 0 360f
cbp_comp_n excb 0 380f

* PROBES
* differential: OTA1 gates, driven in antiphase on the two sides
vamm_dp ga_p da_p 0
edp gb_p da_p vdrive 0 {pd}
gdp 0 ga_p idrive 0 {pd}
vamm_dn ga_n da_n 0
edn gb_n da_n vdrive 0 {-pd}
gdn 0 ga_n idrive 0 {-pd}
* common mode: cmc between CMFB1 and the OTA1 sinks
vamm_c cmc_a ca 0
ec cmc_b ca vdrive 0 {pc}
gc 0 cmc_a idrive 0 {pc}
* ICMFB in P2: between its output and the Cicm pair
vamm_i icm_a ia 0
ei icm_b ia vdrive 0 {pi}
gi 0 icm_a idrive 0 {pi}
* ICMFB in P1: between the outside autozero switch and the amplifier input
vamm_z zx_a za 0
ez xicm.sense za vdrive 0 {pz}
gz 0 zx_a idrive 0 {pz}
.ends fe

* LOOPS UNDER TEST
xaz vdd vdrive idrive fe az=1 pd=1
xp2n vdd vdrive idrive fe az=0 wide=0 pd=1
xp2w vdd vdrive idrive fe az=0 wide=1 pd=1
xcmaz vdd vdrive idrive fe az=1 refresh=1 pc=1
xcmn vdd vdrive idrive fe az=0 wide=0 refresh=1 pc=1
xcmw vdd vdrive idrive fe az=0 wide=1 refresh=1 pc=1
xicmn vdd vdrive idrive fe az=0 wide=0 pi=1
xicmw vdd vdrive idrive fe az=0 wide=1 pi=1
xicmaz vdd vdrive idrive fe az=1 outside=1 pz=1

* starting point for the operating point of every copy
.nodeset v(xaz.outp)=0.9 v(xaz.outn)=0.9 v(xaz.cmc_a)=0.75 v(xaz.icm_a)=0.9 v(xaz.xicm.sense)=0.9
.nodeset v(xp2n.outp)=0.9 v(xp2n.outn)=0.9 v(xp2n.cmc_a)=0.75 v(xp2n.icm_a)=0.9 v(xp2n.xicm.sense)=0.9
.nodeset v(xp2w.outp)=0.9 v(xp2w.outn)=0.9 v(xp2w.cmc_a)=0.75 v(xp2w.icm_a)=0.9 v(xp2w.xicm.sense)=0.9
.nodeset v(xcmaz.outp)=0.9 v(xcmaz.outn)=0.9 v(xcmaz.cmc_a)=0.75 v(xcmaz.icm_a)=0.9 v(xcmaz.xicm.sense)=0.9
.nodeset v(xcmn.outp)=0.9 v(xcmn.outn)=0.9 v(xcmn.cmc_a)=0.75 v(xcmn.icm_a)=0.9 v(xcmn.xicm.sense)=0.9
.nodeset v(xcmw.outp)=0.9 v(xcmw.outn)=0.9 v(xcmw.cmc_a)=0.75 v(xcmw.icm_a)=0.9 v(xcmw.xicm.sense)=0.9
.nodeset v(xicmn.outp)=0.9 v(xicmn.outn)=0.9 v(xicmn.cmc_a)=0.75 v(xicmn.icm_a)=0.9 v(xicmn.xicm.sense)=0.9
.nodeset v(xicmw.outp)=0.9 v(xicmw.outn)=0.9 v(xicmw.cmc_a)=0.75 v(xicmw.icm_a)=0.9 v(xicmw.xicm.sense)=0.9
.nodeset v(xicmaz.outp)=0.9 v(xicmaz.outn)=0.9 v(xicmaz.cmc_a)=0.75 v(xicmaz.icm_a)=0.9 v(xicmaz.xicm.sense)=0.9

.control
set num_threads=1
op

* voltage injection
ac dec 40 100 10g
let tv_az = -(v(xaz.ga_p) - v(xaz.ga_n))/(v(xaz.gb_p) - v(xaz.gb_n))
let tv_p2n = -(v(xp2n.ga_p) - v(xp2n.ga_n))/(v(xp2n.gb_p) - v(xp2n.gb_n))
let tv_p2w = -(v(xp2w.ga_p) - v(xp2w.ga_n))/(v(xp2w.gb_p) - v(xp2w.gb_n))
let tv_cmaz = -v(xcmaz.cmc_a)/v(xcmaz.cmc_b)
let tv_cmn = -v(xcmn.cmc_a)/v(xcmn.cmc_b)
let tv_cmw = -v(xcmw.cmc_a)/v(xcmw.cmc_b)
let tv_icmn = -v(xicmn.icm_a)/v(xicmn.icm_b)
let tv_icmw = -v(xicmw.icm_a)/v(xicmw.icm_b)
let tv_icmaz = -v(xicmaz.zx_a)/v(xicmaz.xicm.sense)

* current injection
alter vdrive ac = 0
alter vidrive ac = 1
ac dec 40 100 10g
let id_az = i(v.xaz.vamm_dp) - i(v.xaz.vamm_dn)
let id_p2n = i(v.xp2n.vamm_dp) - i(v.xp2n.vamm_dn)
let id_p2w = i(v.xp2w.vamm_dp) - i(v.xp2w.vamm_dn)
let ti_az = (2 - id_az)/id_az
let ti_p2n = (2 - id_p2n)/id_p2n
let ti_p2w = (2 - id_p2w)/id_p2w
let ti_cmaz = (1 - i(v.xcmaz.vamm_c))/i(v.xcmaz.vamm_c)
let ti_cmn = (1 - i(v.xcmn.vamm_c))/i(v.xcmn.vamm_c)
let ti_cmw = (1 - i(v.xcmw.vamm_c))/i(v.xcmw.vamm_c)
let ti_icmn = (1 - i(v.xicmn.vamm_i))/i(v.xicmn.vamm_i)
let ti_icmw = (1 - i(v.xicmw.vamm_i))/i(v.xicmw.vamm_i)
let ti_icmaz = (1 - i(v.xicmaz.vamm_z))/i(v.xicmaz.vamm_z)

* LOOP GAIN, MARGIN AND CROSSOVER
* Tian: T = (Tv Ti - 1)/(Tv + Ti + 2), in the shared margin lines
set loops = ( az p2n p2w cmaz cmn cmw icmn icmw icmaz )
foreach loop $loops
  let tv_{$loop} = ac1.tv_{$loop}
end
.endc
.include $ROOT/benches/loop_margin.spice

.control
* RESULTS
let pm_p2_narrow = pm_p2n
let pm_p2_wide = pm_p2w
let ugf_p2_narrow_mhz = ugf_p2n
let ugf_p2_wide_mhz = ugf_p2w
let ugf_az_mhz = ugf_az
let pm_cm = pm_cmaz
if pm_cmn < pm_cm
  let pm_cm = pm_cmn
end
if pm_cmw < pm_cm
  let pm_cm = pm_cmw
end
let pm_cm_az = pm_cmaz
let pm_cm_narrow = pm_cmn
let pm_cm_wide = pm_cmw
let ugf_cm_az_mhz = ugf_cmaz
let ugf_cm_narrow_mhz = ugf_cmn
let ugf_cm_wide_mhz = ugf_cmw
let pm_icm = pm_icmn
if pm_icmw < pm_icm
  let pm_icm = pm_icmw
end
let pm_icm_narrow = pm_icmn
let pm_icm_wide = pm_icmw
let pm_icm_az = pm_icmaz
let ugf_icm_narrow_mhz = ugf_icmn
let ugf_icm_wide_mhz = ugf_icmw
let ugf_icm_az_mhz = ugf_icmaz
let pm_deg = loop_pm_worst
print pm_az pm_p2_narrow pm_p2_wide pm_cm pm_cm_az pm_cm_narrow pm_cm_wide pm_icm pm_icm_narrow pm_icm_wide pm_icm_az
print ugf_az_mhz ugf_p2_narrow_mhz ugf_p2_wide_mhz ugf_cm_az_mhz ugf_cm_narrow_mhz ugf_cm_wide_mhz ugf_icm_narrow_mhz ugf_icm_wide_mhz ugf_icm_az_mhz
print pm_deg
.endc
.end
