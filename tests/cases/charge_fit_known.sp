Charge fit on synthetic waveforms: a = 60 mV, b = 125 mV, d = 11101101
.include $ROOT/tests/cases/charge_fit_circuit.spice
vint_p int_p 0 pwl(0 0.9 1.6u 0.9 2u 0.965 5.6u 0.965 6u 1.03 9.6u 1.03 10u 1.095
+ 13.6u 1.095 14u 0.91 17.6u 0.91 18u 0.975 21.6u 0.975 22u 1.04 25.6u 1.04 26u 0.855
+ 29.6u 0.855 30u 0.92 33.6u 0.92 34u 0.985)
vd d 0 pwl(0 0 1u 0 1.002u 1.8 5u 1.8 5.002u 1.8 9u 1.8 9.002u 1.8 13u 1.8 13.002u 0
+ 17u 0 17.002u 1.8 21u 1.8 21.002u 1.8 25u 1.8 25.002u 0 29u 0 29.002u 1.8 33u 1.8
+ 33.002u 1.8)
.control
set num_threads=1
tran 10n 36.6u 0 10n
set fit_inp = inp
set fit_inn = inn
set fit_int_p = int_p
set fit_int_n = int_n
set fit_p1 = p1
set fit_p2 = p2
set fit_d = d
set fit_vdd = vdd
set fit_start = 0.2u
set fit_cycles = 8
.endc
.include $ROOT/benches/charge_fit.spice
.end
