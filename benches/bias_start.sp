bias start-up from a zero state
.include $ROOT/cells/bias.spice
.param vdd=1.8

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 1u 0 6u {vdd})
rsupply supply vdd 1
vground vss 0 0

* BIAS AND CONSUMER DIODES
xbias ib1 ib2 ib3 vdd vss bias
vsense1 ib1 d1 0
vsense2 ib2 d2 0
vsense3 ib3 d3 0
xload1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 d3 d3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(vsense1) i(vsense2) i(vsense3) i(vsupply)
tran 20n 46u 0 20n uic

* SETTLING AFTER THE RAMP
let ib1 = i(vsense1)
let final1 = mean(ib1[length(ib1)-20,length(ib1)-1])
let outside = abs(ib1 - final1) gt (0.05 * abs(final1))
let last_out = vecmax(outside * time)
let settle = last_out - 6u
if settle < 0
  let settle = 0
end
let time_us = settle * 1e6
echo "time_us = $&time_us"

* FINAL CURRENTS
let n = length(ib1)
let ib1_ua = 1e6 * mean(i(vsense1)[n-20,n-1])
let ib2_ua = 1e6 * mean(i(vsense2)[n-20,n-1])
let ib3_ua = 1e6 * mean(i(vsense3)[n-20,n-1])
let supply_ua = 1e6 * -mean(i(vsupply)[n-20,n-1])
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
