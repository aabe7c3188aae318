Design failures
===============

Each failure met while building CATRAC, with its cause and the fix that was made.

Front end and integrators
-------------------------

- **Autozero switch far above 2 kOhm at the slow corner.** A transmission gate of
  5/10 um passing 0.9 V at 1.7 V and -40 C is about 50 kOhm, and left 32 degrees in
  the autozero loop. Both devices are near threshold there. The gate is now
  75/150 um, under 2 kOhm, with its own local driver so that the logic's P1 line
  stays light.
- **Input common-mode loop saturated.** With the plan's 3 pF return pair the ICMFB
  output ran into its swing limit and left -16.8 mV (slow) and +33.7 mV (fast) at the
  end of P2. The pair is now 9 pF per side.
- **ICMFB too slow at 9 pF.** The single-stage amplifier crossed over at 0.24 MHz at
  the fast corner and still left +8.2 mV. A two-stage amplifier with a capacitor
  switched in for the autozero loop now crosses at 1.0 to 1.5 MHz.
- **ICMFB charge injection.** A wide transmission gate in the autozero path gave a
  -12 mV step at tt. The switch is an NMOS with a half-size dummy, and the VCM
  reference is sampled through an identical switch so that the charge cancels.
- **Cint1 isolation switches slowed settling.** At 10/20 um they put several kOhm in
  series with 24 pF inside the P2 loop. At 60/120 um settling was still short of 0.01%
  in 0.8 us at the slow corner; the entry on the common-mode drop below gives the rest.
- **Offset 3 sigma of -10.7 fF.** Ccomp, Ch and Cint1 were single instances with a
  multiplier, so each took one mismatch draw for all its units and the Ccomp mismatch
  between the sides came out twice too large. Each unit is now its own instance; the
  30-sample run gives -2.67 fF mean and 1.72 fF sigma.
- **The front end did not integrate at the fast corner.** The front-end benches
  released reset after two MCLK periods, before the CMFB had refreshed away the charge
  that the operating point left on its averaging capacitors, so OTA1's outputs sat at
  0.37 V. The benches now hold reset for about 20 MCLK periods, as the whole circuit
  does.
- **Unused Cint1 units loaded the summing node.** Parking the output plates of units
  2 to 4 on VCM in the narrow range added 18 pF to each summing node. They now float
  in the narrow range, and the clear on a range change sets them again.
- **The input reset did not reset the summing nodes.** A 1/2 um reset tgate passing
  0.9 V is about 360 kOhm at the slow corner against some 88 pF on each summing node.
  In a copy of the old settling bench that saved the summing nodes (signoff sim at
  slow, 2026-12-20), INP - INN was still -61.4 mV at the end of the P1 after the step
  and the common mode sat at 0.933 V. The reset is now five 60/120 um devices (about
  0.5 kOhm at slow, a time constant near 45 ns) with its own buffer from P1e, and the
  same copy left -0.006 mV. Its charge is frozen on Ch and cancels. On the new settling
  bench the residue is 0.013% of the P1 excursion at slow.
- **Settling at the slow corner was set by the input common-mode loop.** In the last
  0.6 us of P2, v1 crept by 1.5 mV with a time constant of about 0.22 us, the same as
  the ICMFB's, while INP - INN and the OTA1 gates stood still. The ICMFB's charge flows
  through Cint1 into the output common mode, so the range and isolation switches carry
  a common-mode current. At slow a 60/120 um tgate is 150 Ohm at 0.77 V but 3.1 kOhm at
  1.0 V and 5.6 kOhm at 0.95 V, where both devices are near threshold and the PMOS has
  0.7 V of body bias, so v1's two sides drop differently and the difference settles at
  the ICMFB's pace. Ten-fold wider plain tgates still left 0.011% on the old bench.
  The PMOS of these switches now sit in their own wells, tied to the side nearer the
  OTA output, at four times the NMOS width (at slow, 850 Ohm peak instead of 5.6 kOhm
  for a 60 um NMOS).
  The range switch, which moves only on a range change, was 480/1920 um and the
  isolation switch is 120/480 um, with strong local P1 drivers so that it opens in step
  with the autozero switch. The new settling bench reads 0.0033% (tt), 0.0060% (slow) and
  0.0092% (fast) at 0.8 us (signoff sim of fe_settle, 2026-12-20). At fast the switch
  drops are negligible and what is left is OTA1's own P2 loop, with a time constant near
  110 ns; the old switches read 0.0054% there on the new bench.
- **The range switch's own well clamped the idle Cint1 units at 105 C.** With the range
  PMOS well tied to int_p, the output plates of units 2 to 4, which float in the narrow
  range, sat on a forward-biased drain junction. At fast the noise bench then measured
  C_sum as 44.2 pF and Cint1 as 8.0 pF, where 60.5 and 5.33 pF are right, and printed
  3.47 aF/rtHz. The range switch is now a plain 480/960 um tgate on the vdd well:
  settling reads 0.0051% at slow and 0.0070% at fast on a copy with only that change,
  and the noise bench 60.5 pF and 4.85 aF/rtHz at fast (signoff sim, 2026-12-20).
- **A well tied to the OTA output drains the held state at the fast corner (open).**
  With the isolation PMOS well tied to the OTA output, Cint1's held charge drifts by
  about 1 mV/us of v1 through P1 at fast, 0.3% of a 0.32 V v1 over the phase. In P1 the
  output autozeroes while the Cint1 plate keeps v1, so the PMOS drain junction on that
  plate is forward-biased by up to 0.16 V, which conducts at 105 C. At fast the drift
  and the switch's own charge at the P1 edge (-0.25% of v1) nearly cancel by the end of
  P1, where the old 60/120 um switch left +0.9%; at slow the P1 edge moves the held
  state by +0.6% of v1 (old switch -0.13%). A well taken to vdd by two small PMOS
  while the switch is off was tried: slow settling read 0.0101%, and at fast the front
  end stopped following, with INP - INN standing at 29 mV through P2; the cause was not
  found. A plain 480/960 um switch met settling at slow (0.0091%) but moved the held
  state by -2.4% of v1 at the P1 edge at fast. The tied well is kept for now. These
  figures are from diagnostic copies of the settling benches that also saved the Cint1
  nodes (signoff sim, 2026-12-20); no row judges the held state yet.
