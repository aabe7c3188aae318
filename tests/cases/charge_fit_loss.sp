Charge fit on synthetic waveforms that lose 1% of vc early in every P1
.include $ROOT/tests/cases/charge_fit_circuit.spice
vint_p int_p 0 pwl(0 0.9 0.55u 0.9 0.6u 0.9 1.6u 0.9 2u 0.965 4.55u 0.965 4.6u 0.96435
+ 5.6u 0.96435 6u 1.02935 8.55u 1.02935 8.6u 1.0280565 9.6u 1.0280565 10u 1.0930565
+ 12.55u 1.0930565 12.6u 1.09112593 13.6u 1.09112593 14u 0.906125935
+ 16.55u 0.906125935 16.6u 0.906064676 17.6u 0.906064676 18u 0.971064676
+ 20.55u 0.971064676 20.6u 0.970354029 21.6u 0.970354029 22u 1.03535403
+ 24.55u 1.03535403 24.6u 1.03400049 25.6u 1.03400049 26u 0.849000489
+ 28.55u 0.849000489 28.6u 0.849510484 29.6u 0.849510484 30u 0.914510484
+ 32.55u 0.914510484 32.6u 0.914365379 33.6u 0.914365379 34u 0.979365379)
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
