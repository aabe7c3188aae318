* Change of the first integrator's held state over one P1, as a share of the state
* just before it. Include this once for every case, after a control section that sets
* the variables held_case (the figure's name) and held_rise (which P1 rise to read).
* The current plot must hold held_voltage (Cint1, side p minus side n) and
* hold_phase (P1), and the vectors held_worst, held_found and held_expected, which the
* deck starts at 0, 0 and its number of cases. The case with the largest change gives
* held_change_pct, signed, once every case has been found.
.control

* P1 EDGES
* A failed measure keeps its old value, so each one starts from a marker.
let held_t_rise = -1
let held_t_fall = -1
meas tran held_t_rise when hold_phase=0.9 rise=$held_rise
if held_t_rise > 0
  meas tran held_t_fall when hold_phase=0.9 fall=1 td=$&held_t_rise
end

* STATE BEFORE AND AT THE END OF P1
* Read 5 ns before each edge, so that the isolation is still closed before P1 and
* still open at its end.
let held_before = 0
let held_after = 0
let held_valid = 0
if held_t_rise > 0 & held_t_fall > held_t_rise
  let held_t_before = held_t_rise - 5n
  let held_t_after = held_t_fall - 5n
  meas tran held_before find held_voltage at=$&held_t_before
  meas tran held_after find held_voltage at=$&held_t_after
  let held_valid = abs(held_before) gt 50m
end

* RESULT
if held_valid
  let held_change = 100*(held_after - held_before)/held_before
  echo "$held_case = $&held_change"
  let held_found = held_found + 1
  if abs(held_change) > abs(held_worst)
    let held_worst = held_change
  end
  if held_found = held_expected
    echo "held_change_pct = $&held_worst"
  end
else
  echo "$held_case: no P1 or no held state at P1 rise $held_rise, so no figure"
end
.endc
