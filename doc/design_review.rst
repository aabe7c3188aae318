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
       PHASEGEN has 13 kit cells, and the gap delay and the counter's two state
       copies are RC delays of two kit buffers each, 19 kit cells in all.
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
     - TRIM[3:0] trims every Cdac1 unit, common to both ranges; on a chip the code is
       set per die by a calibration against a known input, and the records take it from
       a search on DAC1 alone at their corner.
     - Row ``function_fullscale`` (the 0.9 full-scale records of bench ``modulator``,
       at slow and fast).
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
       setting's cost and charge error. The front-end changes that close R3.1 to R3.4
       and R3.13 then raised a 64-cycle record from about 15 to 23-26 minutes beside the
       other runs, so a clean-clone CI run needs about 95 minutes.
     - CI's own run time, on the pending list as ``ci_time``.
   * - P4.3
     - A 2% trim step is 5 fF on a 0.25 pF unit, under the smallest MIM drawn, and the
       fast corner needs about +12%.
     - medium
     - Every DAC1 unit is a 211 fF base capacitor and four trim bits of 12 fF units
       (1, 1, 2 and 4), set by TRIM[3:0] and common to both ranges. Bit 0 swings from
       VCM, half the reference swing, for a 2.38% step at tt. The kit's corners move
       DAC1's charge at a fixed code by +13.5 to +15.6% (slow) and -12.6 to -14.2%
       (fast), so the range is -15.7% to +20.0% at tt (``signoff sim`` of bench
       ``trim_search`` at commit 7b0f0d4, 2026-12-22).
     - Row ``trim_code`` (bench ``trim_search``) at every corner; rows ``function``,
       ``function_fullscale``, ``function_typical`` and ``range_ratio`` run at the
       searched code, and ``make trim-sweep`` records the ratio at every code.
   * - P4.4
     - DAC1 units drawn 5% small would be absorbed by the search, and a 64-cycle mean
       resolves about 3 %FS a bit, more than the trim residual.
     - medium
     - The range is only as wide as the corners need, and the search flags a code at
       either end. Each whole-circuit record runs the search itself first, and fails
       on a code at an end. The records print a mean corrected for the change of the
       first integrator's state beside the raw mean.
     - Row ``trim_code`` with the planted fault ``dac1_unit_small``, which takes code 15
       at fast; the corrected means printed by benches ``modulator`` and ``agreement``.
   * - R3.8 (margins)
     - The loop benches wrapped the margin into -180 to 180 degrees, so a loop whose
       phase had passed -400 degrees at crossover read 140 degrees.
     - medium
     - The loop benches share ``benches/loop_margin.spice``, which unwraps the phase
       from the lowest frequency, starts it between -270 and 90 degrees, and never wraps
       the margin again.
     - ``tests/loop_margin.test`` runs those lines in ngspice on loops written in closed
       form: two poles (51.90 degrees), five poles past -360 degrees (-224.4), the worst
       of two loops in both orders, and a loop with no crossover (-180) or of the wrong
       sign (-89.9).
   * - R3.12
     - The kit's cell netlists carry no junction areas, so the logic's edges and the
       phase gaps were simulated without junction capacitance.
     - low
     - An estimate: ``tools/netlist_to_spice.tcl`` appends a copy of every kit cell that
       the logic and the gap delay use, each device with a drain and a source of its
       width by 0.29 um (a diffusion shared by two devices counts twice), and the logic
       instantiates those copies. The cells are not extracted from the kit's layouts.
     - Rows ``phase_gap`` and ``phase_gap_fast`` (bench ``phasegen_gap``): 2.54 to 2.93 ns
       at fast, 3.47 ns at tt and 5.87 ns at slow with the junctions (``signoff sim``,
       2026-12-20), against 2.51, 3.43 and 5.78 ns without.
   * - R3.1
     - The noise bench converted the noise of the summing nodes with a nominal 58 pF.
       Once the reset opens, a summing node floats on Ch and follows the OTA1 gate by
       about a third, while P2 moves C_sum times the gate change onto Cint1, so the
       autozero term read a third of its size; flicker was counted without the CDS
       transfer.
     - high
     - The estimate reads OTA1 at the gate. C_sum is measured in the deck at each corner
       as the charge that the P2 network moves onto Cint1 per volt at the gate, flicker
       is weighted by the CDS transfer over the 3 us from the autozero sample to the
       isolation of Cint1, and each term is printed. The networks' operating point was
       also wrong (OTA1's outputs at 0.60 and 0.19 V) and is now held on VCM.
     - ``tests/noise_charge.test``: 1 mV at the gate of an ideal front end at the
       autozero sample puts 57.995 fC on Cint1 in a transient, and the bench's
       conversion gives 58.00 fC; a deck with one gate unnamed must print no figure.
       Rows ``noise``, ``noise_typical`` and ``noise_budget`` (bench ``fe_noise``) at
       every corner.
   * - P4.1
     - The noise target covered only the autozero white term. At 105 C the flicker after
       CDS and the P2 term were each large enough to miss 6 aF/rtHz on their own.
     - high
     - A four-term budget at 105 C (autozero 3.0, P2 2.0, flicker 2.5, rest 1.0 aF/rtHz,
       4.5 in quadrature), with C_sum counted without Cint1. OTA1's input pair is 128/1
       (four times the area) with 170 uA of tail, and its outputs carry 36 pF each in P1
       only. ``signoff sim`` of bench ``fe_noise``, 2026-12-20: 4.35 (tt), 4.04 (slow)
       and 4.77 aF/rtHz (fast); at fast the terms are 2.76, 2.34, 2.36 and 2.03, and the
       rest is mostly the autozero switch's kT/C, which the P1 load lets through. The
       budget of 4.5 is not met at fast; the design failures notes (Noise) give the
       attempts. With the switches of R3.3 and R3.4 merged, the clean-clone run of commit
       8741245 read 4.31, 4.01 and 4.85 aF/rtHz, so the stretch row's 4.8 is missed at
       fast too.
     - Row ``noise`` at every corner on the schematic, with each term printed; the
       stretch row ``noise_budget`` (4.8) prints the margin against the budget. The
       extracted front end does not exist yet.
   * - R3.11
     - At fast the PMOS cascodes kept 36 mV at +-0.5 V differential and the gain there
       was 71.7 dB against 70; at slow the tail kept 4 mV at VCM - 0.1 V.
     - low
     - The OTA1 input pair and sources were resized for noise (see R3.1), and a bench
       now holds the OTA's gain to the plan's budget with the real bias block.
     - Rows ``ota1_gain`` (at least 70 dB at -0.5, 0 and +0.5 V differential output,
       every corner), ``ota1_gain_input_cm`` (at slow, input common mode VCM +-0.1 V),
       ``ota1_gm`` and ``ota2_gain`` (bench ``ota_gain``). At fast OTA1 has 70.07 dB,
       only just (``signoff sim``, 2026-12-20). DC gain does not depend on the range's
       load, so one bench covers both ranges.
   * - R3.2
     - int2 alone with its real neighbours and v1 = +0.2 V through 200 Ohm gave c2 =
       0.310 at the slow corner against 0.4998 at tt: Cs2 took 0.120 V of 0.200 V in
       P3 and the DAC2 step was 44.9 mV. The 2/4 um and 1/2 um transmission gates
       passing 0.9 V are 133 and 359 kOhm there.
     - high
     - Every int2 switch is sized for 2.5 times its slow-corner resistance: sample,
       reset, park and share 24/48 um, clear 12/24 um, each phase through a local
       two-inverter driver. c2 reads 0.50058 (tt), 0.50004 (slow) and 0.50015 (fast),
       with Cs2 holding 200.0 mV of a 200 mV v1 and the clear leaving no measurable
       v2 (signoff sim of ``int2_gain``, 2026-12-20). With every switch at 1/2.5 of its
       width, c2 still reads 0.49952 at slow and Cs2 takes 199.94 mV (same bench on a
       copy of the cell, 2026-12-20).
     - Row ``int2_gain`` (bench ``int2_gain``: real logic, bias and comparator, a v1
       step with both polarities of d, then a range-change clear) at every corner.
   * - P4.5
     - A small switch's 3-sigma threshold draw makes it 1.4 to 2.7 times slower at the
       slow corner, so one sized for 1% settling leaves 4 to 18%.
     - medium
     - int2's switches are sized for 2.5 times their nominal slow-corner resistance,
       and the gain row runs ten mismatch samples at slow: c2 reads 0.49999 to 0.50025,
       with Cs2 holding 200.0 mV of v1 in every sample (signoff sim of ``int2_gain``
       at slow with 10 samples, 2026-12-20).
     - Row ``int2_gain_mismatch`` (bench ``int2_gain``, 10 samples at slow).
   * - R3.9 (int2)
     - int2_loop biased OTA2 from an ideal 10 uA source, where the real bias gives
       9.65 to 11.38 uA over the corners, and stood in a lone capacitor for DAC2.
     - medium
     - Each loop copy in int2_loop now takes its bias from the real bias block, whose
       other outputs feed the real bias inputs of OTA1 and the ICMFB, and carries the
       real DAC2 cell and the new switches and capacitor units. The worst phase margin
       is 75.9 (tt), 76.3 (slow) and 75.7 degrees (fast) (signoff sim of
       ``int2_loop``, 2026-12-20). The gain bench drives int2 from the real logic and
       bias with the comparator as its load.
     - Row ``stability_integrator2`` (bench ``int2_loop``) at every corner; rows
       ``int2_gain`` and ``int2_gain_mismatch``.
   * - R3.13 (int2)
     - Cs2 was one 31.47 um square and Cint2 one 44.57 um square, beyond the 30 um that
       the kit's generator draws. With the MIM perimeter term their ratio was also
       0.5017, not 0.5.
     - medium
     - Cs2 is two and Cint2 four separate 1 pF units of 22.02 um, each its own
       instance with 20 fF of bottom-plate load, so c2 is 0.5 by construction and each
       unit draws its own mismatch.
     - Rows ``int2_gain`` and ``int2_gain_mismatch``.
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
   * - R3.9 (front-end loops)
     - fe_loop and int2_loop fed their OTAs from ideal 10 uA sources, and fe_loop keeps
       its own copy of the front end, which had fallen behind the cell's switches.
     - medium
     - Both loop benches now take their bias from the real bias block. fe_loop's copy
       carries the cell's present reset, range and isolation switches and the OTA1 load
       of P1. The copy itself stays, because its loops are opened by probes inside it;
       replacing it by the cell is not done.
     - Row ``stability_frontend`` (bench ``fe_loop``): 71.5, 67.3 and 74.4 degrees at tt,
       slow and fast (``signoff sim``, 2026-12-20).
   * - R3.13 (front end, DAC1, ICMFB)
     - Cint1 and Ch units were 54.62 um, Ccomp units 48.48 um, Cicm 66.93 um and the
       ICMFB's Cx 54.77 um square, beyond the 30 um that the MIM generator draws.
     - medium
     - Every capacitor of the front end is now an array of separate unit instances of at
       most 30 um: Ch 20, Cint1 16 and Cicm 6 units of 27.23 um (1.5 pF), Ccomp 16 units of
       24.16 um (1.18 pF) a side, the OTA1 load of P1 22 units of 30 um, Cx four units of
       27.3 um. The DAC1 units are 10.11 um with trim units of 2.29 um and a 30 um
       reservoir. Totals at tt are within 0.02% of the single squares.
     - Each unit takes its own mismatch draw in rows ``offset`` and ``range_ratio``; the
       front-end rows run on these netlists. The layout that must match them is not
       drawn yet.
   * - R5.1
     - Cint1 lost 1.09% (tt) and 1.94% (slow) of its held state at every P1 edge
       through the isolation switch, whose PMOS well follows the OTA output while the
       output swings to the autozero level. A leak of the first integrator is a gain
       error of about the same size.
     - high
     - The excitation and DAC1 now return one RC gap delay after P1 rises (4.3 ns at tt,
       3.2 at fast, 7.2 at slow), after the isolation has opened and the reset has
       closed. The switch itself is not mended: a vdd-well switch with half-size dummies
       and break-before-make drives read -0.50, -0.75 and +2.00% and failed settling at
       slow (0.041%), the well-tied switch opened before the autozero read -7.5%, and
       isolation on the input side does not hold vc by construction (design failures
       notes). The front end keeps its switch and its simultaneous P1 edges.
     - Row ``held_state`` (bench ``fe_hold``), on the pending list: -1.16, -2.12 and
       +0.18% at tt, slow and fast in the +-0.5 pF range (``signoff sim``,
       2026-12-21). Its measurement lines have known-answer cases in
       ``tests/held_change.test`` and the edge timing in ``tests/edge_order.test``.
   * - R5.2
     - DAC1 charge was 1.4% larger in the whole circuit than on its own bench. Its gates
       were pexc XNOR d, and d moved within 0.3 ns of pexc, so the plates could move
       before the isolation opened or glitch.
     - high
     - d is held by a latch open while pexc is high, and each DAC1 gate is a mux that
       takes d while pexc is high and the held decision otherwise, so the plates move
       once at each pexc edge whatever d's time. DOUT and DAC2 take the held decision.
     - Row ``dac_in_situ`` (tt): 0.89% at the front end kept, 0.14% with the held-state
       loss fitted as a third term, and -0.14% on the trial front end with the vdd-well
       switch (``signoff sim``, 2026-12-21); on the pending list with the held state.
       The fit has known-answer cases in ``tests/charge_fit.test``. The logic bench
       checks the DAC1 edges.
   * - R5.3
     - The comparator offset ramp started at -18 mV, so an offset of +25 mV printed
       -15.75 mV and passed the +-20 mV row.
     - medium
     - The ramp runs from -45 to +45 mV at 1 mV a decision, and the bench prints no
       figure when d is high at the first counted decision or never rises.
     - ``tests/comp_offset.test`` runs the same lines on an ideal clocked comparator at
       +25 and -25 mV (+25.05 and -24.95 mV) and with the offset beyond either end of the
       ramp (no figure). Row ``comparator_offset``: -6.98 to 8.02 mV over 10 samples at
       tt (``signoff sim``, 2026-12-21).
   * - R5.4
     - The front-end benches moved d 30 ns after P1, so they never saw the race of R5.2.
     - low
     - The front-end benches take d from a comparator of their own clocked by P1, as in
       the whole circuit. Its input is +-25 mV, so it decides 0.6 ns after P1 at fast,
       where the whole circuit's comparator takes 0.6 to 2.4 ns at tt.
     - Rows ``held_state``, ``settling``, ``summing_cm_step``, ``offset`` and ``noise``
       run on these benches.
   * - R5.5
     - The 75/150 um autozero switch was 2.03 kOhm passing 0.9 V at ss, 1.7 V, -40 C,
       against 2 kOhm.
     - low
     - 90/180 um, 1.67 kOhm there (a +-1 mV DC sweep at 0.9 V with the gates at 1.7 V
       and 0 V).
     - Rows ``stability_frontend`` and ``settling`` at slow.
   * - R5.6
     - The trim capacitors of bits 2 and 3 were single instances with m = 2 and m = 4,
       so their units shared one mismatch draw.
     - low
     - Every trim unit is its own instance.
     - Row ``range_ratio``: 3.9975 to 4.0003 over 10 samples at tt (``signoff sim``,
       2026-12-21).
   * - R5.7
     - The whole circuit cost 0.92 of the first circuit's CPU a cycle on one machine
       (0.78 side by side on this one), not 0.6.
     - high
     - The phase counter takes its next state from a copy of the state that stands
       still across the rising MCLK edge, so the breakpoint source in the MCLK ramps is
       gone (769 points a cycle against 905). The copy was first a flop clocked by the
       fall of the late MCLK, which lost a capture at slow; it is now the state through
       two RC gap delay cells, which hold nothing. The repairs of R5.1 and R5.2 added 107 MOSFETs to the logic,
       and the ratio is 0.81. A looser chgtol cut the time to 0.53 to 0.63 but moved
       the held state, so it was not taken. The 0.9 full-scale records now run in the
       ``modulator`` bench and start in the first minute; the agreement bench, whose
       records cannot end within CI's time, stops at 5 minutes; the settling bench
       caps its step at 20 ns like the other front-end benches.
     - The eight-cycle deck side by side with the first circuit (374.6 s against 462.0 s
       of transient, 2026-12-21, on an 8-core AMD EPYC machine); the chgtol runs in the
       design failures notes; ``ci_time`` on the pending list.
   * - R5.8
     - A clear trim bit's plate floated and followed the P2 summing-node dip below
       ground; range ratio 4.025 at slow.
     - high
     - An nfet on the bit's complement holds it on VREFN.
     - Row ``range_ratio``, DAC1 copy on the summing nodes.
   * - X1
     - At ff, 1.7 V, 105 C, a crossing of the specified ranges that no locked corner
       covers, OTA1's PMOS cascode bias fell to 0.09 V, the cascodes went into triode
       at the high output, and the gain over +-0.5 V differential was 52.6 dB (55.1 dB
       at ss, 1.7 V, 105 C).
     - medium
     - The PMOS bias diode is 2/4 instead of 1/4. The gain is now 76.2 dB or more at the
       three locked corners and 71.1 dB or more at every crossing run but ff, 1.7 V,
       105 C, where it is 64.6 dB over +-0.5 V and 73.2 dB over the +-0.35 V that v1
       reaches.
     - ``ota_gain`` at the crossings (``signoff sim`` of a configuration outside CI,
       2026-12-21); the remaining miss is on the pending list as ``crossed_ota1_gain``.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at six crossings of the specified
ranges that the locked corners do not cover: ss at 1.7 V and -40 C with low resistors
and capacitors, ff at 1.7 V and 105 C with low and with high passives, ss at 1.7 V and
105 C with high passives, sf at 1.7 V and -40 C with high passives, and fs at 1.9 V and
105 C with low passives (``signoff sim`` of a configuration kept outside the project,
2026-12-21). The locked corners are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Bench
     - Worst figure over the six crossings
     - Run on
   * - ``comp_decide``
     - 1.67 ns decision at 1 mV (ss, -40 C), no wrong decision
     - commit a85d2ea
   * - ``bias_start``
     - 0.41 us; the OTA1 bias current spans 8.20 to 13.15 uA against 10.38 uA at tt,
       -21% and +27%, outside the plan's +-20%, because the resistor corner sets the
       constant-gm current (listed, no row)
     - commit a85d2ea
   * - ``exc_settle``
     - 27.1 ns (sf, -40 C)
     - commit a85d2ea
   * - ``ota_gain``
     - 64.6 dB over +-0.5 V at ff, 1.7 V, 105 C after the bias diode fix (X1 above);
       OTA1 draws 335 uA at ss, -40 C with low resistors, over the plan's 300 uA
     - commit a85d2ea
   * - ``int2_gain``
     - 0.50003 to 0.50033; with the counter's RC state copies 0.50004 to 0.50034, every
       P4 in place
     - commit a85d2ea, before the logic's edge-order changes; again on commit c018a7b
       (2026-12-21)
   * - ``trim_search``
     - codes 2 and 13, none at an end of the range
     - commit 2e9cf93
   * - ``fe_loop``
     - 66.2 degrees (ss, -40 C, low passives)
     - the tree of commit 7dcc3fa
   * - ``phasegen_gap``
     - gaps 2.82 to 5.60 ns, excitation lead at least 3.59 ns; with the counter's RC
       state copies gaps 2.80 to 5.57 ns, lead at least 3.60 ns
     - the tree of commit 7dcc3fa; again on commit c018a7b (2026-12-21)
   * - ``fe_cm``
     - 0.10 mV, run at the ss, -40 C, low-passive and the ff, 1.7 V, 105 C, low-passive
       crossings only
     - the tree of commit 7dcc3fa

The settling, noise, offset, held-state and range-ratio benches, and the whole-circuit
records, were not run at the crossings.
