* Phases and nodes of the first integrator as ideal sources: P1 from 0.5 us and P2 from
* 1.5 us of every 4 us cycle. The deck sets int_p, which carries vc, and d, which
* changes in the middle of P1.
vvdd vdd 0 1.8
vp1 p1 0 pulse(0 1.8 0.5u 2n 2n 1u 4u)
vp2 p2 0 pulse(0 1.8 1.5u 2n 2n 1u 4u)
vinp inp 0 0.9
vinn inn 0 0.9
vint_n int_n 0 0.9
