Loop margin with no crossover and with a loop of the wrong sign
* A loop gain of 0.5 never crosses unity and must read -180 degrees. -1000 / (1 + s/2pi
* 1 kHz) is positive feedback at low frequency; it crosses at 1 MHz with -269.94 degrees
* counted from -180 at DC, so its margin is -89.94 degrees.
v1 a 0 dc 0 ac 1
r1 a 0 1k
.control
ac dec 40 100 10g
let s = j(2*pi*frequency)
let tv_low = 0.5/(1 + s/(2*pi*1e3))
let ti_low = 1e12 + 0*s
let tv_wrong = -1000/(1 + s/(2*pi*1e3))
let ti_wrong = 1e12 + 0*s
set loops = ( low wrong )
.endc
.include $ROOT/benches/loop_margin.spice
.control
echo "pm_low = $&pm_low"
echo "pm_wrong = $&pm_wrong"
.endc
.end
