Worst loop margin in both orders: 51.90 and 44.74 degrees
* The second loop is 100 / ((1 + s/2pi 10 kHz)(1 + s/2pi 2 MHz)^2), 44.74 degrees at
* 847.7 kHz. The worst margin is taken once with it last and once with it first.
v1 a 0 dc 0 ac 1
r1 a 0 1k
.control
ac dec 40 100 10g
let s = j(2*pi*frequency)
let tv_two = 1000/((1 + s/(2*pi*1e3))*(1 + s/(2*pi*1e6)))
let ti_two = 1e12 + 0*s
let tv_three = 100/((1 + s/(2*pi*1e4))*(1 + s/(2*pi*2e6))*(1 + s/(2*pi*2e6)))
let ti_three = 1e12 + 0*s
set loops = ( two three )
.endc
.include $ROOT/benches/loop_margin.spice
.control
let worst_last = loop_pm_worst
set loops = ( three two )
.endc
.include $ROOT/benches/loop_margin.spice
.control
let worst_first = loop_pm_worst
echo "worst_last = $&worst_last"
echo "worst_first = $&worst_first"
.endc
.end
