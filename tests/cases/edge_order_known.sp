Edge order on synthetic gate waveforms with known crossings
.param level=1.8
vphase phase 0 pwl(0 0 1u 0 1.0002u {level} 2u {level} 2.0002u 0 5u 0 5.0002u {level} 6u {level} 6.0002u 0)
vhold_p hold_p 0 pwl(0 0 1.0005u 0 1.0007u {level} 2.003u {level} 2.0032u 0)
vhold_n hold_n 0 pwl(0 {level} 1.0007u {level} 1.0009u 0 2.0032u 0 2.0034u {level})
vzero_p zero_p 0 pwl(0 {level} 1.0012u {level} 1.0014u 0 2.0012u 0 2.0014u {level})
vzero_n zero_n 0 pwl(0 0 1.0014u 0 1.0016u {level} 2.001u {level} 2.0012u 0)
vdecision decision 0 pwl(0 0 5.0021u 0 5.0023u {level} 7u {level})
rload_phase phase 0 1k
.control
set num_threads=1
tran 1n 7u 0 1n
let order_phase = v(phase)
let hold_gate_n = v(hold_n)
let hold_gate_p = v(hold_p)
let zero_gate_n = v(zero_n)
let zero_gate_p = v(zero_p)
let decision = v(decision)
let order_level = 1.8
set order_rise = 1
set decision_rise = 2
.endc
.include $ROOT/benches/edge_order.spice
.end
