* Phases of the front end as ideal sources, P1 from 0.5 us of every 4 us cycle with P1e
* falling at its middle and P2 from 1.5 us, and a copy made of ideal capacitors. Side P
* has 0.25 pF to bp and 0.1 pF to a staircase that falls 0.1 V at every P2, side N has
* 0.25 pF to bn. INP carries +0.2 V D from each P2 to the next P1, as a summing node
* that the input reset returns to VCM. The meter is the one of dac_front_end.spice. The
* deck sets bp, bn and d.
vvdd vdd 0 1.8
vp1e p1e 0 pulse(0 1.8 0.5u 2n 2n 0.5u 4u)
vp2 p2 0 pulse(0 1.8 1.5u 2n 2n 1u 4u)
vinn inn 0 0.9
vstair stair 0 pwl(0 1.0 1.5u 1.0 1.502u 0.9 5.5u 0.9 5.502u 0.8 9.5u 0.8 9.502u 0.7)
ecopy_p drive_p 0 inp 0 1
ecopy_n drive_n 0 inn 0 1
vcopy_p drive_p top_p 0
vcopy_n drive_n top_n 0
fcopy_p 0 copy_meter vcopy_p 1
fcopy_n 0 copy_meter vcopy_n -1
ccopy_meter copy_meter 0 1p
rcopy_meter copy_meter 0 1e15
cunit_p top_p bp 0.25p
cstair_p top_p stair 0.1p
cunit_n top_n bn 0.25p
