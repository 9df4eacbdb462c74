.. ------------------------------------------------------------------------------
.. failures.rst        Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

Design failures
===============

Each entry names a failure met while the channel was designed, its cause and
the fix now in the netlists. Figures are from schematic simulation at the
corner named.

1. Loop devices sized for IC 0.002
----------------------------------

Failure
   With M1 to M4 at W/L = 400 (forty 10u/1u fingers each), the core tracked
   within 2.2% at tt but missed by 22% at (1, 2 nA) and 28% at (0.25, 100 nA)
   at ff_hot.

Cause
   Drain junction and gate-drain tunnelling leakage grows with width, about
   1 pA per um at 70 C. At 2 nA that leakage outweighs the square-root
   inversion-coefficient error that the large W/L was meant to remove.

Fix
   Four 10u/1.5u fingers per device (W/L = 27). The worst core tracking error
   is now 0.74% at tt, 1.01% at ss_cold and 2.29% at ff_hot (core_dc).

2. Wide single fingers
----------------------

Failure
   A 100u/1u pMOS passed about a thousandth of the current of ten 10u/1u
   fingers in the kit's model.

Cause
   The model loses current per square above about 10 um of finger width.

Fix
   Every wide device is split into fingers of 10 um or less.

3. Shunt gate on X
------------------

Failure
   A long shunt nMOS gated straight from X leaked about 56 pA at tt and
   300 pA at ff_hot into X through its gate, against 2 nA of I_A.

Cause
   nMOS gate tunnelling, about 1.6 pA per um^2 at 0.45 V (tt) and 8.5 pA per
   um^2 at 70 C.

Fix
   A small pMOS follower (XFX) buffers X, and the shunt is a short nMOS over a
   long diode whose shift tracks the follower's.

4. Follower loops without compensation
--------------------------------------

Failure
   The M1 and M2 gate-follower loops had 24 to 39 degrees of phase margin.

Cause
   The large gate capacitance on P and Q put the follower pole close to the
   loop's crossover.

Fix
   1 pF on SUM and 3 pF on IB make those nodes the dominant poles. The
   worst margin is now set by the output mirror.

5. One-shot latch at 200 ns maximum step
----------------------------------------

Failure
   A set-reset one-shot fired up to one time step early, up to 4 mV above
   VTH, and moved the 40 nA period by about 1% against a 5 ns step.

Cause
   The latch regenerated within a single 200 ns step of the slow ramp.

Fix
   A latch-free one-shot: TRIP empties a 0.5 pF hold capacitor, which
   refills through 100 kOhm once TRIP has returned. It agrees with a 5 ns
   step to 0.3 ns.

6. Time step too small at the TRIP threshold
--------------------------------------------

Failure
   Transients stopped with 'timestep too small' as TRIP crossed the one-shot
   threshold, and once at the photodiode node after the loop fingers were
   merged.

Cause
   A sharp first logic stage on a slowly crossing TRIP, and supply current
   edges with no local charge.

Fix
   A long-channel first stage, 1 pF of local decoupling in the one-shot and
   trtol = 1 in every run.

7. Follower bias over corners
-----------------------------

Failure
   A single diode load could not hold the pd_mirror follower's level shift
   at both ss_cold and ff_hot.

Cause
   The follower's threshold and the diode's current move in opposite
   directions over corners.

Fix
   Three loads in parallel: a diode, a floor sink from VCN for the cold
   corner, and an off nMOS whose leakage takes over at the hot corner.

8. DAC switch tunnelling
------------------------

Failure
   A 0.3u/4u steering switch with 1.2 V on its gate added about 0.37 nA to
   its branch, three LSBs.

Cause
   Gate tunnelling current of the switch lands in SUM.

Fix
   Minimum-size steering switches (0.15u/0.13u).

9. Simulation time
------------------

Failure
   With 182 separate DAC units and 80 loop fingers, one 1.3 ms channel
   transient took about 90 s of CPU.

Cause
   Every PSP instance is evaluated separately.

Fix
   Units that share every node are one instance with m. The kit scales the
   threshold mismatch of such an instance by its whole area, as the separate
   units would add up to, and draws the width error once, which is
   pessimistic for the 0.3 um DAC units.

