* Capacitance of the units that the including deck places from cint_p and cint_n to
* ground, from the current that a 0.25 V/us ramp on each draws. Its own transient runs
* after the deck's control sections.
vcint_p cint_p 0 pwl(0 0 2u 0.5)
vcint_n cint_n 0 pwl(0 0 2u 0.5)
.control
save i(vcint_p) i(vcint_n)
tran 10n 2u 0 10n
meas tran cint_current_p avg i(vcint_p) from=0.5u to=1.5u
meas tran cint_current_n avg i(vcint_n) from=0.5u to=1.5u
let cint1_p_pf = 1e12 * abs(cint_current_p) / 0.25e6
let cint1_n_pf = 1e12 * abs(cint_current_n) / 0.25e6
echo "cint1_p_pf = $&cint1_p_pf"
echo "cint1_n_pf = $&cint1_n_pf"
.endc
