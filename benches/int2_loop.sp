Second-integrator loop stability: OTA2 differential and CMFB2 loops while integrating and holding
.include $ROOT/cells/switch.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/cmfb.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/icmfb.spice
.include $ROOT/cells/dac_unit.spice
.include $ROOT/cells/dac2.spice

.param vdd=1.8
vsupply vdd 0 {vdd}

* LOOP PROBES
* Series voltage and shunt current probes (Tian), driven in turn from vdrive and idrive.
vdrive vdrive 0 dc 0 ac 1
vidrive idrive 0 dc 0 ac 0

* SECOND INTEGRATOR
* hold=0 is P4 (Cs2 and DAC2 shared onto the summing nodes), hold=1 is P1 to P3.
* Inductors of 1 GH give the DC levels that the switched circuit holds as charge.
.subckt int2_half vdd vdrive idrive params: hold=0 refresh=0 pd=0 pc=0

vcm_s vcm_i 0 0.9
rcm vcm_i vcm 50
vrefp_s refp_i 0 1.65
rrefp refp_i vrefp 2
vrefn_s refn_i 0 0.15
rrefn refn_i vrefn 2
vv1_s v1_i 0 0.9
rv1 v1_i v1 1k

* BIAS
* the real bias block, its other outputs loaded by the bias inputs of OTA1 and the ICMFB
xbias ib1 ib2 ib3 vdd 0 bias
xota1 vcm vcm ota1_p ota1_n ota1_ref ota1_ref ib1 vdd 0 ota scale=1
xicmfb vcm vcm icm vcm 0 ib3 vdd 0 icmfb
rota1_p ota1_p vcm 100k
rota1_n ota1_n vcm 100k
ricm icm vcm 100k

vp4 p4 0 {(1-hold)*vdd}
vp4b p4_b 0 {hold*vdd}
vrf rf 0 {refresh*vdd}
vrs rs 0 0
voff off 0 0
von on 0 {vdd}

* OTA2 with CMFB2
xota sum_n_pin sum_p_pin outp outn cmc_b cmref ib2 vdd 0 ota scale=0.25
xcmfb outp outn cmc_a cmref vcm rf rs vdd 0 cmfb
bcm cm_dc 0 v = max(0, min(1.2, v(cmref) + (v(outp)+v(outn))/2 - 0.9))
lcm cm_dc cmc_a 1g
* comparator input and wiring
ccomp_p outp 0 20f
ccomp_n outn 0 20f
cw_outp outp 0 20f
cw_outn outn 0 20f

* FEEDBACK DAC
* as in P4 with d = 0: side P on VREFP, side N on VREFN
xdac right_p right_n on off vrefp vrefn vdd 0 dac2

* SIDE P
xsample_p v1 left_p off on vdd 0 tgate wn=24
xpark_p left_p vcm p4 p4_b vdd 0 tgate wn=24
xcs_p1 right_p left_p sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcs_p2 right_p left_p sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xreset_p right_p vcm off on vdd 0 tgate wn=24
xshare_p right_p sum_p p4 p4_b vdd 0 tgate wn=24
xcint_p1 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcint_p2 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcint_p3 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcint_p4 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xclear_p sum_p outp off on vdd 0 tgate wn=12
lsum_p sum_p outp 1g
lright_p right_p right_x_p 1g
rright_p right_x_p vcm {1e15 - hold*(1e15 - 1)}
* MIM bottom plates (2%), estimated wire load until layout exists
cbp_cs_p left_p 0 40f
cbp_cint_p outp 0 80f
cw_sum_p sum_p 0 20f

* SIDE N
xsample_n v1 left_n off on vdd 0 tgate wn=24
xpark_n left_n vcm p4 p4_b vdd 0 tgate wn=24
xcs_n1 right_n left_n sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcs_n2 right_n left_n sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xreset_n right_n vcm off on vdd 0 tgate wn=24
xshare_n right_n sum_n p4 p4_b vdd 0 tgate wn=24
xcint_n1 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcint_n2 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcint_n3 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xcint_n4 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=22.02 l=22.02
xclear_n sum_n outn off on vdd 0 tgate wn=12
lsum_n sum_n outn 1g
lright_n right_n right_x_n 1g
rright_n right_x_n vcm {1e15 - hold*(1e15 - 1)}
cbp_cs_n left_n 0 40f
cbp_cint_n outn 0 80f
cw_sum_n sum_n 0 20f