10. Noise analysis operating point
----------------------------------

Failure
   The .noise analysis stopped with 'too many iterations without
   convergence', although an .op of the same circuit converged.

Cause
   Not isolated. The analysis failed only while its input was a photocurrent
   source with no AC value.

Fix
   A separate dummy AC source is the noise input, and the analysis converges.

11. Ripple bench start-up step
------------------------------

Failure
   The ripple row read 1.18% at ff_hot against its 1% limit.

Cause
   The ripple source starts at its low level, so the DC point is solved 25 mV
   below the mean supply. The ten S2 source units couple that step into S2,
   and the loop takes 50 to 80 us to recover, which the first two periods
   recorded.

Fix
   Both ripple runs skip two edges before the two measured periods. The
   steady-state shift at ff_hot is about 0.05%.

12. Time step too small at the photodiode
-----------------------------------------

Failure
   Transients stopped with 'timestep too small', naming the area diode of
   photodiode A, at reset pulses and during power-up. Which run failed
   changed with every integration setting tried (gear or trap, trtol = 1,
   chgtol, maxord = 2).

Cause
   During power-up the pin VREF lags behind its 100 us filter, and the
   photodiode is forward-biased by up to 0.33 V. At the pulse edges its
   10 pF junction sits behind 14 Ohm of series resistance, and the Newton
   iteration stopped converging at small steps.

Fix
   Every run sets rshunt = 1e15, which puts 1e15 Ohm from every node to
   ground. Its largest current, 1.3 fA, is below 3e-6 of the smallest
   signal current of 500 pA.

13. Trim range at the cap corners
---------------------------------

Failure
   With 68 fixed and 83 reference units (range 0.819 to 1.193 of Iref), the
   30-sample mismatch run at ss_cold left 13.8% of headroom above the ideal
   rate at code 31, 3.6 times the 3.8% spread of that corner, and ff_hot left
   8.5% below it at code 0, 3.8 times its 2.3% spread (schematic,
   ``make mismatch-corners``).

Cause
   The spread is larger than the 2.1 to 2.3% first measured at typical: 3.0%
   at tt and 3.8 to 4.2% at ss_cold, where weak-inversion current mismatch
   grows at low temperature. The range was also centred on typical, while
   cap_wcs and the slow devices put ss_cold 10% below it.

Fix
   52 fixed and 64 reference units: the range is 0.8125 to 1.297 of Iref,
   code 12 gives exactly Iref, and the array has 147 units. The comparator
   bias sink on VGI was narrowed by the same current ratio. Both cap corners
   now keep at least 4.0 times their own spread (``make mismatch-corners``).

14. Wiring on the integrating node
----------------------------------

Failure
   The first drawn core put 115 fF of wiring on CINT, 64 fF of it to supply
   and trim wires, and the extracted channel ran 5.2% slower than the
   schematic at typical.

Cause
   Every net ran on a full-width Metal3 lane, and the CINT pin sat at the far
   edge beside PDB, IBS and the trim lanes.

Fix
   CINT leaves the output mirror on 28 um of Metal2 to the top edge between
   two VSS guards, and every lane spans only its users. CINT now carries
   10.3 fF, and the extracted channel runs 0.46% slower than the schematic.

15. Supply shorts in the capacitor row
--------------------------------------

Failure
   LVS found VBP shorted to VDD, and in another arrangement VDD shorted to
   VSS, after the MIM row was rearranged.

Cause
   XCBP's VDD bottom-plate riser on Metal4 landed on the bias group's VBP
   riser, and the Metal5 strip that joins the VSS bottom plates ran under
   XCBP's VDD bottom plate.

Fix
   The capacitor row ends 3 um inside the right edge, and XCBP stays last in
   the row.

16. Strap region short and metal spacing
----------------------------------------

Failure
   LVS found NV shorted to SB in the first full drawing. DRC then reported
   M3.b (0.19 um between gate and drain wires of the 0.13 um switches) and
   M2.b notches where two via pads sat on one 0.3 um strap.

Cause
   Wires from the columns on both sides of one strap region ran on Metal1 at
   the same height, the switch gate bar sat 0.38 um beyond the active, and
   the via pads were wider than their strap.