- **The held state still moved with the isolation switch on the vdd well (open).**
  A plain 180/360 um tgate with its PMOS well on vdd, half-size dummies on the held
  plate, and a break-before-make pair of NOR gates between the isolation and the
  autozero drives moved the held state by -0.50% (tt), -0.75% (slow) and +2.00%
  (fast) over P1. Its channel charge depends on the held level, and one dummy size
  over-cancels at tt and slow and under-cancels at fast (without dummies +2.2% at
  tt). Near 1 V at slow the switch is about 2 kOhm, against under 0.5 kOhm for the
  well-tied 120/480 um switch, and settling at slow read 0.041%, against 0.0048%
  with the old switch on the same bench. The old switch and its simultaneous P1
  edges were kept (``signoff sim`` of ``fe_hold`` and ``fe_settle``, 2026-12-21).
- **The well-tied isolation switch opened before the autozero made the leak worse.**
  With the isolation fully open before the autozero closes, the whole swing of the
  output to the autozero level reaches the held plate through the drain junction on
  the tied well: -7.5% at tt and -5.6% at slow. Not kept.
- **Where the held-state change comes from (open).** Copies of the front end run with
  ``signoff sim`` of ``fe_hold`` (2026-12-21) split today's change of the held state
  over P1 in the +-0.5 pF range, -1.16% (tt), -2.12% (slow) and +0.18% (fast):

  - without the drain junction of the isolation PMOS on the held plate (its area and
    perimeter set to zero, a measurement only): +1.27%, -0.14% and +4.02%, so the
    junction to the well that follows the output takes -2.43%, -1.98% and -3.84%
    (at fast with the forward-biased drain); the rest grows from slow to fast, as the
    channel charge would, though it was not split further;
  - a quarter-size switch (15/60 um, two copies): -0.38% at tt;
  - a cross-coupled dummy drain junction, a PMOS held off with its drain on the held
    plate and its well on the other output, at full size: +2.67% at tt; at 0.3 of
    it: +0.05% at tt but -0.96% at slow and +0.86% at fast, because the junction and
    the channel charge change differently over the corners;
  - the well switched by ideal sources to vdd from the fall of P4 to the rise of P2,
    the isolation opened with 5 ns edges and the autozero and P1 load closed about
    18 ns later (ideal control sources in the bench, a measurement only): +1.03%
    (tt), -4.47% in the +-2 pF range at slow and +2.67% at fast.

  None of these holds 0.1% at all three corners. Both parts scale with the switch, so
  the switch must become smaller, which asks for another way to carry the common-mode
  current of Cint1 in P2 at slow.
- **Isolating Cint1 on the input side does not hold vc.** With the switch between
  the summing node and Cint1, the floating plate carries about 1.3 pF of bottom plate
  and switch, so vc moved by 23% over P1, though reversibly. Not pursued.
- **OTA1 lost its PMOS cascodes at ff, 1.7 V, 105 C (partly open).** Run at crossings
  of the specified ranges outside the locked corners, OTA1's gain over +-0.5 V
  differential output read 52.6 dB there and 55.1 dB at ss, 1.7 V, 105 C. The 1/4
  PMOS diode that sets the cascode gates carried its sink current at about 1.6 V of
  gate drive and pulled vbpc to 0.09 V. A 2/4 diode gives 64.6 dB at ff, 1.7 V, 105 C
  (73.2 dB over +-0.35 V) and at least 71.1 dB at the other crossings; 4/4 and wider
  starved the current sources (``signoff sim`` of ``ota_gain``, 2026-12-21).
- **The range clear could not clear.** The clear switches were 2/4 um, about 130 kOhm
  at slow, against 24 pF, a time constant of about 3 us for a clear that lasts one P1.
  They are now 60/120 um with a buffered gate.
- **The settling bench's second polarity found a pulled-in sensor.** At -1.9427 g the
  operating point at the slow corner found the sensor model's second, pulled-in
  solution and gave C1 - C2 = -272 pF, with or without a fresh operating point. A
  nodeset on the spring node alone fixed slow, but the fast corner still found it
  (+284 pF) with two of the switch variants tried. The nodeset now holds all four of
  the model's mechanical nodes near their shared linear value, and the bench sets the
  input with alterparam and reset so that the nodeset follows it.

- **int2 did not settle at the slow corner.** Its sample, park and share gates were
  2/4 um and its reset and clear gates 1/2 um, 133 and 359 kOhm at ss, 1.7 V and
  -40 C, where both devices pass 0.9 V near threshold. Cs2 took 0.120 V of a 0.200 V
  v1 in the half of P3 before its right plate opens, and c2 read 0.310. The int2_gain
  bench on that circuit stopped at the start of the third P4 at slow with "timestep
  too small". Every int2 switch is now sized for 2.5 times its slow-corner
  resistance (sample, reset, park and share 24/48 um, clear 12/24 um), each phase
  through a local two-inverter driver so that the logic's phase lines stay light.
- **c2 was 0.5017 by construction.** Cs2 and Cint2 were single 31.47 and 44.57 um
  squares, beyond the 30 um that the kit's generator draws, and the MIM perimeter
  term does not scale with the area, so their ratio was not 0.5. Both are now made of
  the same 1 pF unit (22.02 um), two for Cs2 and four for Cint2, each its own
  instance with 20 fF of bottom-plate load.
- **int2's output common mode sat at 0.44 to 0.62 V after a short reset.** The first
  int2_gain bench released reset after 4 us. CMFB2 starts from the operating point's
  charge and removes about a sixth of its error at each refresh, so at the fast corner
  the output common mode was still 0.62 V in the fifth cycle and c2 read 0.4953. The
  bench now holds reset for 16 MCLK periods, which leaves the common mode at 0.87 to
  0.90 V.
