Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand and in small difference equations. A second reading of the plan
added one case. The table keeps each finding with its failing case, its severity, the fix
that the design carries, and the test or run that covers it. Findings that the first
transistor-level runs added are at the end.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A fixed Ccomp is MIM and the sensor is not. At the slow corner (MIM +11.5%) the P2
       mass step leaves about -3.3 pC of common-mode charge on each summing node, a
       -60 mV step that the 0.5 pF wire imbalance turns into about -20 fF of offset.
     - high
     - An input common-mode loop (ICMFB) senses the mean of INP and INN against its value
       at the end of P1 and returns the residual through a matched capacitor pair. The
       pair is 9 pF per side, not 3 pF (see DR1b).
     - Row ``summing_cm_step`` (bench ``fe_cm``) at every corner, with the planted fault
       ``icmfb_return_open``; the ICMFB loops in ``fe_loop``.
   * - DR2
     - The gap law alone gives -75 dB of third harmonic at 1 pF peak, against the -80 dB
       THD row, if the sensor drives the stimulus.
     - high
     - The model's SNDR and THD stimulus is a pure capacitance tone; the sensor's own
       distortion goes in the datasheet separately.
     - Not built yet: the real-number model and its spectral tests are on the pending list.
   * - DR3
     - A small autozero transmission gate passing 0.9 V at ss, 1.7 V, -40 C is about
       7 kOhm and leaves 46 to 60 degrees in the unity-gain autozero loop.
     - medium
     - The switch was measured at 50 kOhm at the slow corner with the plan's 5/10 um
       devices, so it is now 75/150 um, under 2 kOhm. The stability bench includes it.
     - Row ``stability_frontend`` (bench ``fe_loop``, autozero loop) at every corner.
   * - DR4
     - CMFB1 refreshes only in P3 while reset holds P1, so its averaging capacitors
       start at 0 V and the output common mode takes about 40 cycles to recover.
     - medium
     - While RST_N is low both CMFBs refresh at every MCLK edge, with a gap between
       refresh and sample. Records start 16 cycles after reset.
     - The logic bench checks the reset behaviour; the whole-circuit records start from a
       supply ramp and reset.
   * - DR5
     - A 10 ns phase gap needs about 30 kit cells and pushes the whole circuit past its
       CPU budget.
     - high
     - Gaps of 2 to 5 ns at the fast corner from one RC delay (a kit buffer, 16 kOhm of
       high-resistance poly, 0.2 pF of MIM and a kit buffer), because a chain of kit
       delay cells needed eight cells and set most of the whole circuit's time points.
       PHASEGEN has 13 cells and the delay two.
     - Rows ``phase_gap`` (every corner) and ``phase_gap_fast`` (bench ``phasegen_gap``);
       the seconds per cycle in the README.
   * - DR6
     - int2 samples v1 of the same cycle, so DAC2 must be a1 c2 (0.0625 V); four times
       that leaves half the input in v1 and costs 1.7 %FS on a 256-cycle mean.
     - medium
     - Cs2 2 pF, Cint2 4 pF, Cdac2 83 fF.
     - Row ``function_typical`` with a 0.9 FS input (bench ``agreement``).
   * - DR7
     - The noise table used the wrong autozero load and summed wrongly.
     - low
     - Ch 30 pF per side.
     - Row ``noise`` (bench ``fe_noise``), which prints each term.
   * - DR8
     - Electrostatic softening moves the sensor's scale by 1.4%, so an input stated as
       g x 1.015 pF carries a gain error that is not the circuit's.
     - low
     - Benches state their input as the sensor model's own C1 - C2.
     - ``tests/sensor.test`` runs the sensor check: resonance, capacitance per g at rest
       and the softening with excitation.
   * - R2.1
     - Full scale is 2 Cdac1 and Cdac1 is MIM, so at the fast corner (MIM -11%) full
       scale is +-0.445 pF. A 0.9 FS input of 0.45 pF is above it and the loop saturates,
       while the function row, at half scale, still passes.
     - high
     - A whole-circuit check at 0.9 of the specified full scale runs at the slow and
       fast corners and misses (10.72 and 10.22 %FS against 10). The gain trim common to
       both ranges on every Cdac1 unit is not built yet; both are on the pending list.
     - Row ``function_fullscale`` (bench ``fullscale``), pending.
   * - DR1b
     - 3.3 pC into a 3 pF return pair needs 1.1 V of drive, but the ICMFB output swings
       about 0.5 V from mid-supply at the fast corner, so the loop saturated with 16.8 mV
       (slow) and 33.7 mV (fast) left at the end of P2.
     - high
     - Cicm is 9 pF per side and the ICMFB is a two-stage amplifier of 50 uA; the step
       left is under 0.2 mV at every corner.
     - Row ``summing_cm_step``.
   * - DR9
     - Driving the excitation and DAC1 from P1 itself lets them step while the autozero
       switches are still opening.
     - medium
     - The logic makes pexc, P1 held through the gap after it, so the steps come at the
       start of P2 and return once P1 has isolated Cint1.
     - The logic bench checks the order of pexc against P1 and P2.
