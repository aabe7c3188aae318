Loop margin of a loop whose phase passes -360 degrees before crossover
* 1e4 / (1 + s/2pi 1 kHz)^5 crosses unity at 6.23 kHz with -404.4 degrees of phase, so
* the margin is -224.4 degrees; a margin wrapped into -180 to 180 would read 135.6.
v1 a 0 dc 0 ac 1
r1 a 0 1k
.control
ac dec 40 100 10g
let s = j(2*pi*frequency)
let tv_five = 1e4/((1 + s/(2*pi*1e3))^5)
let ti_five = 1e12 + 0*s
set loops = ( five )
.endc
.include $ROOT/benches/loop_margin.spice
.control
echo "pm_five = $&pm_five"
.endc
.end