- **The start-up row read met for a bias that never started.** Its figure was the time
  to come within 5% of the run's own final current, so a bias stuck at 6.33 uA (10.36
  uA when started) settled at once. The bench now compares against a copy forced onto
  its running state and loads both with the real OTA and ICMFB bias inputs.

DAC1 gain trim
--------------

- **The planned trim range did not cover the MIM corners.** With a base capacitor at
  0.88 of a unit and 1.85% steps from a 2 um half-swing unit (-12% to +16%, as
  planned), the search picked code 0 at slow and code 15 at fast, at +1.6% and -0.5%.
  The kit's cap corners move the perimeter term much more than the area term, so the
  10 um units moved by +15.6% and -13% and the 2.3 um trim units by +15% and -17%, not
  by +11.5% and -11%. The base is now 0.845 of a unit and the trim unit 12 fF (2.29 um),
  for -15.5% to +20% at tt. The search then picks codes 2, 7 and 13 at slow, tt and
  fast (``signoff sim`` of bench ``trim_search``, 2026-12-20). The range is kept that
  narrow on purpose, so that units drawn 5% small take code 15 at fast.
- **The range ratio fell to 3.90 at slow.** Two causes showed in the currents of each
  side. The plates of an idle trim bit float (their rail and the driver's source sit on
  VREFN), and the operating point left them at an arbitrary level, so the first step
  of the bench carried 37 fC more than the others; the DAC benches now swap the DAC once
  before they measure. And the bit 0 driver, a pfet passing VCM with its well on VDD,
  hardly conducted at ss and -40 C, so bit 0's charge came as a tail over several
  microseconds, longer in the wide range than in the narrow one. Its well now sits on
  rail 0, and rail 0 has a wider gate and a 1.8 pF reservoir. The ratio at slow is
  3.9979 to 4.0022 over 10 mismatch samples at the searched code 2 (``signoff sim`` of
  bench ``dac_ratio``, 2026-12-20).
- **DAC1 took more charge on the front end's summing nodes than on held VCM.** A clear
  trim bit's rail sits on VREFN, which the driver pfet cannot pass, so while its unit's
  gate was low the trim plate floated on its 12 to 48 fF. The summing nodes dip at the
  P2 edge (to 0.61 V at slow and 0.65 V at tt), the floating plate followed below
  ground, and the nfet and its drain junction took charge there that the gate's next
  rise put back. Which side floats follows the decision, so the loss acted as DAC
  charge. The dip is larger in the +-2 pF range, so the two ranges gained unequally and
  no common code removed it. Whole-circuit runs outside CI at +0.7 FS in the +-0.5 pF range and
  -0.9 FS in the +-2 pF range read range ratios of 4.148 (slow), 4.055 (tt) and 4.016
  (fast) from the first integrator's step per decision. The range-ratio and trim
  benches held the summing nodes on VCM through 10 Ohm and never saw the dip, and the
  in-situ check ran at tt in the +-0.5 pF range only, where the excess was about 0.3%
  and was put down to the held-state loss.

  The range-ratio bench now measures a copy of DAC1 whose top plates follow the front
  end's summing nodes and whose gates follow the logic's DAC1 lines, with alternating
  decisions at zero input. On the old unit it read 4.0248 at slow, 4.0073 at tt and
  4.0005 at fast (+0.67% over the held charge in the +-2 pF range at slow), a smaller
  excess than the records above, which repeat one decision. Every unit now has a small
  nfet on each trim bit's complement that holds a clear bit's plate on VREFN, 32
  devices in DAC1. The bench then reads 4.0000 at all three corners, within 0.04% of
  the held charge in both ranges, and 3.9975 to 4.0009 over 10 mismatch samples at slow
  (``signoff sim`` of bench ``dac_ratio``, 2026-12-22). The search still picks codes 2,
  7 and 13.

Noise
-----

- **The noise estimate read the summing node.** The first ``fe_noise`` converted the
  noise of INP and INN with a nominal 58 pF and printed 2.96 to 4.92 aF/rtHz. Once
  the input reset opens, a summing node floats on Ch and follows the OTA1 gate by
  about a third, while P2 returns the gate to its autozero value and moves C_sum times
  the gate change onto Cint1. The bench now reads OTA1 at the gate and measures C_sum
  at each corner from two AC current injections on its P2 network (62.66 pF at tt,
  66.19 pF at slow and 59.22 pF at fast with the final OTA). Flicker is weighted by
  the CDS transfer over the 3 us from the autozero sample to the isolation of Cint1,
  and each term is printed. ``tests/noise_charge.test`` runs the bench's conversion
  on an ideal front end: 1 mV at the gate at the autozero sample puts 57.995 fC on
  Cint1 in a transient, and the conversion gives 58.00 fC.
- **The noise networks sat at the wrong operating point.** The static P1 and P2
  networks held the CMFB node on cmref through 1 TOhm, so OTA1's outputs sat at
  0.60 V in P1 and 0.19 V in P2, the tail at 19 mV and each input device at 20 uA
  instead of 70 uA. A servo through 1 GH now puts the output common mode on VCM, as
  in the loop bench.
- **The P2 gates sat 10 mV off at 105 C.** Their DC level came through 1 TOhm from the
  outputs, and the gate leakage of the larger input pair dropped 10 mV across it. The
  two networks then ran OTA1 at different points (input gm 1.24 against 1.33 mS), and
  their flicker spectra differed by 3%, which CDS does not cancel: the in-band term
  read 1.9 aF/rtHz at 10 Hz. Chokes now set the gates at DC, the two spectra agree to
  the 0.16% that the finite loop gain leaves, and the in-band term is 0.09 aF/rtHz.
- **Cint1's charge was read across the output pins.** That adds the isolation
  switch's own noise voltage, which puts no charge on Cint1. The P2 charge is now read
  across Cint1's plates.
