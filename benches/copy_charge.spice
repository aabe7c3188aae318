* Charge per cycle of the measuring copy of DAC1 after a transient run, read on its
* meter v(copy_meter) in pC. Each cycle runs between two instants 5 ns before P1e falls,
* where the input reset has held both summing nodes on VCM, so that no change of the top
* plates' own voltage is counted. d is read 20 ns before the P2 of the cycle falls. The
* charges are fitted to a + D b with D = 2 d - 1, so b is the DAC charge per cycle and a
* the part that does not follow d, both in pC. Set copy_start to the time after which
* P1e falls count, copy_cycles to the number of cycles, which must all be there and not
* all of one d, and copy_vdd to the supply. Include this after the deck's own control
* section.
.control
unlet copy_b_pc copy_a_pc
let copy_level = 0.5 * $copy_vdd
let copy_q = vector($copy_cycles)
let copy_sign = vector($copy_cycles)
let copy_found = 0
let copy_cycle = 0
while copy_cycle < $copy_cycles
  let copy_count = copy_cycle + 1
  * a failed measure keeps its old value, so each is primed with a time before the run
  let copy_open = -1
  let copy_p2_fall = -1
  let copy_next = -1
  meas tran copy_open when v(p1e)=$&copy_level fall=$&copy_count from=$copy_start
  if copy_open > 0
    meas tran copy_p2_fall when v(p2)=$&copy_level fall=1 from=$&copy_open
  end
  if copy_p2_fall > 0
    meas tran copy_next when v(p1e)=$&copy_level fall=1 from=$&copy_p2_fall
  end
  if copy_next > 0
    let copy_from = copy_open - 5n
    let copy_to = copy_next - 5n
    let copy_read = copy_p2_fall - 20n
    meas tran copy_meter_from find v(copy_meter) at=$&copy_from
    meas tran copy_meter_to find v(copy_meter) at=$&copy_to
    meas tran copy_d find v(d) at=$&copy_read
    let copy_q[copy_cycle] = copy_meter_to - copy_meter_from
    let copy_sign[copy_cycle] = 2 * (copy_d gt copy_level) - 1
    let copy_found = copy_found + 1
  end
  let copy_cycle = copy_cycle + 1
end

* LEAST SQUARES
if copy_found < $copy_cycles
  echo "copy_charge: $&copy_found complete cycles of $copy_cycles, no fit"
else
  let copy_sign_mean = mean(copy_sign)
  let copy_spread = mean(copy_sign * copy_sign) - copy_sign_mean * copy_sign_mean
  if copy_spread < 1e-6
    echo "copy_charge: d is the same in every cycle, no fit"
  else
    let copy_b_pc = (mean(copy_q * copy_sign) - mean(copy_q) * copy_sign_mean) / copy_spread
    let copy_a_pc = mean(copy_q) - copy_b_pc * copy_sign_mean
    echo "copy_b_pc = $&copy_b_pc"
    echo "copy_a_pc = $&copy_a_pc"
  end
end
.endc
