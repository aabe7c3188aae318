bias start-up from a zero state, against a forced start
* The bias under test ramps up with its supply from zero and feeds the real bias
* inputs of OTA1, OTA2 and the ICMFB. A second copy with the same loads sits on a
* steady supply, and the operating point is forced onto its running state by node
* sets, so its currents are what a started bias gives at this corner. The figure is
* the time after the ramp until every output stays within 5% of the forced copy.
.param vdd=1.8

* SUPPLIES
vsupply supply 0 pwl(0 0 1u 0 6u {vdd})
rsupply supply vdd 1
vforced forced_vdd 0 {vdd}
vcm_src cm_src 0 0.9
rcm cm_src vcm 2

* REAL LOADS
* the bias inputs of OTA1, OTA2 and the ICMFB, with their other pins held at VCM
.subckt bias_loads ota1_ib ota2_ib icmfb_ib vdd vcm
xota1 vcm vcm ota1_p ota1_n ota1_ref ota1_ref ota1_ib vdd 0 ota scale=1
xota2 vcm vcm ota2_p ota2_n ota2_ref ota2_ref ota2_ib vdd 0 ota scale=0.25
xicmfb vcm vcm icm vcm 0 icmfb_ib vdd 0 icmfb
rota1_p ota1_p vcm 100k
rota1_n ota1_n vcm 100k
rota2_p ota2_p vcm 100k
rota2_n ota2_n vcm 100k
ricm icm vcm 100k
.ends bias_loads

* BIAS FROM A ZERO STATE
xbias ib1 ib2 ib3 vdd 0 bias
vsense1 ib1 ota1_ib 0
vsense2 ib2 ota2_ib 0
vsense3 ib3 icmfb_ib 0
xloads ota1_ib ota2_ib icmfb_ib vdd vcm bias_loads

* FORCED COPY
xforced forced1 forced2 forced3 forced_vdd 0 bias
vforced1 forced1 f_ota1_ib 0
vforced2 forced2 f_ota2_ib 0
vforced3 forced3 f_icmfb_ib 0
xf_loads f_ota1_ib f_ota2_ib f_icmfb_ib forced_vdd vcm bias_loads
.nodeset v(xforced.nb)=0.6 v(xforced.vy)=0.5 v(xforced.pb)={vdd-1} v(xforced.pc)={vdd-0.9}

.control
set num_threads=1

* FORCED START
op
let forced_1 = i(vforced1)
let forced_2 = i(vforced2)
let forced_3 = i(vforced3)
set forced_1 = "$&forced_1"
set forced_2 = "$&forced_2"
set forced_3 = "$&forced_3"

* START FROM ZERO
save i(vsense1) i(vsense2) i(vsense3) i(vsupply)
tran 20n 46u 0 20n uic

* SETTLING AGAINST THE FORCED COPY
* An output still outside 5% over the last 20 points never settled, and the
* figure then reads 1000 us, far beyond the run.
let n = length(time)
let time_us = 0
let never = 0
let k = 1
repeat 3
  if k = 1
    let current = i(vsense1)
    let forced = $forced_1
  end
  if k = 2
    let current = i(vsense2)
    let forced = $forced_2
  end
  if k = 3
    let current = i(vsense3)
    let forced = $forced_3
  end
  let outside = abs(current - forced) gt (0.05 * abs(forced))
  if vecmax(outside[n-20,n-1]) > 0
    let never = 1
  end
  let settle_us = 1e6 * (vecmax(outside * time) - 6u)
  if settle_us > time_us
    let time_us = settle_us
  end
  let k = k + 1
end
if never > 0
  echo "bias_start: an output never came within 5% of the forced start"
  let time_us = 1000
end
echo "time_us = $&time_us"

* CURRENTS
let ib1_ua = 1e6 * mean(i(vsense1)[n-20,n-1])
let ib2_ua = 1e6 * mean(i(vsense2)[n-20,n-1])
let ib3_ua = 1e6 * mean(i(vsense3)[n-20,n-1])
let forced1_ua = 1e6 * $forced_1
let forced2_ua = 1e6 * $forced_2
let forced3_ua = 1e6 * $forced_3
let supply_ua = 1e6 * -mean(i(vsupply)[n-20,n-1])
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "forced1_ua = $&forced1_ua"
echo "forced2_ua = $&forced2_ua"
echo "forced3_ua = $&forced3_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
