* Phase margin and crossover of every loop named in the variable loops, from Tian's
* voltage and current returns tv_NAME and ti_NAME in the current AC plot. Include this
* after the deck's own control section.
*
* The phase is unwrapped from the lowest frequency and shifted there into -270 to 90
* degrees, where a negative-feedback loop with up to two integrators starts (0, -90 or
* -180). The margin is 180 plus the phase at the last unity crossing, never wrapped
* again, so a loop whose phase passes -360 degrees before crossover reads a negative
* margin, and so does a loop of the wrong sign. A loop that never crosses unity reads
* -180. loop_pm_worst is the least margin of all; ngspice does not expand {$loop}
* inside an if, so it is taken by arithmetic.
.control
let loop_pm_worst = 1000
foreach loop $loops
  let f_{$loop} = 0
  let phu_{$loop} = -360
  let t_{$loop} = (tv_{$loop}*ti_{$loop} - 1)/(tv_{$loop} + ti_{$loop} + 2)
  let mag_{$loop} = mag(t_{$loop})
  let ph_{$loop} = cph(t_{$loop})*180/pi
  let ph0_{$loop} = ph_{$loop}[0]
  let ph_{$loop} = ph_{$loop} - 360*floor((ph0_{$loop} + 270)/360)
  meas ac f_{$loop} when mag_{$loop}=1 fall=last
  meas ac phu_{$loop} find ph_{$loop} at=f_{$loop}
  let pm_{$loop} = 180 + phu_{$loop}
  let ugf_{$loop} = f_{$loop}/1e6
  let loop_less = pm_{$loop} lt loop_pm_worst
  let loop_pm_worst = loop_less*pm_{$loop} + (1 - loop_less)*loop_pm_worst
end
.endc