- **Leakage noise integrated from 10 Hz.** At the fast corner the off autozero and
  range switches charge the floating gate and range nodes of the static P2 network,
  which read 1.5 aF/rtHz of the rest. Only what builds up within the CDS interval
  counts, so the P2 part of the rest is weighted by 4 sin^2(pi f T) where that is
  below one; it is now 0.12 aF/rtHz.
- **The first OTA1 missed 6 aF/rtHz.** With the corrected estimate the first circuit
  reads 6.26 (tt), 6.00 (slow) and 6.68 aF/rtHz (fast), with 4.3 to 4.6 aF/rtHz of
  flicker after CDS against the budget of 2.5. The attempts, each a ``signoff sim``
  of bench ``fe_noise`` at fast and of bench ``fe_settle`` at slow, 2026-12-20, with
  the final bench (settling at slow was 0.141% before):

  ===============================================  ====  ====  =======  ====  =====  ========
  OTA1 and load                                    AZ    P2    Flicker  Rest  Total  Settling
  ===============================================  ====  ====  =======  ====  =====  ========
  first circuit (pair 64/0.5, tail 140 uA)         4.50  2.30  4.30     0.71  6.68   0.141%
  first OTA, 20 pF load in P1                      3.22  2.28  4.08     1.77  5.95   0.141%
  pair 128/1, 20 pF load                           3.36  2.36  2.47     1.79  5.11   0.153%
  pair 256/1, 20 pF load                           3.29  2.29  2.01     1.82  4.84   0.173%
  pair 256/1, sinks 16/4, 20 pF load               3.14  2.19  1.78     1.82  4.60   0.452%
  pair 256/1, tail 170 uA, 20 pF load              3.25  2.27  1.95     1.83  4.78   0.145%
  pair 128/1, tail 170 uA, 20 pF load              3.33  2.34  2.43     1.79  5.07   0.131%
  same, 20 pF load through a 15/30 um switch       3.41  2.35  2.43     1.75  5.12   --
  same, 29 pF load                                 3.03  2.34  2.40     1.93  4.91   --
  same, 36 pF load (kept)                          2.76  2.34  2.36     2.03  4.77   see below
  ===============================================  ====  ====  =======  ====  =====  ========

  A larger input pair cuts flicker but its gate area slows P2, which the settling row
  at slow already misses; 20% more tail current buys that back for 128/1, not for
  256/1. Longer sinks lower the noise factor, but at slow they triple the settling
  error and at fast the gain at +-0.5 V falls to 69.5 dB, so they were not kept. The
  P1 load narrows the autozero loop's noise bandwidth, but it also makes the output
  stiff above the loop's crossover, so more of the autozero switch's kT/C reaches the
  gate; that switch is most of the rest (2.03 of it at fast with 36 pF). The load
  does not move the settling at slow (0.1410% with the first OTA). The kept design
  reads 4.35 (tt), 4.04 (slow) and 4.77 aF/rtHz (fast): it meets 6 at every corner
  and the stretch row's 4.8, but not the plan's budget of 4.5 at fast, nor the
  typical stretch limit of 3. The load costs 44 MIM units of 30 um.

  The kept design was checked with ``signoff sim`` on 2026-12-20. Front-end settling
  is 0.129% at slow (0.141% before), 0.00088% at tt and 0.0015% at fast (0.00084% and
  0.0010% before). ``fe_loop`` reads 73.4, 69.4 and 75.7 degrees at tt, slow and fast,
  as before, with the autozero and P2 loops at 79 to 89 degrees; its own copy of the
  front end had no P1 load then. With the load and the new switches in that copy it
  reads 71.5, 67.3 and 74.4 degrees. With the switches of the settling work merged,
  the clean-clone run of commit 8741245 read 4.31, 4.01 and 4.85 aF/rtHz, which misses
  the stretch row's 4.8 at fast.
  ``int2_loop`` at slow reads 70.7 degrees (74.9 before). ``benches/ota_gain.sp``,
  which no row lists, was run through a scratch configuration, also with its targets
  moved to +-0.35 V: OTA1 takes 285, 276 and 292 uA at tt, slow and fast, and its gain
  over +-0.35 V is at least 77.3 dB (73.7 dB over +-0.5 V at fast, 71.7 dB before);
  OTA2 takes 108 uA at tt (101 before). The summing-node common-mode step at slow is
  -0.09 mV (-0.13 mV before).

Logic
-----

- **Logic of 578 MOSFETs.** A first PHASEGEN sent its pulse twice through the delay
  chain and the DAC pairs had their own chain. The phases are now masked by one chain
  after each MCLK edge, the early copies end one gap after the mid-phase MCLK edge,
  and the DAC pairs follow the phases. The logic is 44 cells.
- **Six delay cells gave gaps of 1.2 ns at the fast corner.** As transistors a
  dlygate4sd3_1 is about 0.28 ns there, under its Liberty delay. The chain had eight,
  until the RC delay below replaced it.
- **The delay chain set the whole circuit's time step.** Its eight cells toggled at
  every MCLK edge, so about 65 to 80 time points fell in the first 5 ns after each
  edge. The gap now comes from one RC delay: a kit buffer drives 16 kOhm of
  high-resistance poly into a 0.2 pF MIM capacitor, and a second kit buffer squares
  the slow edge. The gaps are 2.5 to 2.9 ns at fast, 3.4 to 3.9 ns at tt and 5.8 to
  6.4 ns at slow, and the whole circuit takes a fifth fewer time points (5799
  against 7282 in eight cycles).
- **The first gap delay never toggled.** Its input buffer was written with the pins in
  the wrong order, output before the supplies, so MCLK never reached the RC node and
  the phases stopped after P2. The kit's pin order is A, VGND, VNB, VPB, VPWR, X, and
  the cell now follows it.
- **A master-slave counter of kit latches lost its sequence.** With the next state
  taken in the gap after each falling edge and the state in the gap after each rising
  edge, no two latches were ever open together, but a closed dlrtp_1 flipped to its
  input in the first time step after the MCLK breakpoint, once in 8 cycles of the
  whole circuit at reltol=1e-4 and four times in 20 cycles of the logic alone at
  reltol=2e-4. The counter is two flip-flops again, clocked one buffer after MCLK.
