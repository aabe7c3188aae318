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
     - Rows ``sensor_resonance``, ``sensor_scale`` and ``sensor_softening`` (bench
       ``sensor_check``): resonance, capacitance per g at rest and the softening with
       excitation.
   * - R2.1
     - Full scale is 2 Cdac1 and Cdac1 is MIM, so at the fast corner (MIM -11%) full
       scale is +-0.445 pF. A 0.9 FS input of 0.45 pF is above it and the loop saturates,
       while the function row, at half scale, still passes.
     - high
     - A whole-circuit check at 0.9 of the specified full scale runs at the slow and
       fast corners and misses (14.78 and 10.34 %FS against 10 in the clean-clone CI run
       of commit 06bfc04). The gain trim common to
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
   * - R3.5
     - With the start-up devices removed the bias settled at 6.33 uA at tt (10.36 uA when
       started), and the start-up row still read met, because its figure was the time to
       reach the run's own final value.
     - high
     - The bench loads the bias with the real bias inputs of OTA1, OTA2 and the ICMFB,
       and a second copy on a steady supply, forced onto its running state by node sets,
       gives the currents of a started bias. The figure is the time after the supply ramp
       until every output stays within 5% of the forced copy, and reads 1000 us (never)
       when an output is still outside at the end of the run.
     - Row ``bias_startup`` (bench ``bias_start``) at every corner, with the planted fault
       ``bias_startup_removed``, which it catches at tt and slow (6.34 and 6.65 uA against
       10.38 and 9.66 uA). At fast (105 C) the bias without its start-up devices still
       starts from leakage, within 3.5 us of the ramp, so the row is met there and the
       fault is a listed miss at that corner.
   * - R3.7
     - A home-made runner kept its own corners, options and cell list and exited 0 when
       ngspice failed, and a Tcl test ran and judged the sensor bench.
     - medium
     - Benches run through ``signoff sim`` while designing. ``make`` and ``make
       cycle-time`` run plain decks with ngspice, and fail when ngspice gives no figure.
       The sensor check is a bench with its own rows.
     - Rows ``sensor_resonance``, ``sensor_scale`` and ``sensor_softening`` (bench
       ``sensor_check``).
   * - R3.6
     - Reset was released at 24.000 us, on an MCLK falling edge, so the phase sequence
       started on a race, and the records averaged DOUT over time windows that weighed
       their first and last bits by 0.876 and 0.124.
     - medium
     - Reset is released at 24.25 us, a quarter period from the MCLK edges. The records
       count DOUT at the rising edges of DSTB in a window that starts and ends away from
       them, and print no density unless the window holds exactly the record's number
       of bits.
     - ``tests/bit_count.test`` runs the records' own count on a known stream (which a
       count on the falling edges would misread), on a window one bit too long, and on a
       stream with a missing edge; the last two must print no density. Rows
       ``function``, ``function_fullscale`` and ``function_typical`` use the count.
   * - P4.2
     - One 272-cycle record is about 27 minutes on a quiet core and twice that under
       contention, and CI's time is that of its longest record.
     - high
     - Not met. The whole circuit runs at 0.49 to 0.62 of the first circuit's CPU a
       cycle (reltol=1e-4, trtol=20, bypass). Two extra breakpoints in each MCLK ramp
       keep the kit-cell logic in sequence at reltol=1e-3, but every looser setting that
       was tried moved the offset bench's samples by 1.6 to 26 fF, and backward Euler,
       which kept them, costs 0.72. With ideal logic the floor at reltol=1e-4 with bypass
       is 0.27, above a fourth. The design failures notes (Simulation) give each
       setting's cost and charge error.
     - CI's own run time, on the pending list as ``ci_time``.
   * - R3.3
     - After the settling bench's step, INP - INN was still -58.8 mV at the end of P1 at
       the slow corner, because the 1/2 um reset tgate drives about 88 pF (a time
       constant near 18 us there).
     - high
     - The reset is five 60/120 um devices with their own buffer from P1e, about
       0.5 kOhm at slow, so the summing nodes settle in about 45 ns; its charge is frozen
       on Ch and cancels. INP - INN is 0.013% (slow), 0.0001% (tt) and 0.0008% (fast)
       of its P1 excursion when the reset opens (signoff sim of fe_settle, 2026-12-20).
       At slow the common mode is 0.97 mV above VCM then, from the input common-mode
       loop returning its drive through the Cicm pair in P1; it is the same on both
       sides.
     - Row ``reset_residue`` (bench ``fe_settle``, both polarities) at every corner.
   * - R3.4
     - Settling was 0.144% at 0.8 us at the slow corner, still 0.051% with four-fold
       wider Cint1 switches, and the bench stepped 0.9 FS in one polarity on the first
       cycle after reset, against a final value that held int2's sampling kick.
     - high
     - The slow part was the input common-mode loop: its charge crosses the Cint1 range
       and isolation switches, whose resistance at slow is 20 times higher on v1's high
       side than on its low side. Those switches now have their PMOS in their own wells
       at four times the NMOS width. The bench runs three cycles at full scale with d
       balancing the input, then steps full scale plus the DAC in each polarity, and
       takes the final value 5 ns before P2 falls. The isolation switch's tied well
       leaks the held state at the fast corner; that is open (design failures notes).
     - Row ``settling`` (bench ``fe_settle``) at every corner: 0.0033% (tt), 0.0060%
       (slow) and 0.0092% (fast) on the schematic (signoff sim, 2026-12-20). The
       extracted view is still pending.
   * - P4.5 (front end)
     - Small switches sized from the nominal slow-corner resistance have no margin for
       threshold mismatch.
     - medium
     - The front end's reset, range, isolation and clear switches are now 60/120 um
       devices or copies of them, whose 3 sigma threshold mismatch is about 4 mV (scaled
       by gate area from about 20 mV at 2/4 um), and the reset and clear settle with
       the 2.5-fold resistance well inside their time. The
       range clear was 2/4 um (a time constant of about 3 us for a one-P1 clear) and is
       now 60/120 um. The autozero switch was sized at 75/150 um before.
     - Rows ``reset_residue`` and ``settling`` at every corner; no mismatch run of the
       front-end switches has been made.
