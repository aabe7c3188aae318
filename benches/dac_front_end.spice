* A measuring copy of DAC1 beside the front end of front_end.spice. Its top plates follow
* INP and INN and its gates follow the logic's DAC1 lines through unity-gain controlled
* sources, so it loads neither. The charge that side P draws from INP less that of side
* N is integrated on the 1 pF meter, so v(copy_meter) reads it in pC; the meter takes
* the currents that the simulator gives the plates, whatever the time step. Its supply
* and references are sources of its own, as in the trim search, and TRIM comes from the
* trim pins. A deck that includes this after front_end.spice sets t_release, and d_low
* = 0 and d_high = vdd, so that d is 0 in the first cycle after reset and alternates
* from there.

* COPY SURROUNDINGS
vcopy_vdd copy_vdd 0 {vdd}
vcopy_refp copy_refp_src 0 1.65
vcopy_refn copy_refn_src 0 0.15
vcopy_cm copy_cm_src 0 0.9
rcopy_refp copy_refp_src copy_vrefp 2
rcopy_refn copy_refn_src copy_vrefn 2
rcopy_cm copy_cm_src copy_vcm 2

* FOLLOWERS
ecopy_p copy_drive_p 0 inp_pin 0 1
ecopy_n copy_drive_n 0 inn_pin 0 1
vcopy_p copy_drive_p copy_sp 0
vcopy_n copy_drive_n copy_sn 0
ecopy_h copy_h 0 dac1_h 0 1
ecopy_l copy_l 0 dac1_l 0 1
ecopy_hw copy_hw 0 dac1w_h 0 1
ecopy_lw copy_lw 0 dac1w_l 0 1

xcopy copy_sp copy_sn copy_h copy_l copy_hw copy_lw trim0_pin trim1_pin trim2_pin trim3_pin
+ copy_vrefp copy_vrefn copy_vcm copy_vdd 0 dac1

* CHARGE METER
fcopy_p 0 copy_meter vcopy_p 1
fcopy_n 0 copy_meter vcopy_n -1
ccopy_meter copy_meter 0 1p
rcopy_meter copy_meter 0 1e15
