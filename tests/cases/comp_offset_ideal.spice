* Ideal clocked comparator for the offset measure: d takes inp - inn > offset at each
* rising clock edge and holds it, with no hysteresis. A deck that includes this sets
* vdd and offset, in volts.
.param vdd=1.8
vsupply vdd 0 {vdd}

* OFFSET IN SERIES WITH INP
voffset inp inp_dut {offset}
bdecide decide 0 v = v(inp_dut) > v(inn) ? 1 : 0

* LATCH ON THE CLOCK EDGE
ainput [clk decide] [clk_digital decide_digital] input_bridge
.model input_bridge adc_bridge(in_low=0.5 in_high=0.5)
alatch decide_digital clk_digital low low d_digital d_digital_b latch
.model latch d_dff(clk_delay=1n set_delay=1n reset_delay=1n)
alow low logic_low
.model logic_low d_pulldown
aoutput [d_digital] [d] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
