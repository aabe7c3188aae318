Copy charge on ideal capacitors: b = 0.75 pC and a = 0.01 pC, d = 101
.include $ROOT/tests/cases/copy_charge_circuit.spice
vd d 0 pwl(0 1.8 4.7u 1.8 4.702u 0 8.7u 0 8.702u 1.8)
vbp bp 0 pwl(0 1.65 1.5u 1.65 1.502u 0.15 5.5u 0.15 5.502u 1.65 9.5u 1.65 9.502u 0.15)
vbn bn 0 pwl(0 0.15 1.5u 0.15 1.502u 1.65 5.5u 1.65 5.502u 0.15 9.5u 0.15 9.502u 1.65)
vinp inp 0 pwl(0 0.9 1.5u 0.9 1.502u 1.1 4.5u 1.1 4.502u 0.9 5.5u 0.9 5.502u 0.7
+ 8.5u 0.7 8.502u 0.9 9.5u 0.9 9.502u 1.1 12.5u 1.1 12.502u 0.9)
.control
set num_threads=1
tran 10n 13.2u 0 10n
set copy_start = 0.2u
set copy_cycles = 3
set copy_vdd = 1.8
.endc
.include $ROOT/benches/copy_charge.spice
.end
