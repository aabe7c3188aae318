OTA1 and OTA2 open-loop gain against output swing, gm and supply current
.include $ROOT/cells/ota.spice
.include $ROOT/cells/bias.spice

.param vdd=1.8
vsupply vdd 0 {vdd}
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 100

* GAIN CELL
* A servo holds the differential output at target through a 1 GH choke and the
* drive enters through 1 F, so the 1 Hz response is the open-loop gain there.
* The common-mode servo stands in for the switched-capacitor CMFB at DC.
.subckt gain_cell vdd vcm ac_in params: scale=1 target=0 load=5p incm=0
vsup vdd_cell vdd 0
* the bias block's OTA1 output feeds the OTA; its other outputs see a bias input each
xbias ib ib_other ib_icm vdd_bias 0 bias
vsup_bias vdd_bias vdd 0
xload_other ib_other ib_other 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_icm ib_icm ib_icm 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xota inp inn outp outn cmc cmref ib vdd_cell 0 ota scale={scale}
cload_p outp 0 {load}
cload_n outn 0 {load}
bcm cmc 0 v = v(cmref) + 30*((v(outp)+v(outn))/2 - v(vcm))
bservo drive 0 v = {target} - (v(outp) - v(outn))
lservo drive diff 1g
cac ac_in diff 1
binp inp 0 v = v(vcm) + {incm} + v(diff)/2
binn inn 0 v = v(vcm) + {incm} - v(diff)/2
.ends gain_cell

vac ac_in 0 dc 0 ac 1
xg1_lo vdd vcm ac_in gain_cell scale=1 target=-0.5 load=5p
xg1_mid vdd vcm ac_in gain_cell scale=1 target=0 load=5p
xg1_hi vdd vcm ac_in gain_cell scale=1 target=0.5 load=5p
* input common mode 0.1 V below and above VCM
xg1_cm_lo vdd vcm ac_in gain_cell scale=1 target=0.5 load=5p incm=-0.1
xg1_cm_hi vdd vcm ac_in gain_cell scale=1 target=0.5 load=5p incm=0.1
xg2_lo vdd vcm ac_in gain_cell scale=0.25 target=-0.5 load=2p
xg2_hi vdd vcm ac_in gain_cell scale=0.25 target=0.5 load=2p

* GM
* outputs held at VCM by zero-volt sources that read the output current
xbias_g ib_g ib_g2 ib_g3 vdd 0 bias
xload_g2 ib_g2 ib_g2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_g3 ib_g3 ib_g3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgm inp_g inn_g out_gp out_gn cmref_g cmref_g ib_g vdd 0 ota scale=1
vout_p out_gp vcm 0
vout_n out_gn vcm 0
bgp inp_g 0 v = v(vcm) + v(ac_gm)/2
bgn inn_g 0 v = v(vcm) - v(ac_gm)/2
vgm ac_gm 0 dc 0 ac 1

.control
set num_threads=1
op
* supply current of the OTA alone; the bias block has its own source
let ota1_current_ua = -i(v.xg1_mid.vsup)*1e6
let ota2_current_ua = -i(v.xg2_hi.vsup)*1e6
let ota1_cmref_error_mv = (v(xg1_mid.cmref) - v(xg1_mid.cmc))*1e3
let ota2_cmref_error_mv = (v(xg2_hi.cmref) - v(xg2_hi.cmc))*1e3
print ota1_current_ua ota2_current_ua ota1_cmref_error_mv ota2_cmref_error_mv

ac lin 1 1 1
let gain_lo = db(v(xg1_lo.outp) - v(xg1_lo.outn))
let gain_mid = db(v(xg1_mid.outp) - v(xg1_mid.outn))
let gain_hi = db(v(xg1_hi.outp) - v(xg1_hi.outn))
let ota1_gain_db = real(min(min(gain_lo, gain_hi), gain_mid))
let ota1_gain_zero_db = real(gain_mid)
let ota2_gain_db = real(min(db(v(xg2_lo.outp) - v(xg2_lo.outn)), db(v(xg2_hi.outp) - v(xg2_hi.outn))))
let ota1_gain_incm_db = real(min(db(v(xg1_cm_lo.outp) - v(xg1_cm_lo.outn)), db(v(xg1_cm_hi.outp) - v(xg1_cm_hi.outn))))
let ota1_gm_ms = real(abs(i(vout_n) - i(vout_p)))*1e3
print ota1_gain_db ota1_gain_zero_db ota1_gain_incm_db ota2_gain_db ota1_gm_ms
.endc
.end
