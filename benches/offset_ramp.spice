* Differential ramp and offset measure for a clocked comparator with inputs inp and
* inn, clock clk and output d, on a supply vdd set by the including deck. The ramp
* rises 1 mV a 50 ns decision from -45 mV, and the clock edges fall at -44.5 mV,
* -43.5 mV and so on, half a step from any whole millivolt.

* CLOCK
vclock clk_src 0 pulse(0 {vdd} 24n 2n 2n 23n 50n)
rclock clk_src clk 100

* DIFFERENTIAL RAMP
vinp inp_src 0 pwl(0 0.8775 4.5u 0.9225)
vinn inn_src 0 pwl(0 0.9225 4.5u 0.8775)
rinp inp_src inp 2k
rinn inn_src inn 2k
cinp inp 0 0.5p
cinn inn 0 0.5p

.control
set num_threads=1
save d inp_src inn_src vdd
* The 50 ps step keeps each decision within the 0.1 ns that the comparator needs.
tran 50p 4.5u 0 50p

* FIRST HIGH DECISION
* The decision at 175 ns (-41.5 mV) is read before the next clock edge. d must be
* low there, or an offset below the ramp would read as the first high decision.
let offset_vin = v(inp_src) - v(inn_src)
let offset_high = v(d) gt 0.5 * v(vdd)
let offset_after = time gt 200n
let offset_start_high = vecmax(offset_high * offset_after * (time lt 220n))
let offset_any_high = vecmax(offset_high * offset_after)
if offset_start_high > 0
  echo "comp_offset: d is high at the first decision, offset below the ramp's start"
else
  if offset_any_high = 0
    echo "comp_offset: d never went high, offset above the ramp's end"
  else
    * the threshold lies between the last low decision and the first high one
    let offset_first = vecmin(offset_high * offset_after * offset_vin + (1 - offset_high * offset_after))
    let offset_mv = 1000 * offset_first - 0.5
    echo "offset_mv = $&offset_mv"
  end
end
.endc
