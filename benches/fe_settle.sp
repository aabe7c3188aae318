CATRAC front-end settling and input reset residue in the +-2 pF range, full-scale steps
* Two runs, one a polarity. The input sits at full scale (C1 - C2 = +2 pF, then -2 pF)
* and d balances it for three cycles, so the front end has run full-scale charge
* before the fourth cycle turns d round and steps full scale plus the DAC at once.
* The final value is v1 5 ns before P2 falls, which holds the settled charge without
* int2's sampling kick or the CMFB refresh of P3. The residue is INP - INN 5 ns before
* P1e falls in the next P1, over its largest excursion in the first 200 ns of that P1,
* worse polarity. It is taken before P1e falls because the nodes float after that and
* move only by the reset's own charge, which Ch freezes and the next P2 cancels. The
* common-mode residue is printed beside it; at the slow corner it comes from the input
* common-mode loop returning its drive in P1 through the matched Cicm pair.
.param vdd=1.8
* 1.9427 g gives C1 - C2 = 2.000 pF with the excitation running (1.0295 pF/g)
.param accel_fs=1.9427
.param accel={accel_fs} range_code=3 t_release=20.2u powered=1 d_low=0 d_high=0
.include $ROOT/benches/front_end.spice
* The sensor model has a second, pulled-in operating point, which the operating point
* found at -1.9427 g at the slow and fast corners; its mechanical nodes are set near
* their linear value, which they share at DC.
.nodeset v(xsensor.force)={11.915*accel} v(xsensor.moving)={11.915*accel}
+ v(xsensor.damped)={11.915*accel} v(xsensor.spring)={11.915*accel}
.csparam d_level={vdd}
.csparam accel_full={accel_fs}

.control
set num_threads=1
save v(v1p) v(v1n) v(p1) v(p1e) v(p2) v(inp_pin) v(inn_pin) v(vcm_pin) v(dcap)

* d_src turns in the P3 before the fourth P1 rise, where the comparator takes it
let t_turn = 30.75u
let polarity = 0
let worst_settle = -1
let worst_residue = -1
let missing = 0

while polarity < 2
  * The second run starts from a fresh operating point with its own nodeset.
  if polarity = 0
    alter @vd[pulse] = [ $&d_level 0 $&t_turn 2n 2n 20u 40u ]
  else
    let accel_neg = -accel_full
    alterparam accel = $&accel_neg
    reset
    alter @vd[pulse] = [ 0 $&d_level $&t_turn 2n 2n 20u 40u ]
  end
  * A 20 ns step cap, as in the other front-end benches: at the fast corner it read
  * 0.0063% and 0.0049% against 0.0059% and 0.0049% with a 2 ns cap, in 5.4 rather
  * than 14.1 minutes (signoff sim side by side, 2026-12-21, with the counter of
  * commit ca24b61).
  tran 1n 37.6u 0 20n

  * A failed measure keeps its old value, so each one starts from a marker.
  let t_start = -1
  let t_end = -1
  let t_p1 = -1
  let t_p1_end = -1
  let t_open = -1
  meas tran t_start when v(p2)=0.85 rise=4
  meas tran t_end when v(p2)=0.85 fall=4
  meas tran t_p1 when v(p1)=0.85 rise=1 td=35u
  meas tran t_p1_end when v(p1)=0.85 fall=1 td=35u
  meas tran t_open when v(p1e)=0.85 fall=1 td=35u
  if t_start < 0 | t_end < 0 | t_p1 < 0 | t_p1_end < 0 | t_open < 0
    let missing = 1
  end

  * SETTLING
  let v1 = v(v1p) - v(v1n)
  let t_check = t_start + 0.8u
  let t_final = t_end - 5n
  meas tran v1_check find v1 at=$&t_check
  meas tran v1_final find v1 at=$&t_final
  meas tran input_pf avg v(dcap) from=$&t_start to=$&t_end
  let settle_pct = 100*abs(v1_check - v1_final)/abs(v1_final)

  * RESET RESIDUE
  let side_diff = v(inp_pin) - v(inn_pin)
  let side_cm = (v(inp_pin) + v(inn_pin))/2 - v(vcm_pin)
  let t_window = t_p1 + 200n
  let t_residue = t_open - 5n
  let t_p1_last = t_p1_end - 5n
  meas tran diff_high max side_diff from=$&t_p1 to=$&t_window
  meas tran diff_low min side_diff from=$&t_p1 to=$&t_window
  meas tran diff_left find side_diff at=$&t_residue
  meas tran diff_end find side_diff at=$&t_p1_last
  meas tran cm_left find side_cm at=$&t_residue
  let diff_step = abs(diff_high)
  if abs(diff_low) > diff_step
    let diff_step = abs(diff_low)
  end
  let residue_pct = 100*abs(diff_left)/diff_step
  let diff_end_mv = 1000*diff_end
  let cm_left_mv = 1000*cm_left

  if polarity = 0
    echo "input_neg_pf = $&input_pf"
    echo "error_neg_pct = $&settle_pct"
    echo "v1_neg = $&v1_final"
    echo "residue_neg_pct = $&residue_pct"
    echo "diff_p1_end_neg_mv = $&diff_end_mv"
    echo "cm_residue_neg_mv = $&cm_left_mv"
  else
    echo "input_pos_pf = $&input_pf"
    echo "error_pos_pct = $&settle_pct"
    echo "v1_pos = $&v1_final"
    echo "residue_pos_pct = $&residue_pct"
    echo "diff_p1_end_pos_mv = $&diff_end_mv"
    echo "cm_residue_pos_mv = $&cm_left_mv"
  end
  if settle_pct > worst_settle
    let worst_settle = settle_pct
  end
  if residue_pct > worst_residue
    let worst_residue = residue_pct
  end
  let polarity = polarity + 1
end

* WORST OF BOTH POLARITIES
if missing = 0
  echo "error_pct = $&worst_settle"
  echo "reset_residue_pct = $&worst_residue"
else
  echo "a phase edge was not found, so no figure is given"
end
.endc
.end