Fix
   Wires into the right-hand region run on Metal3, the gate bar sits 0.42 um
   beyond the active, and via pads at the ends of a stack are as wide as the
   wire.

17. Supply step through the VBP sink
------------------------------------

Failure
   A 50 mV VDD step with 1 ns edges moved single pulse periods by 6.8% at tt,
   8.6% at ss_cold and 7.2% at ff_hot (``supply_step``, schematic).

Cause
   The VBP sink had its drain on VBP, which follows VDD, so its output
   conductance raised the ten S2 source units by 2% for the step. The shunt
   took the extra current, X moved 3.9 mV, and that charge on the 2.4 pF X
   capacitor passed through M3 into Iout, multiplied by I1 / I_B. The trim
   DAC and photocurrent mirror followers, with their drains on VDD, added
   smaller terms. The direct coupling of the source units into S2 carries
   only about 1 fC.

Fix
   The sink is cascoded from VREF, the VBP diode is ten units as large as
   the source, the X capacitor is 0.6 pF, and the level-shift followers have
   their drains on VREF. The worst period moves 0.17% or less at every
   corner.

18. X between two headroom limits
---------------------------------

Failure
   At ss_cold, (4, 25 nA), X fell to 0.15 to 0.26 V, under the 0.3 V
   compliance of mirror A, and the core tracked 2.3% off there. With the
   S2 source raised to 258 nA to cure it, M3 left saturation at sf 70 C,
   (0.25, 8 nA), and the core tracked 3.6% off.

Cause
   The shunt carries the S2 source current less I_A and Iout, from about
   4 nA to 150 nA over the grid, and its two weak-inversion devices move X
   by about 0.1 V over that range, on top of the threshold shifts between
   the cold and hot corners.

Fix
   The sink sets 215 nA at typical (178 nA at ss_cold). X stays at 0.31 V or
   more at ss_cold, (4, 25 nA), at the trimmed code, and S2 - X at 0.148 V
   or more at sf 70 C, (0.25, 8 nA). The core tracks within 2.1% at every
   locked and crossed corner.

19. Transients stopped at a reset edge
--------------------------------------

Failure
   At sf, 1.14 V, 70 C, res wcs, cap bcs, 15 and 50 nA, and at the crossed
   corners sf 70 C and ff 70 C with res and cap wcs, channel transients
   stopped with 'timestep too small', naming photodiode A's area diode, at
   a reset edge. The node shunts of failure 12 did not help.

Cause
   The time step reached 40 to 110 ns while TRIP rose slowly towards the
   one-shot threshold, and one step then spanned the whole self-timed reset.
   Newton iteration failed on it, and every shorter retry failed too, down
   to 2.5e-19 s. The photodiode is only named because its 10 pF junction
   has the strictest current check. The trtol = 1 of failure 6 had been
   dropped from the options when the charge tolerance was tightened.

Fix
   Every run sets trtol = 1 again, which keeps the steps short where the
   reset starts. Every run that stopped now completes, and transients take
   about 20 to 50% more CPU time.

20. Latch-up rule at the VBP sink
---------------------------------

Failure
   DRC reported LU.b twice at the ten-unit VBP sink.

Cause
   The units were stacked 52 um high between two substrate ties, in a
   column too narrow for a tie at the side.

Fix
   A tie in the middle of the stack, five units on each side.

21. Solver notes inside printed values
--------------------------------------

Failure
   The model bench stopped at ff_hot on a missing loop-gain table value.
   The log held the line 'table_7_4 = 2.609E-Note: Starting dynamic gmin
   stepping'.

Cause
   ngspice writes its notes to stderr, which the benches read together with
   stdout, and a note landed in the middle of an echoed value.

Fix
   The benches keep stderr apart and append it after stdout. The failure
   patterns are still searched in both.

22. Operating point of the detached channel
-------------------------------------------

Failure
   At ss_cold the model bench's run that measures the core's output
   capacitance stopped with 'timestep too small' in its operating point.

Cause
   CINT, cut off from the core in that run, was held at mid swing through
   1 GOhm only, so the operating point with the comparator and one-shot
   attached had no well-defined solution.

