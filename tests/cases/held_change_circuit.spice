* Ideal held state for the held-change cases. Outside P1 the source charges the 6 pF
* hold capacitor to the state and the leak capacitors are shorted. In P1 the first
* leak is joined, and in the second P1 the second as well, so the state falls by
* exactly 1%, then 2%, then 1%.
vphase phase 0 pulse(0 1.8 1u 2n 2n 1u 4u)
vsecond second 0 pwl(0 0 4u 0 4.01u 1.8 7u 1.8 7.01u 0)
.param state_scale=1
vstate state 0 pwl(0 {0.3*state_scale} 4.5u {0.3*state_scale} 4.6u {0.1*state_scale} 8.5u {0.1*state_scale}
+ 8.6u {-0.3*state_scale} 20u {-0.3*state_scale})
.model closed_high sw vt=0.9 vh=0 ron=1 roff=1e15
.model closed_low sw vt=-0.9 vh=0 ron=1 roff=1e15
scharge state top 0 phase closed_low
chold top 0 6p

* LEAKS
sjoin top leak_top phase 0 closed_high
sclear leak_top 0 0 phase closed_low
cleak leak_top 0 {6p/99}
sjoin_second leak_top second_top second 0 closed_high
sclear_second second_top 0 0 phase closed_low
* together 6/49 pF, 2% of the joined total
cleak_second second_top 0 {6p/49 - 6p/99}
