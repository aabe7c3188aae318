* Fit of the first integrator's charge per cycle after a transient run. Each cycle is
* read at two instants: 20 ns before P1 rises, and 20 ns before the P2 that follows
* falls, where d is read too. The change of vc = (inp - int_p) - (inn - int_n) over the
* cycle is fitted to a - D b with D = 2 d - 1, so a is the input charge and b the DAC1
* charge, both in mV of vc. Set fit_inp, fit_inn, fit_int_p, fit_int_n, fit_p1, fit_p2,
* fit_d and fit_vdd to node names, fit_start to the time after which P1 rises count,
* and fit_cycles to the number of cycles, which must all be there and not all of one d.
* Include this after the deck's own control section.
.control
let fit_vc = v($fit_inp) - v($fit_int_p) - (v($fit_inn) - v($fit_int_n))
let fit_level = 0.5 * mean(v($fit_vdd))
let fit_change = vector($fit_cycles)
let fit_held = vector($fit_cycles)
let fit_sign = vector($fit_cycles)
let fit_found = 0
let fit_cycle = 0
while fit_cycle < $fit_cycles
  let fit_rise_count = fit_cycle + 1
  * a failed measure keeps its old value, so each is primed with a time before the run
  let fit_p1_rise = -1
  let fit_p2_fall = -1
  meas tran fit_p1_rise when v($fit_p1)=$&fit_level rise=$&fit_rise_count from=$fit_start
  if fit_p1_rise > 0
    meas tran fit_p2_fall when v($fit_p2)=$&fit_level fall=1 from=$&fit_p1_rise
  end
  if fit_p2_fall > 0
    let fit_before = fit_p1_rise - 20n
    let fit_after = fit_p2_fall - 20n
    meas tran fit_vc_before find fit_vc at=$&fit_before
    meas tran fit_vc_after find fit_vc at=$&fit_after
    meas tran fit_d_after find v($fit_d) at=$&fit_after
    let fit_change[fit_cycle] = fit_vc_after - fit_vc_before
    let fit_held[fit_cycle] = fit_vc_before
    let fit_sign[fit_cycle] = 2 * (fit_d_after gt fit_level) - 1
    let fit_found = fit_found + 1
  end
  let fit_cycle = fit_cycle + 1
end

* LEAST SQUARES
if fit_found ne $fit_cycles
  echo "charge_fit: $&fit_found complete cycles after $fit_start s, not $fit_cycles"
else
  let fit_sign_spread = vecmax(fit_sign) - vecmin(fit_sign)
  if fit_sign_spread eq 0
    echo "charge_fit: d is the same in every cycle, so a and b cannot be told apart"
  else
    let fit_sign_mean = mean(fit_sign)
    let fit_change_mean = mean(fit_change)
    let fit_sign_dev = fit_sign - fit_sign_mean
    let fit_b = -mean(fit_sign_dev * (fit_change - fit_change_mean)) / mean(fit_sign_dev * fit_sign_dev)
    let fit_a = fit_change_mean + fit_b * fit_sign_mean
    let fit_error = fit_change - (fit_a - fit_sign * fit_b)
    let fit_a_mv = 1000 * fit_a
    let fit_b_mv = 1000 * fit_b
    let fit_residual_mv = 1000 * sqrt(mean(fit_error * fit_error))
    let fit_ones = mean(fit_sign gt 0) * fit_found

    * The same fit with a loss of the held state over the cycle, -loss vc_before, as
    * a third term, so that a leak of Cint1 does not move b.
    let fit_held_dev = fit_held - mean(fit_held)
    let fit_change_dev = fit_change - fit_change_mean
    let fit_s11 = mean(fit_sign_dev * fit_sign_dev)
    let fit_s12 = mean(fit_sign_dev * fit_held_dev)
    let fit_s22 = mean(fit_held_dev * fit_held_dev)
    let fit_t1 = -mean(fit_sign_dev * fit_change_dev)
    let fit_t2 = -mean(fit_held_dev * fit_change_dev)
    let fit_det = fit_s11 * fit_s22 - fit_s12 * fit_s12
    let fit_b_loss_mv = 1000 * (fit_t1 * fit_s22 - fit_t2 * fit_s12) / fit_det
    let fit_loss_pct = 100 * (fit_s11 * fit_t2 - fit_s12 * fit_t1) / fit_det
    echo "fit_cycles = $&fit_found"
    echo "fit_ones = $&fit_ones"
    echo "fit_a_mv = $&fit_a_mv"
    echo "fit_b_mv = $&fit_b_mv"
    echo "fit_residual_mv = $&fit_residual_mv"
    echo "fit_b_loss_mv = $&fit_b_loss_mv"
    echo "fit_loss_pct = $&fit_loss_pct"
  end
end
.endc