- **P1 fell 5 ns late.** Yosys drove the P1 port through a buf_1 because DSTB was the
  same net, and P1 carried 0.4 pF. DOUT and DSTB now have their own buf_4 drivers.
- **p1e pulsed again before P1 ended.** The early copy was gated by MCLK, which rises
  before the mask closes P1. It is now gated by the delayed MCLK, which is still low
  then.
- **Range clear lost in the gate-level netlist.** The previous-range latch closed on
  the same edge that opened the range latch. It now takes the range in P3.
- **pexc fell with P1.** A latch with P1 as data and P1 or P2 as enable lost the race
  at the end of P1. pexc is now a NOR latch set by P1 and reset by P2.

- **pexc raced the isolation and DAC1 raced d.** pexc rose one gate after P1, so
  EXC and DAC1 returned while the isolation was still opening, and the DAC1 gates,
  pexc XNOR d, moved again when d arrived 0.3 ns later. pexc now rises one RC gap delay
  after P1 (a second gap delay cell fed from P1), and DAC1 takes d through muxes and a
  latch held from pexc's fall. In the whole circuit the DAC1 charge came within 0.14%
  of the trim search's once the held-state loss was fitted apart
  (``dac_in_situ``, 2026-12-21).
- **A counter copy taken at the falling MCLK edge still raced there.** The first
  counter without the ramp breakpoints copied its state at the fall of MCLK itself,
  which left the same long-first-step race at that edge. The copy is now taken at the
  fall of the late MCLK.