* PROBES
* differential: OTA2 inputs, driven in antiphase
vamm_dp sum_p da_p 0
edp sum_p_pin da_p vdrive 0 {pd}
gdp 0 sum_p idrive 0 {pd}
vamm_dn sum_n da_n 0
edn sum_n_pin da_n vdrive 0 {-pd}
gdn 0 sum_n idrive 0 {-pd}
* common mode: cmc between CMFB2 and the OTA2 sinks
vamm_c cmc_a ca 0
ec cmc_b ca vdrive 0 {pc}
gc 0 cmc_a idrive 0 {pc}
.ends int2_half

* LOOPS UNDER TEST
xint vdd vdrive idrive int2_half hold=0 pd=1
xhold vdd vdrive idrive int2_half hold=1 pd=1
xcmint vdd vdrive idrive int2_half hold=0 refresh=1 pc=1
xcmhold vdd vdrive idrive int2_half hold=1 refresh=1 pc=1

* starting point for the operating point of every copy
.nodeset v(xint.outp)=0.9 v(xint.outn)=0.9 v(xint.cmc_a)=0.75
.nodeset v(xhold.outp)=0.9 v(xhold.outn)=0.9 v(xhold.cmc_a)=0.75
.nodeset v(xcmint.outp)=0.9 v(xcmint.outn)=0.9 v(xcmint.cmc_a)=0.75
.nodeset v(xcmhold.outp)=0.9 v(xcmhold.outn)=0.9 v(xcmhold.cmc_a)=0.75
.nodeset v(xint.xbias.nb)=0.6 v(xint.xbias.vy)=0.5 v(xint.xbias.pb)={vdd-1} v(xint.xbias.pc)={vdd-0.9}
.nodeset v(xhold.xbias.nb)=0.6 v(xhold.xbias.vy)=0.5 v(xhold.xbias.pb)={vdd-1} v(xhold.xbias.pc)={vdd-0.9}
.nodeset v(xcmint.xbias.nb)=0.6 v(xcmint.xbias.vy)=0.5 v(xcmint.xbias.pb)={vdd-1} v(xcmint.xbias.pc)={vdd-0.9}
.nodeset v(xcmhold.xbias.nb)=0.6 v(xcmhold.xbias.vy)=0.5 v(xcmhold.xbias.pb)={vdd-1} v(xcmhold.xbias.pc)={vdd-0.9}

.control
set num_threads=1
op

* voltage injection
ac dec 40 100 10g
let tv_int = -(v(xint.sum_p) - v(xint.sum_n))/(v(xint.sum_p_pin) - v(xint.sum_n_pin))
let tv_hold = -(v(xhold.sum_p) - v(xhold.sum_n))/(v(xhold.sum_p_pin) - v(xhold.sum_n_pin))
let tv_cmint = -v(xcmint.cmc_a)/v(xcmint.cmc_b)
let tv_cmhold = -v(xcmhold.cmc_a)/v(xcmhold.cmc_b)

* current injection
alter vdrive ac = 0
alter vidrive ac = 1
ac dec 40 100 10g
let id_int = i(v.xint.vamm_dp) - i(v.xint.vamm_dn)
let id_hold = i(v.xhold.vamm_dp) - i(v.xhold.vamm_dn)
let ti_int = (2 - id_int)/id_int
let ti_hold = (2 - id_hold)/id_hold
let ti_cmint = (1 - i(v.xcmint.vamm_c))/i(v.xcmint.vamm_c)
let ti_cmhold = (1 - i(v.xcmhold.vamm_c))/i(v.xcmhold.vamm_c)

* LOOP GAIN, MARGIN AND CROSSOVER
* Tian: T = (Tv Ti - 1)/(Tv + Ti + 2), in the shared margin lines
set loops = ( int hold cmint cmhold )
foreach loop $loops
  let tv_{$loop} = ac1.tv_{$loop}
end
.endc
.include $ROOT/benches/loop_margin.spice

.control
* RESULTS
let pm_integrate = pm_int
let pm_hold = pm_hold
let pm_cm_integrate = pm_cmint
let pm_cm_hold = pm_cmhold
let ugf_integrate_mhz = ugf_int
let ugf_hold_mhz = ugf_hold
let ugf_cm_integrate_mhz = ugf_cmint
let ugf_cm_hold_mhz = ugf_cmhold
let pm_cm = pm_cmint
if pm_cmhold < pm_cm
  let pm_cm = pm_cmhold
end
let pm_deg = loop_pm_worst
print pm_integrate pm_hold pm_cm pm_cm_integrate pm_cm_hold
print ugf_integrate_mhz ugf_hold_mhz ugf_cm_integrate_mhz ugf_cm_hold_mhz
print pm_deg
.endc
.end
