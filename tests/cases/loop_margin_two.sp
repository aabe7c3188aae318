Loop margin of a two-pole loop: 1000 / ((1 + s/2pi 1 kHz)(1 + s/2pi 1 MHz))
* Crossover at 786.2 kHz with 51.90 degrees of margin. The resistor only gives ngspice
* a circuit and a frequency axis; the loop is written as a function of frequency.
v1 a 0 dc 0 ac 1
r1 a 0 1k
.control
ac dec 40 100 10g
let s = j(2*pi*frequency)
let tv_two = 1000/((1 + s/(2*pi*1e3))*(1 + s/(2*pi*1e6)))
let ti_two = 1e12 + 0*s
set loops = ( two )
.endc
.include $ROOT/benches/loop_margin.spice
.control
echo "pm_two = $&pm_two"
echo "ugf_two = $&ugf_two"
.endc
.end