Fix
   CINT is held at mid swing through 1 Ohm in that small-signal run. The
   dead-time transients keep the core's measured output resistance.

23. Whole-chain co-simulation too long
--------------------------------------

Failure
   The first run of the channel into the counter through d_cosim, with a
   32-cycle window (1.03 ms transient), took 179 s of CPU. It counted 75
   pulses and read code 75.

Cause
   The length of the transient on transistors.

Fix
   A 16-cycle window at the 32.768 kHz clock, which takes 81 s.

24. Comparator power with the core's bias
-----------------------------------------

Failure
   The comparator drew 2.05 uW at ff_hot against its 1.8 uW budget when
   biased from the core's IBS (1.83 uW with an ideal 10 nA sink).

Cause
   IBS is 11.4 nA at ff_hot, and the 2 um long tail units ran 28% above
   their ratio, because the tail's drain follows the input common mode.

Fix
   4 um long nMOS bias units (17% above ratio), a 50 nA bias leg of
   half-width units and 19 tail units: 1.72 uW at ff_hot.

25. Early trip stops the model bench
------------------------------------

Failure
   With nine units in the inverter's pull-down, the model bench stopped at
   ff_hot with 'no start or no end to pair'.

Cause
   TRIP then rose 0.4 mV before the inputs crossed, and at 2.6 nA the reset
   began before CINT reached VTH, so no ramp end was found. The comparator
   looked faster only because it tripped early.

Fix
   Ten pull-down units, as before. The comparator delay budget stays missed
   (45.8 ns at 40 nA ss_cold) and listed.

26. No comparator delay with the reset loop closed
--------------------------------------------------

Failure
   At 10 nA tt TRIP peaked at 0.595 V in the first block testbench, so the
   delay to VDD/2 did not exist.

Cause
   The one-shot's input threshold is 0.578 V, so the reset starts before
   TRIP reaches VDD/2.

Fix
   The delay testbenches hold the reset off and load RSTB with a copy of
   the reset switch's gate.

27. Measure name hides a node
-----------------------------

Failure
   In a block testbench a 'meas' on v(pulse) failed with 'out of interval'.

Cause
   In ngspice's control language a measure result named trip or pulse
   replaced v(trip) and v(pulse) in later wrdata and meas lines.

Fix
   Measure results get names that no node has (trip_10n, period_start).


28. Trimmed grid tilted at ff_hot
---------------------------------

Failure
   After the trim at ratio 1 the grid at ff_hot ran from +2.10% at
   (0.25, 100 nA) to -2.15% at (4, 2 nA) (channel bench, extracted core),
   and the core alone showed the same tilt (1.81%).

Cause
   ``make review-loop`` separated the terms on the core's schematic. The
   input mirrors at their real output level gave -1.2% at 100 nA at most,
   and the output mirror and the loop's inversion level less. The loop term
   itself followed the ratio: M4's drain sat on OUTIN, which moves from
   0.34 V at ratio 0.25 to 0.60 V at ratio 4, and at 70 C M4's gate-edge
   drain junction (29 pA at 10 nA) and its gate-to-drain tunnelling (25 pA)
   grow with that drain voltage. The 10u/1u follower on IB drew another
   13 pA of gate tunnelling, -0.7% at I_B = 2 nA.

Fix
   M3 and M4 drive their outputs through 4u/0.5u pMOS cascodes whose gates
   sit on IB and SUM, one follower shift below Q and P, so both drains stay
   that shift below S2 at every ratio. Each cascode has its well on its
   source, so its own junction current returns to its branch. The M1 and M2
   followers are 4u/1u. The core alone now tracks within 0.29% at ff_hot,
   0.73% at tt and 1.05% at ss_cold, and the channel's grid within 0.81%,
   1.02% and 1.59%. Putting the wells of M3 and M4 on S2 instead brought tt
   and ss_cold to 0.25% and 0.48% but ff_hot to 1.54% (core alone,
   schematic), so the wells stay on VREF.

29. Operating point lost with the cascodes
------------------------------------------

