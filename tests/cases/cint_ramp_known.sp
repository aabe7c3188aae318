Cint1 measure on ideal capacitors: four 1.5 pF units on side p, 5.9 pF on side n
cunit_p_1 cint_p 0 1.5p
cunit_p_2 cint_p 0 1.5p
cunit_p_3 cint_p 0 1.5p
cunit_p_4 cint_p 0 1.5p
cunit_n cint_n 0 5.9p
.control
set num_threads=1
.endc
.include $ROOT/benches/cint_ramp.spice
.end
