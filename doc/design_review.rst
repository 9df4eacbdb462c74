.. ------------------------------------------------------------------------------
.. design_review.rst   Review findings, fixes and covering runs
.. ------------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was reviewed before design work by reviewers who worked failing cases
by hand against the specification. Later reviews added the cases below R9:
S, D and V from the first cut, F from the review of the first cut, L from the
review of the plan for layout, model and logic, P and Q from the review of the
landed channel and of the plan for drawing it, W from the sign-off run of the
drawn channel, O from the review of the plan for the comparator's offset, and
U from a run of the kit's latch-up rule on every part of the drawn core.
The table gives each finding's
failing case, its severity, the fix or the reason for none, the test or run
that covers it and its result. Unless a row says otherwise, results come from
one ``make test`` run on a clean clone (the sign-off runs of every
configuration in ``signoff/``), with every block simulated from its drawn
layout, extracted with capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 15 15

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result so far
   * - R1
     - Translinear loop in moderate inversion: at (r, I_B) = (0.25, 100 nA)
       the square-root terms give -10.6%, and they cancel at the trim point,
       so typical benches hide them.
     - high
     - Planned fix was IC <= 0.002. That size failed at ff_hot through drain
       leakage (D1 below), so the loop devices are W/L = 27 and the grid is
       checked directly.
     - ``core_dc`` at the eight grid points at every corner (row
       core_tracking); ``make review-r1``
     - 0.79% tt, 0.99% ss_cold, 1.81% ff_hot (limit 3%)
   * - R2
     - S2 regulation through a pMOS from VDD has no operating point at both
       ff_hot (0.25, 8 nA) and ss_cold (4, 25 nA).
     - high
     - S2 is a flipped voltage follower: a 215 nA source from VDD and an nMOS
       shunt driven from X through a pMOS follower; X decoupled to VSS.
     - ``make review-r2`` (V(S2) - V(X) and V(X) at both points, 1.14 and
       1.26 V); row core_tracking; row ripple
     - X 0.31 V at ss_cold (4, 25 nA) at the trimmed code 20; S2 - X
       0.148 V at sf 70 C (0.25, 8 nA), operating points (see F4)
   * - R3
     - Weak-inversion diodes below 4 UT: a mirror diode at 2.5 nA passes 0.95
       of its saturated current.
     - high
     - Every diode is level-shifted by a follower, and both mirror drains sit
       under cascodes on VCN.
     - ``make review-r3`` (pd_mirror and IREF diode, 2 to 100 nA, tt and
       ff_hot); row core_tracking; row temperature
     - pd_mirror gain change 0.11% tt, 0.13% ff_hot (limit 0.5%). Input
       cascode Vds at 2 nA is 0.100 V tt and 0.060 V ff_hot, and input device
       Vds at 100 nA is 0.104 V ff_hot, both below 4 UT with the drains
       matched. The IREF diode carries only 10 nA; its sweep is off at 2 nA
       at ff_hot (gain 3.3), where its follower's floor bias dominates.
   * - R4
     - Trim range misses the cap corners combined with mismatch.
     - medium
     - Gain-path devices enlarged, and the DAC widened to 52 fixed and 64
       reference units (F2). Trim statistics over 1000 model instances with
       the spread of the 30 samples (``make model-records``).
     - rows trim_range and trim_residual (30 seeded samples at tt);
       ``make mismatch-corners`` (ss_cold and ff_hot)
     - 30 of 30 in range at tt, ss_cold and ff_hot; residual 0.75% worst
       (tt); model: 1000 of 1000 in range, residual 0.79% worst
   * - R5
     - The simulation count exceeds the CI time.
     - medium
     - Two whole periods per run from the DC point, 200 ns maximum step, a
       five-run trim search, units with shared nodes merged into m-instances.
     - every bench prints ``cpu_s``
     - With trtol = 1 (F1) and eight runs sharing the cores: mismatch
       samples 42 to 67 s; single channel runs about 10 s; ripple 130 to
       145 s and start-up 259 to 332 s (limits 60 s, 30 s and 5 min); the
       whole CI took 20 min 46 s. Some mismatch samples and start-up runs
       exceed their budgets, both listed in ``signoff/pending``.
   * - R6
     - The drawn core had no port for the comparator bias.
     - medium
     - The core exports IBS, a 10 nA sink from the bias block.
     - LVS of the drawn core with its IBS pin; every channel bench runs
       with the comparator biased through IBS
     - LVS match; channel benches pulse at every corner on the extracted
       core
   * - R7
     - The window code wraps instead of saturating.
     - medium
     - Saturating 12-bit accumulator of Gray-count differences.
     - row counter_bench: windows of 4095, 4096 and 9050 pulses;
       ``tests/faults/counter_sum_wraps.patch`` (the sum wraps) is caught
     - met: 4096 and 9050 read 4095
   * - R8
     - Dead time and trim step were understated.
     - low
     - Td budget of 120 ns; DNL checked at the 3-4, 7-8 and 15-16 steps; the
       trim search compares neighbours.
     - ``core_dc`` prints the DAC steps; the channel bench prints the chosen
       code and ``td_ns``
     - DNL <= 0.001 LSB at every corner; Td 67 ns at tt (25 ns detection,
       42 ns pulse), 94 ns at ss_cold, 51 ns at ff_hot
   * - R9
     - Flicker noise per device was understated.
     - low
     - Corrected figures; larger gain-path devices.
     - row noise at every corner
     - -68.2 dB worst (ss_cold), limit -60 dB, extracted core
   * - S1
     - The stability bench can pass at 45 degrees while the S2 loop has about
       18 degrees at ratio 0.25, because the loop's pole separation scales
       as (I_A + Iout)^2 / I_A.
     - medium
     - The stability bench breaks every loop of the core at a MOS gate and
       reports the lowest margin over all six corners of the ratio grid.
     - row stability
     - worst of all loops 56.3 degrees (ss_cold), 60.3 tt, 65.6 ff_hot;
       schematic core (L1)
   * - D1
     - Loop devices at W/L = 400 miss by 22% at (1, 2 nA) and 28% at
       (0.25, 100 nA) at ff_hot.
     - high
     - Drain leakage of about 1 pA per um at 70 C; four 10u/1.5u fingers.
     - row core_tracking
     - 1.81% at ff_hot
   * - D2
     - pd_mirror gain at OUT = 0.3 V moves 0.2 to 0.45% from its value at
       0.75 V (budget 0.1%), and -1.7% at 100 nA at ff_hot.
     - low
     - None yet: weak-inversion output conductance of the kit's nMOS (about
       0.35 per V) limits a single cascode. CINT never falls below 0.6 V, so
       the channel never uses that range.
     - row ratio at every corner
     - ratio row met at every corner
   * - D3
     - SUM reaches 0.69 V at ff_hot, above the 0.6 V range first given to the
       trim DAC; IB falls to 0.27 V at ss_cold with 100 nA.
     - low
     - Both are inside each block's working range in the channel runs.
     - rows ratio and core_tracking at ff_hot and ss_cold
     - met
   * - D4
     - A latch in the one-shot fired one 200 ns step early and moved the
       40 nA period by 1%.
     - medium
     - Latch-free one-shot on a hold capacitor.
     - row function at every corner
     - 1.09% tt, 1.58% ff_hot
   * - D5
     - The ripple row read 1.18% at ff_hot (limit 1%).
     - medium
     - The ripple source starts at its low level, so the DC point lies
       25 mV below the mean supply and the S2 node settles from that step
       for 50 to 80 us. The bench now skips two edges in both runs; the
       steady-state shift at ff_hot is about 0.05%.
     - row ripple
     - 0.126% worst (ss_cold), after the comparator's mirror was shortened
       for its delay budget (0.054% before)
   * - V1
     - A 25 mV supply step moves the rate about 2% for about 50 us.
     - low
     - Raised to F3 and fixed there.
     - row supply_step
     - see F3
   * - V2
     - The loop devices (60 um^2 each, D1) bring back the mismatch that R4
       removed: sigma of the ratio-1 gain is 2.1 to 2.3% with the comparator
       offset. At ss_cold with cap_wcs the channel runs at 0.8985 of ideal at
       code 15, so code 31 leaves 7.2% of headroom, 3.1 sigma.
     - medium
     - Raised to F2 and fixed there.
     - ``make mismatch-corners``
     - see F2
   * - V3
     - Headroom rule 2 is broken at ss_cold, (4, 25 nA): X = 0.261 V leaves
       95 mV on mirror A's output cascode, 56 mV at code 31, where its two
       drains differ by 11 mV.
     - low
     - Raised to F4 and fixed there.
     - rows ratio and core_tracking at ss_cold
     - see F4
   * - V4
     - The start-up run at ff_hot took 313 to 405 s of CPU, over its 5 min
       budget, through a burst of 107 pulses while VREF is below 0.35 V.
     - low
     - The run ends at 2.4 ms, not 3 ms.
     - ``startup`` prints ``cpu_s``
     - 226 to 271 s with trtol = 1 (see R5)
   * - F1
     - A channel transient stopped at a legal operating point: sf, 1.14 V,
       70 C, res wcs, cap bcs, I_A = 15 nA, I_B = 50 nA, code 15, 'timestep
       too small' naming photodiode A's area diode at about 597 us. The
       same stop hit the crossed corners sf 70 C and ff 70 C with res and
       cap wcs.
     - high
     - The time step reached 40 to 110 ns while TRIP rose towards the
       one-shot threshold, so one step spanned the whole self-timed reset,
       Newton failed on it, and every shorter retry failed too. The
       trtol = 1 of an earlier fix had been dropped from the options.
       Every run sets it again (design failure 19).
     - ``long_run`` (eight periods at 15 and 50 nA) at that corner, and
       ``function`` at every crossed corner (``signoff/crossed.toml``)
     - every run completes: long_run 1.31%, function_crossed 1.94% worst
   * - F2
     - At ss_cold with cap wcs, code 31 left 3.1 sigma of trim headroom;
       the plan asks for 4 sigma at both cap corners.
     - medium
     - The DAC has 52 fixed and 64 reference units (0.8125 to 1.297 of
       Iref, 147 units), centred so that both cap corners keep 4 sigma of
       their own spread. Design failure 13.
     - ``make mismatch-corners`` (30 seeded samples at ss_cold and ff_hot,
       schematic); rows trim_range and trim_residual at tt
     - ss_cold 30 of 30 in range, residual 0.71% worst, 16.1% headroom at
       code 31 against a 3.77% spread (4.3 sigma); ff_hot 30 of 30,
       residual 0.84%, 10.3% below ideal at code 0 against 2.82% (3.6
       sigma, short of 4 and listed in ``signoff/pending``). The spread
       grew by about 0.2% when the comparator's mirror was shortened for
       its delay budget; it was 4.4 and 4.0 sigma before.
   * - F3
     - A supply step moves the rate by several percent for tens of
       microseconds, on a supply shared with logic.
     - medium
     - The VBP sink coupled the step into every pMOS source through its
       output conductance. It is cascoded from VREF, the VBP diode carries
       as much as the S2 source, the X capacitor is 0.6 pF, and the
       level-shift followers have their drains on VREF. Design failure 17.
     - row supply_step (the project's own): 50 mV VDD steps up and down
       with 1 ns edges, r = 1, I_B = 2 nA, largest deviation of any period
       from the settled period, at every corner, target 0.5%
     - 0.20% worst (ss_cold); 6.8 to 8.6% before the fix (schematic)
   * - F4
     - X headroom at ss_cold (4, 25 nA) and the block budgets left open.
     - low
     - The S2 source is set between two limits: X at least 0.3 V at
       ss_cold (4, 25 nA) and S2 - X at least 4 UT + 25 mV at 70 C
       (0.25, 8 nA). Design failure 18. The block budgets (comparator
       delay and power, one-shot delay, mirror compliance, cascode Vds)
       are not touched by these fixes and stay listed with their figures
       in ``signoff/pending``.
     - row core_tracking; operating points at both cases; ``make
       crossed-benches``
     - X 0.31 V at ss_cold at code 20; S2 - X 0.148 V at sf 70 C
       (operating points, schematic)
   * - L1
     - The loop-gain bench opens loops at named schematic instances, which
       the flat extracted core lacks.
     - high
     - The stability bench swaps the core's schematic in for the
       extraction that sign-off hands it; its row does not name the
       extraction.
     - row stability
     - 56.3 degrees worst (ss_cold)
   * - L2
     - The planted M3 well fault edits a block that becomes only the LVS
       reference once the core is drawn.
     - high
     - The circuit fault is now in the one-shot, which stays schematic:
       the hold capacitor's sides lose their decimal point, so the reset
       pulse grows a hundredfold. The layout fault swaps the drain straps
       of trim bits 3 and 4 in the layout script.
     - faults checks of ``signoff/onaratiopulse.toml`` (function_typ) and
       ``signoff/core.toml`` (lvs)
     - both caught
   * - L3
     - Magic extracts every finger and unit: 445 MOS devices against 89
       schematic instances, about four times slower transients.
     - high
     - ``make extract`` merges devices of one size on the same four nets
       into m-instances and keeps Magic's capacitance; sign-off compares
       that netlist with the schematic (``extracted`` key).
     - every bench prints ``cpu_s``; ``signoff sim ... function --corner
       tt`` on both netlists
     - 445 devices as 89 instances; function at tt 28.3 s extracted
       against 25.9 s on the schematic, before trtol = 1
   * - L4
     - A 9-bit Gray counter wraps when Td falls below 59.6 ns.
     - medium
     - 10-bit Gray counter in the window counter.
     - row counter_bench: PULSE at 30 ns high and 30 ns low for a whole
       window (651 042 pulses), and windows of 4095, 4096 and 9050
     - met: reads 4095, no mismatch
   * - L5
     - The model's Q leaves out the capacitance on CINT outside the
       integrator.
     - medium
     - C_CINT from a small-signal run on CINT in the whole channel, with
       the extracted core's output, the comparator's input, the reset
       switch and the wire loads attached, averaged over the ramp. The
       core's output alone adds 20.2 fF (model bench, tt).
     - row model at every corner
     - met: 0.33% worst (ff_hot), C_CINT 1.690 pF at tt
   * - C1
     - The corners were closed at three locked corners only.
     - medium
     - 13 crossed corners in ``signoff/crossed.toml``; section 2.
     - rows function_crossed, ratio_crossed and long_run; ``make
       crossed-benches``
     - all met; section 2
   * - P1
     - At ff_hot the trimmed grid tilts with ratio: +2.10% at
       (0.25, 100 nA) against -2.15% at (4, 2 nA), and a ratio-1 trim
       cannot remove a tilt.
     - medium
     - ``make review-loop`` split the core's error into loop, mirror,
       leakage and output-mirror terms. The loop term dominated: M4's drain
       followed OUTIN across the ratio range, and its drain leakage and
       output conductance moved with it (design failure 28). Cascodes now
       hold the drains of M3 and M4 one follower shift below S2, and the
       followers on IB and SUM are smaller.
     - rows ratio and core_tracking at every corner; ratio_crossed and
       ``make crossed-benches``; ``make review-loop``
     - Core alone 0.28% at ff_hot (1.81% before), 0.76% tt, 1.04% ss_cold;
       grid 1.35% tt, 1.50% ss_cold, 1.44% ff_hot (2.15% at ff_hot
       before). The 1.5% aim holds at the locked corners and misses at five
       crossings, worst 1.76% at sf 1.26 V 70 C (section 2), listed.
   * - P2
     - Trim headroom at ff_hot with cap bcs is 3.6 sigma against 4, and a
       copy of Iref with 0.5% spread (four channels) would widen the need.
     - medium
     - The DAC has 46 fixed and 58 reference units: 0.793 to 1.328 of
       Iref, code 12 still nominal, 135 units.
     - ``make mismatch-corners`` (30 seeded samples at ss_cold and ff_hot,
       schematic); rows trim_range and trim_residual
     - With the earlier comparator: ss_cold 4.06 sigma (4.04 with a 0.5%
       copy spread), ff_hot 5.2 sigma. With the comparator resized for P3:
       ss_cold 30 of 30 in range, residual 0.77%, 19.3% above ideal at
       code 31 against a 6.25% spread (3.1 sigma); ff_hot 30 of 30,
       residual 0.94%, 12.7% below at code 0 against 3.66% (3.4 sigma).
       Short of 4 sigma, listed (design failure 33).
   * - P3
     - Comparator delay 45.8 ns at 40 nA and ss_cold against its 40 ns
       budget.
     - medium
     - The comparator was resized and redrawn together: 0.3u/8u bias, tail
       and sink units at 100 nA, a short mirror load and pull-up to cut the
       capacitance on OUTA, and one short TRIP strap (design failure 30).
       The power stays at 1.72 uW at ff_hot.
     - rows comparator_delay and comparator_trip_order of
       ``signoff/comparator.toml`` on the drawn comparator at every corner;
       ``make review-budgets`` (schematic)
     - 33.4 to 36.7 ns at 40 nA and 5.6 to 29.8 ns after the crossing at
       2.6 nA, every corner, on the extraction (met)
   * - P4
     - CI took 22 minutes, its tail two 5-minute start-up transients with
       most cores idle.
     - low
     - ``make test`` runs every configuration side by side, each with a
       share of the cores.
     - the CI run's time
     - 32 min in the latest run, with the comparator's offset rows at three
       corners; 27 min for the seven configurations side by side on 8 cores (22 min
       for three, one after another, before). Under that load the start-up
       runs took 363 to 436 s of CPU and the mismatch samples 60 to 90 s,
       over the plan's per-run budgets, listed.
   * - Q2
     - The new leaves and the macro would be simulated from Magic's
       unmerged extractions, several times slower.
     - high
     - Every drawn leaf and the macro has a merged extraction, remade by
       ``make extract``, and the channel configurations name it
       (``extracted``). The block configurations simulate Magic's netlist
       of their small blocks directly.
     - ``cpu_s`` of every bench; function on the macro at tt
     - Merged: core 439 MOS as 91 instances, comparator 55 as 15, macro 506
       as 118. Function on the macro took 53.7 s of CPU at tt run alone,
       before its row went in, and 176 to 197 s in CI under full load.
   * - Q4
     - A circuit fault that patches a layout script but not the GDS leaves
       the copy simulating the unpatched block.
     - medium
     - Both circuit faults patch the schematic and the layout script alike
       (the reset switch's length, the hold capacitor's sides), and their
       ``build`` remakes the leaves' GDS and merged extractions.
     - faults checks of ``signoff/onaratiopulse.toml``,
       ``signoff/integrator.toml`` and ``signoff/oneshot.toml``
     - All caught in CI: function_typ 7.27% (hold capacitor), model 19.5%
       (reset switch), pulse_width 944 ns and reset_settling 112 mV, with
       LVS matched in each fault copy; the comparator's swapped inputs by
       LVS.
   * - Q5
     - Once the other blocks are drawn, the mismatch rows would run on
       their extractions while the documents say schematic.
     - medium
     - One list in ``onaratiopulse.spicerun`` names every drawn leaf and
       the blocks inside it; the mismatch and stability benches swap all of
       them for their schematics.
     - rows trim_range, trim_residual and stability; unit test
       ``test_schematic_replaces_every_drawn_leaf``
     - trim_range 30 of 30, trim_residual 0.90% and stability 56.6 deg,
       each with every block's schematic

   * - W1
     - The comparator's input offset is 9.2 mV sigma at every corner (DC
       sweep on its schematic, 30 seeded samples), 3.1% of the channel's
       gain and the largest term of its spread: trim headroom 3.1 sigma at
       ss_cold and 3.4 sigma at ff_hot.
     - high
     - Attempted: input pair 48 um^2 a device, load pair 0.4u/2u in strong
       inversion drawn between dummies, tail 1.5 uA, short pull-up with a
       sink whose length tracks it. It met the offset, but the rate followed
       VDD, and it was withdrawn (design failures 33 to 35 and 37 to 40).
     - rows comparator_offset and comparator_offset_drift of
       ``signoff/comparator.toml``; ``make mismatch-corners``
     - Drawn comparator: offset sigma 6.9 to 7.1 mV on the extraction, listed;
       drift 0.75 mV worst at tt, met. The attempt gave 1.25 to 1.31 mV, trim
       headroom 5.2 sigma at ss_cold and 5.6 sigma at ff_hot, but ripple
       2.16% and supply_step 1.68% in its sign-off run.
   * - W2
     - A seeded sample at tt (the sixth), trimmed to code 14 at 27 C, could
       not be simulated at 0 C.
     - medium
     - The channel decks start with gmin stepping (design failure 36), which
       solves every draw; the circuit is unchanged.
     - ``make trimmed-drift`` (30 seeded samples at tt, trimmed at 27 C, run
       at 0 and 70 C, schematic)
     - 30 of 30 samples completed, codes 6 to 18, worst drift 0.64% (sample
       8, code 9, 70 C); 1080 operating points without a failure
   * - W3
     - Off the grid, sf at 1.14 V and 70 C tilts at low ratios: +1.69% at
       3 nA / 12 nA.
     - low
     - None: inside the 5% limit; it stays in the listed 1.5% aim.
     - ``signoff/crossed.toml``; entry grid_within_1p5_pct of
       ``signoff/pending``
     - unchanged; the entry stays listed
   * - O1
     - A DAC of 56 fixed and 70 reference units (1.43% step) gives code 31 at
       1.243 Iref, 10.9% above the ss_cold trim point, against 15.3% for
       4 sigma.
     - high
     - The DAC keeps its 1.72% step (46 fixed and 58 reference units); it is
       re-centred only if the measured spread asks for it.
     - ``make mismatch-corners``
     - With the attempt: code 31 at 20.3% above the ideal rate at ss_cold,
       code 0 at 11.0% below at ff_hot, no re-centring needed. With the drawn
       comparator the headroom stays 3.1 and 3.4 sigma, listed.
   * - O2
     - A residual aim of 0.8% needs a step of at most 1.33%, whose span is
       short of the 50% that 4 sigma at both cap corners needs.
     - medium
     - No aim below the 1% row; a finer step waits for a smaller spread from
       the core.
     - row trim_residual; ``make mismatch-corners``
     - trim_residual met; worst residual 0.79% at ss_cold and 0.97% at
       ff_hot with the attempt
   * - O3
     - The 8 um^2 input pair alone gives 1.95 mV of offset sigma, over the
       1.5 mV budget.
     - medium
     - 48 um^2 a device (0.8 mV) in the attempt. Its gate added 162 fF to
       CINT at tt, whose VDD and temperature dependence failed the supply rows
       (design failures 35, 39 and 40).
     - row comparator_offset
     - see W1; open
   * - O4
     - A long load pair adds a mirror pole and output resistance on OUTA;
       the 40 ns delay would not hold.
     - medium
     - Tail 1.5 uA, load only 0.4 um wide, pull-up short (design failure 34);
       channel power within 4 uW at 100 nA.
     - rows comparator_delay, comparator_trip_order and power
     - With the attempt: 25.2 to 33.3 ns, TRIP 15.0 ns or more after the
       crossing, channel 3.93 uW at tt. The drawn comparator keeps its own
       figures (met).
   * - O5
     - A sigma at each corner does not bound one sample's drift from its
       27 C trim, and the temperature row runs without mismatch.
     - medium
     - Row comparator_offset_drift, and the trimmed-drift target for the
       whole channel.
     - row comparator_offset_drift; ``make trimmed-drift``
     - row comparator_offset_drift met on the drawn comparator; ``make
       trimmed-drift`` 0.64% worst (W2)
   * - U1
     - The kit's KLayout deck judges LU.b shape by shape, passing an N+
       shape when any part of it lies within 20 um of a substrate tie.
       Taken part by part (``make latchup`` on that layout), 328 parts of
       the core's N+ Activ (the middles of the DAC's 200 um units and
       cascodes, the long mirror and bias fingers) lay beyond 20 um, in the
       core and in the macro alike.
     - high
     - The DAC column is three gate sheets of 49 rows, each between two tie
       strips that run its whole length; the column ties span their
       column; each mirror's first column ends with a tie (design failure
       41).
     - ``make latchup`` in ``make test`` (``layout/latchup.py`` on every
       drawn block and the macro); unit tests in ``tests/test_latchup.py``;
       fault ``dac_one_sheet`` of ``signoff/core.toml``
     - 0 parts beyond 20 um in every block and the macro; the fault is
       caught