Failure
   In ``make mismatch-corners`` the ss_cold sample with seed 18 stopped at
   code 23 with 'Transient op failed, timestep too small' after Newton, gmin
   and source stepping had all failed.

Cause
   The stepping methods passed through states with both new cascodes off,
   where D3 and D4 float and the S2 loop has no gain.

Fix
   The loop's subcircuit carries a nodeset of 0.7 V on D3 and D4, which only
   starts the search. The same sample then converged, and the start-up bench
   from a supply ramp settles in 1.11 ms at ss_cold as before.

30. Comparator delay over budget once drawn
------------------------------------------

Failure
   The comparator took 45.8 ns on a 40 nA ramp at ss_cold on its schematic,
   and 69.3 ns at tt once drawn with those sizes, against a 40 ns budget.

Cause
   OUTA does not slew. The OTA stays linear through the crossing, so OUTA
   follows the input at the OTA's gain of about 26, about 0.6 mV/ns at 40 nA,
   and TRIP then rises on XMP5's small excess over the sink, which grows
   e-fold in about 50 ns. Every femtofarad on OUTA cost 1.3 to 2.3 ns and
   every one on TRIP 0.8 to 1.3 ns. The old sizes met the schematic figure
   only by tripping 50 to 81 ns before the crossing on a 2.5 nA ramp, and
   the first layout put 19.2 fF on TRIP by spreading the sink units through
   the bias columns.

Fix
   Bias, tail and sink units of 0.3u/8u at 100 nA, so that the sink and tail
   ratios hold at every corner; a short mirror load and XMP5 (0.175 um) to
   cut the capacitance on OUTA; XMP5 wider than XM4 so that the narrow-width
   shift of the corners cancels the remaining spread; the sink in a column
   of its own with one short TRIP strap. The drawn comparator takes 33.7 ns
   at tt and 36.7 ns at ff_hot on 40 nA, and TRIP now rises 5.6 to 29.7 ns
   after the crossing on 2.6 nA (comparator.toml, extracted). A separate
   row keeps that slow-ramp delay from going negative.

31. Open TRIP in the first macro
--------------------------------

Failure
   The first channel macro failed LVS with TRIP split into a comparator part
   and a one-shot part.

Cause
   Wires were aimed at the centre of each pin's merged metal, and the
   one-shot's TRIP metal is an L whose bounding box centre lies off the metal.

Fix
   Wires are aimed at the point that each pin's label marks, which lies on
   its metal by construction.

32. Merged netlist read back by its own extraction
--------------------------------------------------

Failure
   ``make`` could not build a block's merged netlist on a fresh clone or
   after a schematic change: signoff extract stopped with 'not an extraction
   of this cell'.

Cause
   With an ``extracted`` key in the block's configuration, signoff extract
   checks that netlist first instead of reading Magic's.

Fix
   The block configurations carry no ``extracted`` key and simulate Magic's
   netlist of their small blocks; the channel configurations name the merged
   netlists. The macro's configuration takes the path from a variable that
   its make rule empties (``-D extracted=``).

33. Trim headroom lost to the comparator's offset
-------------------------------------------------

Failure
   After the comparator was resized for its delay budget, ``make
   mismatch-corners`` gave 3.1 sigma of trim headroom at ss_cold and 3.4
   sigma at ff_hot, against 4.0 and 5.1 sigma with the earlier comparator and
   the same core and DAC.

Cause
   The rate spread at the end codes grew from 4.7% to 6.3% at ss_cold and
   from 2.5% to 3.7% at ff_hot. The comparator's offset moves the threshold
   that sets the integrated swing, and its new mirror load and pull-up are
   0.175 um long, so their threshold mismatch is large.

Fix
   None kept. A resize that met an offset sigma of 1.5 mV (design failures
   34, 35 and 37 to 40) made the channel's rate follow VDD and was
   withdrawn. The drawn comparator stays, its offset row
   (comparator_offset, 6.9 to 7.1 mV sigma on the extraction) and the trim
   headroom are listed in ``signoff/pending``.

34. Slow comparator with a long mirror load
-------------------------------------------