- **Counter copies held in kit flops and latches lost their state.** The copy flop at
  the late MCLK's fall lost a capture at slow, in the settling bench (Simulation,
  below). Two other copies were tried against it:

  - flops clocked by the falling edge of the buffered MCLK: they kept the settling
    bench's sequence at slow, but an earlier counter that copied at the fall of MCLK
    met a race there (above), and they were not run through the records;
  - a latch with reset, open while the late MCLK is high, so that neither late edge
    captures anything: it kept the settling bench's sequence at slow (settling
    0.0031%, residue 0.022%), but the half-scale record at fast counted 63 DSTB edges.
    A plain deck of that record with the latch's nodes saved showed why: at 56.5 us,
    in the first time step after the breakpoint of a rising MCLK edge (0.13 ns, after
    a 33 ns step, with MCLK at 0.14 V and the latch shut), its storage node fell from
    1.90 to 0.32 V and a node inside its keeper went to -1.54 V, so the copy of state
    bit 1 read 0 and the counter went from P4 to P2. Device bypass off gave the same
    flip at the same edge; gear integration kept the latch but lost the sequence at
    other edges within 57 us, four times with bypass and once without (plain decks
    from the record's own netlist at fast, 2026-12-21). It is the flip that the master-slave
    counter of kit latches above met, which should have ruled the latch out.

  The copy is now the state through two more RC gap delay cells, which hold nothing
  that a step can flip, and the state flops take it a gap after they move. With it
  the records at slow and fast counted all their bits (half scale 2.94 and 0.19 %FS,
  0.9 full scale 2.18 and 0.95 %FS), ``fe_settle`` at slow printed both polarities,
  and ``int2_gain`` (three corners and ten samples at slow, 0.49998 to 0.50062),
  ``fe_cm``, ``phasegen_gap`` and ``dac_in_situ`` ran as before (``signoff sim``,
  2026-12-21). The logic bench passed on the RTL and the mapped netlist.

Simulation
----------

- **A record counted 64 bits and printed none.** The 0.9 full-scale record at fast in
  the clean-clone run of commit 9b916c8 had 64 DSTB edges in its window and printed
  "64 DSTB edges ..., not 64": the count was the mean of the edge vector times its
  length, which for 63,323 points lands a rounding step below 64. The counts are now
  rounded to whole numbers, and ``tests/bit_count.test`` has a case whose 18 ns step
  gave "8 DSTB edges ..., not 8" before.
- **The front-end bench's own trim code won over the deck's.** The first range-ratio
  runs on the front end set ``trim_code`` before including ``front_end.spice``, whose
  later ``.param trim_code=7`` replaced it, so at slow the copy ran at code 7 against
  the search's code 2 and read 14% over the held charge. The bench now sets the code
  after that include.
- **Integrated source currents misread capacitor charge.** ``meas integ`` of the
  current of a controlled source driving ideal capacitors read 0.7247 pC for 0.75 pC,
  and 0.7415 or 0.7500 with other step limits, because the steps that ngspice takes
  with backward Euler after each breakpoint do not match the trapezoid of the measure.
  The DAC1 copy's charge is therefore integrated by the simulator itself, on a 1 pF
  meter fed by current-controlled sources, which reads 0.75 pC at every step limit.
- **Flip-flops lost their state in the whole circuit.** At ngspice's default reltol a
  1 ns time step across an MCLK edge let both counter flip-flops settle to 0, and the
  phase sequence jumped. reltol=1e-4 keeps them; trtol=20 keeps the step count down.
- **The sensor lost charge.** Gap capacitors written as ddt() of C(x) V in a B source
  gave the front end a 37% gain error. The fixed C0 now carries the fast edges and
  the sources scale its current by (C - C0)/C0, with the motional term from the
  velocity; the error is gone.
- **The 256-cycle records never ran.** The record runner opened each ngspice run as a
  pipe with its output sent to a file, which Tcl refuses. It now drains each run's
  output into its log as it comes.
- **The 256-cycle records timed out.** With the bench's limit at 60 minutes, both
  records were stopped before they ended: each needs about 59 minutes of one core at
  typical, more beside other runs. The agreement bench now has 100 minutes and the
  96-cycle records 80.
- **The logic lost its phase sequence at reltol=1e-3.** A looser reltol takes about
  40% fewer time points in the whole circuit, so six logics and clocks were tried at
  reltol=1e-3 and trtol=7:

  - the eight-cell chain, logic alone: P2 rose 1 ns after the MCLK edge with P1 still
    high, because one 0.64 ns step across the MCLK ramp resolved the whole chain;
  - the RC delay with the two flip-flop counter, whole circuit: P4 went straight to P2
    at 10 of 128 edges in 32 cycles;
  - the latch counter above, logic alone: P4 twice or P1 twice, 4 times in 20 cycles;
  - the next state in flip-flops on the falling edge and the state on the rising edge,
    logic alone: 12 sequence errors in 32 cycles;
  - the flip-flop counter with an extra MCLK vertex 50 ps into each ramp, whole
    circuit: 7 errors in 32 cycles;
  - a sine clock squared by kit inverters, which has no breakpoints: the sequence was
    lost on the logic alone, and on the whole circuit even at reltol=1e-4.

  Each of the five errors that were followed step by step came within an MCLK ramp, in
  the first or second time step after its breakpoint. The kit's cell netlists carry no
  junction areas, and in these runs internal stack nodes of the cells swung to -1.4 V
  and +4.1 V. On the latch counter, gear integration, a smaller vntol and abstol, and
  the kit cells extracted with their junction areas did not help either. The
  whole-circuit records therefore stay at reltol=1e-4 and trtol=20, with device bypass;
  trtol=40 also lost a phase in 8 cycles. Bypass was checked on the two 256-cycle
  records at tt (``signoff sim`` of bench ``agreement``, run side by side with and
  without it): the bitstream densities were 0.94917 against 0.94918 at +0.9 FS in the
  +-0.5 pF range and 0.050750 against 0.050735 at -0.9 FS in the +-2 pF range, 0.003 %FS
  apart, and the records took 52 and 67 minutes.
- **The CI run still takes 55 minutes.** With the RC delay and bypass the whole circuit
  costs 0.62 of the first circuit's CPU a cycle, and the clean-clone run of ``.ci/run``
  took 3326 s on 8 cores. The agreement bench starts about 10 minutes in, once the
  rows listed before it have taken their runs, and its records then take about 47
  minutes beside the other benches. The miss stays on the pending list.
- **Why the counter raced, and why a looser tolerance still cannot be used.** Saving
  every time point of a 32-cycle whole-circuit run at reltol=1e-3 showed where the
  sequence is lost. After the breakpoint at the start of an MCLK ramp, ngspice normally
  takes a first step of 0.1 ns (a tenth of the 1 ns ramp). At 23 of about 130 rising
  edges it did not cut the step, and the first step was 0.49 to 0.74 ns, across the
  whole threshold crossing. In one such step P3 fell and P4 rose before its gap, and
  the runs lost the sequence at edges like it (P4 twice, or P4 then P2). Uncut edges
  appear at reltol=1e-4 too (6 in 32 cycles), where the error control holds them to
  about 0.2 ns. Two extra breakpoints 0.4 and 0.6 ns into every MCLK ramp, from a bench
  source that drives only a resistor, kept the sequence in every 32-cycle run that was
  tried: reltol=1e-3 with and without bypass, reltol=1e-3 with trtol=10, and
  reltol=1e-4 with trtol=100 and 200. chgtol=1e-16 did not help (4 errors in 32
  cycles) and took twice the points.

  Keeping the sequence is not enough, because the first integrator must keep its charge
  to a fraction of a femtofarad. The offset bench (six mismatch samples at tt,
  ``signoff sim`` of bench ``fe_offset`` in a copy of the project whose deck carried
  each setting's option line) moved as follows against reltol=1e-4 and trtol=20
  without bypass:

  - reltol=1e-3: up to 26 fF (one sample read -28.1 fF against -2.1 fF);
  - reltol=1e-3 with bypass: up to 12 fF;
  - reltol=1e-3 with xmu=0 or xmu=0.25: up to 6.6 fF;
  - reltol=1e-4 with bypass and trtol=40: up to 1.6 fF; trtol=70: up to 26 fF;
  - reltol=1e-4 with trtol=100: up to 18 fF;
  - reltol=1e-3 with gear integration of order 1: within 0.08 fF;
  - reltol=1e-4 and trtol=20 with bypass: within 0.09 fF;
  - reltol=1e-4 with trtol=7, and reltol=3e-5 with trtol=7: within 0.05 fF, so the
    records' own setting has converged.

  All of these runs had the extra breakpoints, which themselves moved the samples by
  at most 0.09 fF.

  Only backward Euler kept the charge at a looser tolerance, which points to the
  trapezoidal steps across the switch edges that the kit-cell logic drives without
  breakpoints. The cost of each setting was measured side by side with the first
  circuit (commit c3b17c7) on 8-cycle runs of ``benches/cycle_time.sp``, with four to
  seven runs at a time:

  ===========================================================  =====================
  Setting                                                      CPU a cycle, ratio
  ===========================================================  =====================
  reltol=1e-4, trtol=20, bypass (today's records)               0.49 and 0.58
  same with the extra breakpoints                               0.47
  reltol=1e-4, trtol=40 / 70 / 100, bypass, breakpoints          0.43 / 0.35 / 0.32
  reltol=1e-3, breakpoints                                      0.45
  reltol=1e-3, bypass, breakpoints                              0.33
  gear order 2, reltol=1e-4, trtol=50, bypass, breakpoints      0.57
  gear order 1, reltol=1e-3, trtol=50, breakpoints              0.72
  gear order 1, reltol=1e-4, trtol=200, bypass, breakpoints     0.79
  ===========================================================  =====================

  Every looser setting whose charge was checked gave it up, except backward Euler,
  which costs more than today's. At reltol=1e-4 with bypass the plan puts the floor at
  0.27 even with ideal logic, above a fourth, so no logic reaches it there. At
  reltol=1e-3 the floor is 0.16 and the logic's 361 MOSFETs (the gap delay included)
  add about 0.29 to it (0.45 measured), but the front end's charge is lost. The
  whole-circuit records stay at reltol=1e-4, trtol=20 and bypass, without the extra
  breakpoints, and the CPU a cycle stays on the pending list.
- **The phase counter skipped P4 at the fast corner.** Counting the bits at the DSTB
  edges found 65 edges in the 64-cycle record at fast, in the clean-clone CI run of
  commit 71af21e and again with ``signoff sim`` of bench ``modulator``. At 12 of about
  120 rising MCLK edges ngspice took no cut after the breakpoint at the start of the
  ramp, and its first step was 0.197 ns. In that one step, with the MCLK source at
  about 0.37 V, P3 fell to 0.92 V and P4 rose to 0.54 V, and the counter went on from
  P4 to P1 at the same edge, so P1 came back after 3 us. The averaged records before
  had hidden it. A bench source that drives only a resistor now puts breakpoints 0.02
  and 0.05 ns, then every 0.1 ns up to 0.6 ns, into every rising MCLK ramp of the
  whole-circuit decks. Over the same 150 us at fast the first step was then at most
  0.002 ns and every DSTB interval was 4 us, against 11 irregular intervals without
  it, for 23% more time points. The front-end benches do not carry the source yet. With
  P1 to P4 saved, fe_cm and fe_settle at the three corners and two fe_offset samples at
  tt kept their sequence (``signoff sim``, 2026-12-20).
- **A mismatch sample stalled at an MCLK edge.** With the bench surroundings'
  breakpoint source in its MCLK ramps, the tenth mismatch sample of ``int2_gain`` at
  the slow corner made no progress past the start of the ramp at 23.5 us and was
  stopped after 30 minutes; the same sample without the source passed that edge in
  the usual time. The int2 gain bench leaves the source out and instead checks that
  every P4, the p3e edge and the clear come within 20 ns of their places, and prints
  no figure when one does not.
- **The half-scale records read about two bits low at tt and slow after the front-end
  changes (open).** With the trim alone (before the front end, int2 and OTA changes were
  merged) the half-scale record at tt read 47 of 64 ones, 2.93 %FS low, and its
  corrected mean 1.17 %FS low. After the merges it read 46 of 64 at tt and at slow, 6.06
  %FS low, with corrected means 4.88 and 3.67 %FS low, while fast read 48 of 64 (0.19
  %FS). The function row (10 %FS) is still met, but the 256-bit records at tt read
  2.40 and 2.60 %FS, which misses function_typical (2). The cause has not been looked for; the
  held-state movement of the isolation switch at the P1 edge (+0.6% of v1 at slow) is
  one candidate (``bash .ci/run`` on a clean clone of commit 8741245, 2026-12-20).
- **The first clean-clone run after the front-end changes failed.** The whole-circuit
  record benches list their cells by hand, and the well-tied switch cell was missing
  from those lists, so ngspice found no ``tgate_well`` and every record stopped at its
  netlist. The planted ICMFB fault, a patch against the old single Cicm squares, no
  longer applied. The lists now carry the cell and the patch rewires all twelve Cicm
  units (``bash .ci/run`` on a clean clone of commit 547904a, 2026-12-20, SIGNOFF FAIL
  after 22 minutes).
- **The plain demo deck found no kit devices.** With the kit's ``.lib`` line inside
  the included ``benches/typical.spice``, ngspice reported every sky130_fd_pr__nfet_01v8
  as an unknown subcircuit. The ``.lib`` line now sits in each plain deck itself.
- **Timestep too small at the first MCLK edge.** The same ddt() sources stopped the
  whole circuit at 0.5 us; the rewrite above also cured this.
- **The logic's repairs cost what the breakpoints saved.** Without the breakpoint
  source in the MCLK ramps the whole circuit takes 769 points a cycle against 905,
  but the decision latch, the DAC1 muxes, the excitation delay and the counter's copy
  flops took the logic from 349 to 456 MOSFETs, and each point costs about 21% more.
  Side by side with the first circuit (commit c3b17c7) on this machine, 8-cycle runs
  gave these ratios (2026-12-21):

  - 0.776, the circuit before these repairs, with the breakpoints (254.2 s, 7833
    points, against 327.6 s);
  - 0.800, the repaired logic with its first counter and no breakpoints (250.2 s,
    6660 points, against 312.7 s);
  - 0.812, the kept logic (``make cycle-time``, 288.3 s, 6624 points, against 355.0 s).

  The target of 0.6 is missed; ``ci_time`` carries the figure.
- **The settling bench ran out of time at slow on a loaded machine.** A ``signoff sim``
  of ``fe_settle`` at slow, beside a CI run and two other runs (eleven ngspice runs on
  eight cores), took 19 minutes for its first polarity and had not finished the second
  after signoff's default of 30 minutes. Its first polarity read 0.0031% there, with the
  kept front end. ``fe_settle`` and ``fe_hold``, which runs 65.6 us, now have 60
  minutes each (2026-12-21).

- **A looser charge tolerance moved the held state.** ngspice's chgtol is a floor under
  the charge in its time-step error control, so raising it loosens the steps of the
  small nodes, the logic's among them, and leaves the large capacitors to reltol. On a
  whole-circuit run of 8 fitted cycles at tt (the charge fit of ``dac_in_situ`` on a
  plain deck, eight runs side by side, 2026-12-21) it cut the transient time to 0.63
  of today's setting at chgtol=1e-13 and to 0.53 at 1e-12; at 1e-11 the logic lost its
  phase sequence within two cycles, and 1e-12 with trtol=40 lost it too. ``fe_hold`` at
  tt, with the option in a copy of the sign-off configuration, then read:

  - today's setting (reltol=1e-4, trtol=20): held_change_pct -1.156;
  - trtol=5, a tighter step control: -1.162, so today's figure has converged;
  - device bypass added to the front-end benches: -1.151;
  - chgtol=1e-13: -0.506; chgtol=3e-13: +0.405, with the excitation's edge at the
    wrong P1 rise; chgtol=1e-12: the logic lost its sequence and two of the four
    cases printed nothing.

  The charge that the isolation switch leaves on Cint1 depends on the steps across its
  edges, so a looser chgtol changes the conversion gain itself. It was not taken. The
  same copies timed two ``fe_offset`` samples at tt: device bypass moved them by +0.50
  and +0.29 fF for about 12% less time, and a reset released at 12.2 us rather than
  20.2 us by -0.09 and -0.43 fF (4.2 us: -0.73 and -0.77 fF), for 14% less time.
  Neither was taken either.
- **The records at slow and fast ran out of their 80 minutes.** In the clean-clone
  run of commit e56d130 the half-scale record at tt ended after 79 minutes beside the
  other runs, and the records at slow and fast were stopped at the bench's 80 minutes.
  Side by side on the same machine, two short records (``signoff sim`` of bench
  ``modulator`` with 2 counted cycles after 1 warm-up cycle, 37 us with the reset,
  2026-12-21) took 312 s and 7215 time points at tt against 330 s and 7340 at slow,
  and 4-cycle plain decks took 146 s at tt against 164 s at fast: a record at slow or
  fast costs 6 to 12% more than at tt, enough to pass a limit that the tt record only
  just met. The bench now has 105 minutes. At slow the steps gather 6 to 10 ns after
  the rising MCLK edges, where the late MCLK arrives, rather than 4 to 6 ns as at tt.
- **range_ratio printed nothing after the DAC1 repairs.** The range-ratio bench copies
  the logic's two wide-range gates for DAC1 units 2 to 4 as kit cells. The repaired
  logic maps them to nand2b_1 rather than nand2_1, and the sign-off netlist carries
  only the cells that the logic uses, so every dac_ratio run stopped at an unknown
  nand2_1 in the clean-clone runs of commits e56d130 and 13d5bfe. The bench now uses
  nand2b_1 with the logic's inputs (h or l inverted, and wide): 3.9988 to 3.9990 over
  two mismatch samples at tt (``signoff sim``, 2026-12-21).
- **The settling bench lost its residue measurement at slow.** In the
  clean-clone run of commit 13d5bfe the second polarity of ``fe_settle`` at slow found
  its fourth P2 at 35.5 us rather than 33.5 us, so the P1 that follows came after the
  run's end, the residue measure failed, and the bench printed neither settling nor
  residue there (its first polarity: settling 0.0031%). A copy of the bench with the
  phase edges measured (``signoff sim`` at slow, 2026-12-21) repeated it: in the second
  polarity reset rose at 20.20 us and P2 first rose at 21.51 us as in the first, but
  P2 rose again at 26.51 us rather than 25.51 us, and the fourth time at 35.51 us, so
  the phase sequence lost a whole MCLK period twice in the first cycles after reset.
  A run of that polarity alone with the counter's nodes saved (``signoff sim`` at
  slow, 2026-12-21) found the cause. P1 rose at 24.51 us as it should, but at the fall
  of the late MCLK at 25.007 us the copy flop of state bit 1 kept its 1 although its
  D input had been 0 for 500 ns, so the counter went from P1 back to P1 and P1 pulsed
  twice. ngspice had crossed the whole fall of the late MCLK in two steps of 0.97 and
  0.55 ns after a 1.95 ns step: that edge comes from the gap delay's RC node through a
  buffer, inside the circuit, so no source breakpoint cuts the step there, while the
  falling edge of the MCLK pin, 7 ns earlier, was crossed in steps of 0.01 to 0.26 ns.
  The copy now goes through the RC gap delay and stores nothing (Logic, the counter's
  copies). With it both polarities found their fourth P2 at 33.51 us, and
  ``fe_settle`` at slow printed settling 0.0030% and residue 0.022% (``signoff sim``,
  2026-12-21).
- **The 256-cycle records did not end outside CI either.** A ``signoff sim`` of bench
  ``agreement`` at tt on commit d84ae1a, with its limit raised in a copy of the
  configuration, ran beside up to eleven other runs on this 2.0 GHz Xeon and was
  stopped after 2 h 44 min, when each record had used about 2 h 24 min of CPU, to
  leave the cores to a clean-clone CI run (2026-12-21). It printed no figure. On an
  8-core AMD EPYC machine the same bench of commit 6d3f3ae ended after 101 minutes
  beside a clean-clone CI run: 1.61 %FS at +0.9 FS in the +-0.5 pF range and 2.60 %FS
  at -0.9 FS in the +-2 pF range, so function_typical is still missed (``signoff
  sim`` with the limit raised in a copy of the configuration, 2026-12-21).
- **The 0.9 full-scale records started too late.** signoff starts its runs in the order
  of the rows, so the full-scale records, which a project row reads, waited behind the
  30 offset samples and the other locked rows: in the clean-clone run of commit e56d130
  they had not started after 92 minutes. They now run inside the ``modulator`` bench at
  slow and fast, beside its half-scale record, and start in the first minute.
- **The clean-clone run of commit 13d5bfe took 7332 s, past CI's 7200.** On the 2.0 GHz
  Xeon its spec check took 6810 s. The five 86-cycle records ended after 91 to 94
  minutes, but the rows queued behind the 30 offset samples ended later still: the
  settling bench, whose 2 ns step cap made it the costliest front-end bench, took
  about 40 minutes at slow and at fast, and the agreement bench kept two cores for
  its 45 minutes without a chance of ending. Three changes, none to a limit or a
  circuit: the settling bench caps its step at 20 ns like the other front-end benches
  (at fast 0.0063% and 0.0049% against 0.0059% and 0.0049% at 2 ns, in 5.4 rather than
  14.1 minutes side by side, ``signoff sim``, 2026-12-21, with the counter of that
  commit); the agreement bench stops at 5 minutes; and the project rows list their
  longer benches (held state, DAC1 in situ, int2 gain) first.
- **The CPU ratio set wall time against transient time.** The first circuit's own
  ``make cycle-time`` (commit c3b17c7) times its whole run through its old runner,
  the reading of the kit and the netlist included, while today's prints ngspice's
  transient time, so the ratios in these notes and in earlier READMEs read low. The
  first circuit's eight-cycle deck with ngspice's own transient time, run through
  its runner side by side with today's deck beside a CI run, took 462.0 s against
  374.6 s, a ratio of 0.81 (2026-12-21).