2. Crossed corners
------------------

The channel was run once at every crossing that the specification's ranges
allow, besides the three locked corners: VREF 0.9 V throughout, and res and
cap typical unless the name says otherwise. The table gives, at each crossing,
the tracking error at code 15 (``function``), the trimmed error over the
eight-point grid with the code chosen (``channel``), the lowest phase margin of
the eight loops (``stability``) and the core's own tracking (``core_dc``).
Limits are 5%, 5%, 45 degrees and 3%. The function figures come from the
sign-off run of ``signoff/crossed.toml``, and the channel, stability and
core_dc figures from one run of ``make crossed-benches`` (``signoff sim
signoff/crossed.toml channel stability core_dc`` at every crossing), both on
the blocks as drawn now. Every channel figure is on the extracted blocks,
core_dc on the extracted core, and stability on every block's schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 14 18 14 14

   * - Crossing
     - function
     - channel (code)
     - stability
     - core_dc
   * - ss, 1.26 V, 0 C
     - 0.84%
     - 1.67% (13)
     - 54.2 deg
     - 1.04%
   * - ff, 1.14 V, 70 C
     - 0.50%
     - 1.09% (13)
     - 65.4 deg
     - 0.28%
   * - sf, 1.14 V, 0 C
     - 0.76%
     - 1.44% (13)
     - 55.6 deg
     - 1.02%
   * - sf, 1.26 V, 0 C
     - 0.75%
     - 1.43% (13)
     - 55.6 deg
     - 1.02%
   * - sf, 1.14 V, 70 C
     - 1.69%
     - 1.59% (13)
     - 61.5 deg
     - 1.58%
   * - sf, 1.26 V, 70 C
     - 1.80%
     - 1.76% (13)
     - 61.5 deg
     - 1.62%
   * - fs, 1.14 V, 0 C
     - 0.73%
     - 1.59% (13)
     - 59.8 deg
     - 1.00%
   * - fs, 1.26 V, 0 C
     - 0.68%
     - 1.30% (13)
     - 59.8 deg
     - 1.00%
   * - fs, 1.14 V, 70 C
     - 0.71%
     - 1.43% (13)
     - 65.6 deg
     - 0.32%
   * - fs, 1.26 V, 70 C
     - 0.64%
     - 0.94% (13)
     - 65.6 deg
     - 0.31%
   * - ff, 1.26 V, 70 C, res and cap wcs
     - 0.54%
     - 0.67% (19)
     - 66.8 deg
     - 0.28%
   * - ss, 1.14 V, 0 C, res and cap bcs
     - 0.87%
     - 1.11% (8)
     - 51.5 deg
     - 1.04%
   * - sf, 1.14 V, 70 C, res wcs, cap bcs
     - 1.72%
     - 1.54% (7)
     - 59.0 deg
     - 1.58%

Three kinds of case failed on the way, and each is kept as a row of
``signoff/crossed.toml``:

- Transients stopped at reset edges at sf 70 C and at ff 70 C with res and cap
  wcs (F1). The function bench runs at every crossing (row function_crossed),
  the grid at sf, 1.26 V, 70 C (row ratio_crossed), and eight periods at 15
  and 50 nA at the corner first reported (row long_run).
- With the S2 source first raised for X headroom, the core tracked 3.6% off at
  sf 70 C (F4). The final source current holds it at 1.7%.
- The operating point of an opened loop failed to converge at ss, 1.26 V, 0 C,
  (1, 100 nA), so the stability bench stopped there. The bench now gives the
  core's high-impedance nets nodesets at their typical levels, which leave the
  solution unchanged (the locked corners read 60.3, 56.3 and 65.6 degrees
  with and without them). Row stability_crossed runs at that crossing.