Failure
   The first comparator with a long load pair (1.2u/2u) and a pull-up drawn
   as a copy of it had an offset sigma of 1.22 mV but took 83 ns at 40 nA and
   240 ns at 2.6 nA, against 40 ns. Raising the tail to 2 uA gained only 8 ns.

Cause
   OUTA lags the input by about its resistance times its capacitance, and a
   long load raises both: the load's output resistance grows with its
   length, and the copied pull-up put 2.4 um^2 of gate on OUTA. The slowest
   ramp crosses 62 uV in 40 ns, so the lag cannot be hidden by biasing the
   switching point early without TRIP rising before the crossing there.

Fix
   The pull-up is a short 0.6u/0.175u device again, which keeps OUTA light,
   and the load is 0.4u wide, so its drains are small. A short pull-up
   follows the long load poorly over process and temperature. The sink is
   short too, and its length (0.52 um) was chosen so that its drift cancels
   the pull-up's: the switching point then stays within 0.05 mV of the
   crossing at tt from 0 to 70 C and at both corners. Delay 25 to 33 ns at
   40 nA and offset sigma 1.25 to 1.31 mV on the extraction. This second
   attempt failed on the supply instead (design failure 40).

35. Comparator input capacitance on CINT
----------------------------------------

Failure
   With the 48 um^2 input pair the channel's rate at code 12 fell by about 9%
   at tt.

Cause
   The pair's gate in weak inversion holds a charge of about (n - 1) / n of
   its oxide capacitance that the tail, a source follower, does not
   bootstrap. Over the 0.9 to 0.6 V ramp the comparator's input takes
   162 fF at tt, 238 fF at ss_cold and 110 fF at ff_hot, against 15 fF with
   the earlier 8 um^2 pair.

Fix
   With the attempt, the MIM was 1.484 pF (31.4 um square) instead of
   1.630 pF, which put code 12 back on F0 at tt (20.03 kHz, schematic), and
   the trim span still held 5.2 sigma at ss_cold and 5.6 sigma at ff_hot
   (30 seeded samples each). Withdrawn with the comparator.

36. Operating point lost for a seeded draw at 0 C
-------------------------------------------------

Failure
   A seeded mismatch sample at tt, trimmed to code 14 at 27 C, could not be
   simulated at 0 C. Gmin stepping, source stepping and the transient
   operating point all failed ('trouble with dparea-instance d.xpda.d1').
   Seed 19 failed the same way at 70 C and code 12.

Cause
   Plain Newton never converges on the channel deck from its all-zero start,
   and after that failed pass every fallback ends in NaN for some draws. The
   photodiode is only the device named last: the one-shot alone fails the
   same way. Gmin stepping converges when it runs first.

Fix
   The channel decks start with gmin stepping (``.option noopiter``). The
   operating point found is the same, and the channel bench at tt repeats its
   figures. 1080 operating points (seeds 1 to 30, 0, 27 and 70 C, 12 codes)
   failed twice before and never after.

37. Reset settling with the larger input gate
---------------------------------------------

Failure
   With the 48 um^2 input pair, row reset_settling read 1.007 mV at ss_cold
   on the extracted integrator, against 1 mV.

Cause
   The comparator's input holds most capacitance near VREF, where its pair
   is fully on, so the reset's time constant grew by about a fifth. A 3 um
   switch settled in time but injected enough charge at ff_hot to read 0.80
   mV there, and 1.28 mV on the schematic.

Fix
   With the attempt, a 2.5 um switch balanced the two: 0.14 to 0.61 mV over
   the corners on the extraction. Withdrawn with the comparator.

38. Model slower than the channel after the comparator resize
-------------------------------------------------------------

Failure
   Row model read 3.06% at ss_cold (2.16% at ratio 4, 3.06% at ratio 0.25),
   against 2%, with C_CINT still measured exactly: a slow forced ramp on
   CINT gave 1.885 pF against 1.882 pF from the small-signal points.

Cause
   After each reset CINT falls about 6 mV faster than the ramp within half a
   microsecond, because the comparator's input settles after the switch
   opens and takes 9 to 14 fC from CINT. The model counted the full swing.
   The rest at ratio 0.25 is the pair's gate leakage, about 25 pA.

