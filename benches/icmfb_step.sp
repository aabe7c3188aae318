ICMFB transient: summing-node common-mode step at the end of P2 with the 9 pF Cicm pair
.include $ROOT/cells/switch.spice
.include $ROOT/cells/icmfb.spice

.param vdd=1.8
vsupply vdd 0 {vdd}

* PHASES
* Two conversions. In each, the input reset (p1e) opens first and the ICMFB autozero (p1)
* 5 ns later, then EXC and EXCB step in antiphase. EXC and EXCB return at the next P1.
* The second P2 is the one that counts, because its P1 had to bring icm back from
* the full drive of the first P2.
vp1e p1e 0 pwl(0 {vdd} 1u {vdd} 1.003u 0 4u 0 4.003u {vdd} 5u {vdd} 5.003u 0)
vp1eb p1e_b 0 pwl(0 0 1u 0 1.003u {vdd} 4u {vdd} 4.003u 0 5u 0 5.003u {vdd})
vp1 p1 0 pwl(0 {vdd} 1.005u {vdd} 1.008u 0 4u 0 4.003u {vdd} 5.005u {vdd} 5.008u 0)
vexc_s exc_i 0 pwl(0 0.15 1.01u 0.15 1.03u 1.65 4.01u 1.65 4.03u 0.15 5.01u 0.15 5.03u 1.65)
vexcb_s excb_i 0 pwl(0 1.65 1.01u 1.65 1.03u 0.15 4.01u 0.15 4.03u 1.65 5.01u 1.65 5.03u 0.15)
vcm_s vcm_i 0 0.9

* SUMMING NODES WITH THEIR CICM PAIR
* The sensor is off chip and stays at 18.92 pF while Ccomp follows the MIM corner,
* which leaves the residual common-mode charge. cicm is in pF.
* Cint1 returns to the OTA1 output, whose common mode CMFB1 holds, so it is tied to VCM here.
.subckt icm_copy vdd p1 p1e p1e_b exc_i excb_i vcm_i params: cicm=9 active=1
rexc exc_i exc 100
rexcb excb_i excb 100
rcm vcm_i vcm 50
vout_cm out_cm vcm 0
iib3 vdd ib3 10u
rib3 vdd ib3 10meg
cib3 ib3 0 0.2p
vsup vdd_cell vdd 0
xicm sp sn icm vcm p1 ib3 vdd_cell 0 icmfb
* active=0 leaves the pair on VCM to show the open-loop step
rsel icm_drive icm {1 + (1-active)*1e12}
rhold icm_drive vcm {1e12 - (1-active)*(1e12 - 1)}
xcicm_p sp icm_drive sky130_fd_pr__cap_mim_m3_1 w={sqrt(cicm*500)} l={sqrt(cicm*500)}
xcicm_n sn icm_drive sky130_fd_pr__cap_mim_m3_1 w={sqrt(cicm*500)} l={sqrt(cicm*500)}
cbp_icm icm_drive 0 {cicm*40f}
csensor_p sp exc 18.92p
csensor_n sn exc 18.92p
cwire_p sp 0 10p
cwire_n sn 0 10.5p
xcomp_p sp excb sky130_fd_pr__cap_mim_m3_1 w=48.48 l=48.48 m=4
xcomp_n sn excb sky130_fd_pr__cap_mim_m3_1 w=48.48 l=48.48 m=4
xdac_p sp vcm sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xdac_n sn vcm sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xint_p sp out_cm sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62
xint_n sn out_cm sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62
xreset_p sp vcm p1e p1e_b vdd 0 tgate wn=1
xreset_n sn vcm p1e p1e_b vdd 0 tgate wn=1
* MIM bottom plates (2%), estimated wire load until layout exists
cbp_comp excb 0 760f
cbp_hold_p sp 0 600f
cbp_hold_n sn 0 600f
.ends icm_copy

xopen vdd p1 p1e p1e_b exc_i excb_i vcm_i icm_copy active=0
x9p vdd p1 p1e p1e_b exc_i excb_i vcm_i icm_copy

.control
set num_threads=1
save i(v.x9p.vsup) v(xopen.sp) v(xopen.sn) v(x9p.sp) v(x9p.sn) v(x9p.icm)
tran 1n 6u 0 2n

* STEP IN EACH CONVERSION
foreach copy xopen x9p
  let cm_{$copy} = (v({$copy}.sp) + v({$copy}.sn))/2
  meas tran start1_{$copy} find cm_{$copy} at=1.009u
  meas tran end1_{$copy} find cm_{$copy} at=1.995u
  meas tran start2_{$copy} find cm_{$copy} at=5.009u
  meas tran end2_{$copy} find cm_{$copy} at=5.995u
end
meas tran icm_rest find v(x9p.icm) at=1.009u
meas tran icm_drive1 find v(x9p.icm) at=1.995u
meas tran icm_rest2 find v(x9p.icm) at=5.009u
meas tran icm_drive2 find v(x9p.icm) at=5.995u
meas tran icmfb_supply avg i(v.x9p.vsup) from=0.5u to=0.95u

* RESULTS
let icmfb_current_ua = -icmfb_supply*1e6
let step_open_mv = (end2_xopen - start2_xopen)*1e3
let step_first_mv = (end1_x9p - start1_x9p)*1e3
let step_mv = (end2_x9p - start2_x9p)*1e3
let icm_rest_v = icm_rest2
let icm_swing_v = icm_drive2 - icm_rest2
print icmfb_current_ua
print step_open_mv step_first_mv step_mv
print icm_rest_v icm_swing_v
.endc
.end