Fix
   The model bench measures that step in the detached channel's record at
   both currents (CINT over 1 us after PULSE falls, less the ramp) and adds
   the mean charge to qx. The reset level itself is not taken from the
   record, so a reset that falls short of VREF still shows in the row.
   With the attempt, row model read 0.96% at ss_cold and 1.17% at ff_hot
   (``signoff sim ... model``, extracted blocks). The measurement stays in the
   model bench for the drawn comparator, whose step is small.

39. Temperature drift of the comparator's input charge
------------------------------------------------------

Failure
   ``make trimmed-drift`` gave every one of 30 seeded samples at tt a drift
   of 1.6 to 2.9% from its 27 C trim, +0.9 to +1.9% at 0 C and -1.6 to -2.9%
   at 70 C, against at most 0.64% with the 8 um^2 input pair.

Cause
   The charge that the comparator's input takes over the 0.9 to 0.6 V ramp
   is 132 fF times the swing at 0 C, 151 fF at 27 C and 180 fF at 70 C
   (forced ramp on the schematic at tt). The pair's threshold falls as it
   warms, so more of the ramp sees the pair in inversion. Against 1.67 pF
   that is +1.1% of rate at 0 C and -1.7% at 70 C, common to every sample.

Fix
   None. Every sample stayed within the 3% temperature row, with 0.08% to
   spare at worst, but a 4 sigma instance would drift by about 3.4%. The
   attempt was withdrawn for design failure 40. With the drawn comparator
   the same target gives 30 of 30 samples within 0.64%.

40. Rate following VDD with the 48 um^2 input pair
--------------------------------------------------

Failure
   In the sign-off run of the resized comparator, row ripple read 2.16% at
   ss_cold against 1%, and row supply_step 1.08 to 1.68% over the corners
   against 0.5% (0.23% before).

Cause
   The period moved by 1.7% for as long as VDD stood 50 mV higher, so the
   sensitivity is static, not a transient. The comparator's own switching
   point moves only 0.025 mV for 50 mV of VDD (DC sweep). Swapping the
   48 um^2 pair back to the 2u/2u pair, with everything else kept, brought
   the step to 0.56% at tt (schematic), and changing the pull-up and sink
   did not, so the charge that the large pair takes from CINT each period
   depends on VDD.

Fix
   None yet: the resize was withdrawn and the drawn comparator stays. A pair
   large enough for the offset needs its charge on CINT made independent of
   VDD and temperature, for example by biasing the comparator from a
   supply-independent current and holding its drains, before it is tried
   again.

41. Latch-up rule LU.b along the long gates of the core
--------------------------------------------------------

Failure
   Taken part by part (``make latchup`` on that layout), 328 parts of the
   core's N+ Activ lay more than 20 um from a substrate tie: the middles of the trim DAC's 200 um units and
   cascodes, the 40 and 80 um fingers of the three mirror groups and of the
   bias group, and the top fingers of each mirror's first column. The kit's
   KLayout deck passed the core, because it accepts a whole N+ shape when any
   part of it is within reach.

Cause
   Ties stood only at the ends of the DAC rows and as 1 um squares at one
   side of each column, and the long gates run away from them.

Fix
   The DAC column is cut into three gate sheets of 49 rows, each between two
   tie strips that run its whole length, the column ties span the column's
   width, and each mirror's first column ends with a tie. ``make latchup``
   (``layout/latchup.py``) applies the rule to every part of every drawn block
   and the macro in ``make test``, and finds no part beyond 20 um.

42. Model bench's operating point lost at ss_cold
-------------------------------------------------

Failure
   With the core drawn in three DAC sheets, the model bench's DC deck on the
   extracted core found no operating point at ss_cold for trim code 20, nor
   at the table's lowest currents ('trouble with dparea-instance d.xpda.d1'),
   and row model gave no value there.

Cause
   The same as design failure 36: plain Newton runs first from the all-zero
   guess, and after its failed pass every fallback ended in NaN.

Fix
   Every deck of the model bench starts with gmin stepping (``.option
   noopiter``), as the channel decks do. At every code that solved before,
   the core's output is the same to five or six digits, and the DC deck ran
   in 25 s instead of 221 s (the two side by side on an idle machine).
