<!-- ------------------------------------------------------------------------------
     README.md            onaratiopulse overview, results and use
     ------------------------------------------------------------------------------ -->
# onaratiopulse

onaratiopulse is a ratiometric optical front end for a wearable patch, built on IHP SG13G2 low-voltage
devices at 1.2 V. Two photodiode currents enter and one pulse train leaves, at a rate of

    f = F0 * (I1 / Iref) * I_A / I_B     F0 = Iref / (C_int * dV) = 20 kHz     I1 = Iref * (46 + code) / 58

so trim code 12 gives exactly F0. Light-source drive and tissue loss that both wavelengths share cancel in the
ratio, so no absolute converter sits behind either photodiode. Reset level, threshold and photodiode cathodes
all hang on the quiet reference pin VREF, never on VDD. A window counter in SystemVerilog turns the pulses
into a 12-bit code per 39.06 ms window, and a Python model of rate, ratio error and noise, fitted to block
simulations at each corner, carries the records too long for transistors. The circuit is hand-written SPICE
on the kit's devices, the core is drawn in KLayout from a script, and every figure below comes from ngspice
with the kit's models unless it names the model, Icarus or OpenROAD. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## 1. Block diagram

The photocurrents enter cascoded nMOS mirrors, whose outputs sink current from a four-transistor pMOS
translinear loop in the alternating topology. The loop sources Iout = I1 * I_A / I_B into an output mirror
that discharges the integrating capacitor from VREF towards 2/3 VREF. A comparator detects the crossing
and a self-timed one-shot resets the capacitor and emits one PULSE.

```
 VREF ──┬───────────────┬────────────────┬──────────────────────┬──────────────────────────┐
        │ cathode       │ cathode        │ S1                   │ reset level              │ divider
      [PD_A]          [PD_B]             │                      │                          │
        │ PDA           │ PDB     ┌──────┴───────────┐   ┌──────┴────────┐          ┌──────┴──────┐
   ┌────┴──────┐   ┌────┴──────┐  │ tl_loop          │   │ integrator    │   VTH    │ comparator  │
   │ pd_mirror ├IA─► pd_mirror ├IB► M1..M4, S2 shunt ├Iout► C_int, reset ├─CINT────► OTA, inverter├─TRIP─┐
   └───────────┘   └───────────┘  │ output mirror    │   └──────▲────────┘          └─────────────┘      │
 IREF ─► trim_dac ─────────────I1─►                  │          │ RSTB                                    │
 TRIM[4:0] ─┘    bias: VCN, VBP, IBS └─────────────┘          └──────────── oneshot ◄──────────────────┘
                                                                               │ PULSE
```

## 2. Results

The table below gives each row with the sign-off run that measured it. Figures come from one run of
`make test` on a clean clone (`.ci/run` on 8 cores), which ended SIGNOFF PASS for six of the seven
configurations and SIGNOFF OPEN for the comparator, whose offset row is listed. Every block (core, integrator, comparator, one-shot) is simulated from its drawn layout,
extracted with capacitance only, and the channel macro's own extraction carries `function_macro`. Rows
whose limit is the specification's are locked; supply_step, the crossed rows and the block and macro rows
are the project's own. Plan budgets that are still missed are listed, with their figures, in
`signoff/pending`.

| row | figure | value | limit | worst corner | from | run |
|---|---|---|---|---|---|---|
| function_typ | tracking at code 15, r = 0.25 and 4 | 0.74% | 5% | tt | extracted blocks | `signoff run signoff/onaratiopulse.toml` (bench function) |
| function | the same, every corner | 0.88% | 5% | ss_cold | extracted blocks | same run (function) |
| ratio_typ | error after trim, r = 0.5 and 2 at 10 nA | 0.59% | 4% | tt | extracted blocks | same run (channel) |
| ratio | error after trim over the eight-point grid | 1.50% | 5% | ss_cold | extracted blocks | same run (channel) |
| trim_range | samples in trim range, 30 seeded samples | 30 of 30 | all | tt | schematic | same run (mismatch) |
| trim_residual | residual after trim, 30 seeded samples | 0.90% | 1% | tt | schematic | same run (mismatch) |
| ripple | rate shift, 50 mV 1 MHz square on VDD | 0.078% | 1% | ss_cold | extracted blocks | same run (ripple) |
| temperature | drift 0 to 70 C after a 27 C trim | 0.29% | 3% | tt | extracted blocks | same run (temperature) |
| noise | relative output current noise, 0.5 to 10 Hz, .noise estimate | -68.2 dB | -60 dB | ss_cold | extracted blocks | same run (noise) |
| power | I_A = I_B = 100 nA | 3.20 uW | 7 uW | tt | extracted blocks | same run (power) |
| stability | lowest phase margin, eight loops, six grid corners | 56.6 deg | 45 deg | ss_cold | schematic | same run (stability) |
| startup | settling after power-up | 1.15 ms | 2 ms | ss_cold | extracted blocks | same run (startup) |
| supply_step | worst period after 50 mV VDD steps, r = 1, 2 nA | 0.23% | 0.5% | ff_hot | extracted blocks | same run (supply_step) |
| ratio_stretch | grid error held to 2.5% (stretch) | 1.50% | 2.5% | ss_cold | extracted blocks | same run (channel) |
| low_light | ratio 1 at 500 pA, 0 to 40 C (stretch) | 0.23% | 5% | tt | extracted blocks | same run (temperature) |
| model | model against transistors, r = 0.25 and 4 at 10 nA, code 15 | 0.33% | 2% | ff_hot | model, extracted blocks | same run (model) |
| counter_bench | mismatches against the reference model | 0 | 0 | | RTL, Icarus | same run (counter) |
| counter_reset | output bits unknown after reset | 0 | 0 | | RTL, Icarus | same run (counter) |
| slack_slow | worst setup and hold slack, 5% derate | 0.548 ns | 0 ns | slow | routed counter | same run (flow) |
| slack_fast | worst setup and hold slack, 5% derate | 0.200 ns | 0 ns | fast | routed counter | same run (flow) |
| routed | detailed-route and KLayout DRC violations | 0 | 0 | | routed counter | same run (flow) |
| core_tracking | core alone over the grid | 1.04% | 3% | ss_cold | extracted core | `signoff run signoff/core.toml` (core_dc) |
| divider_ratio | VTH / VREF against 2/3 | 0.0011% | 0.5% | ss_cold | extracted integrator | `signoff run signoff/integrator.toml` |
| reset_settling | CINT below VREF after a 30 ns reset | 0.56 mV | 1 mV | ff_hot | extracted integrator | same run |
| comparator_delay | VTH crossing to TRIP, 2.6 and 40 nA ramps | 36.7 ns | 40 ns | ff_hot | extracted comparator | `signoff run signoff/comparator.toml` |
| comparator_trip_order | the same at 2.6 nA, never before the crossing | 5.6 ns | 0 ns (min) | tt | extracted comparator | same run |
| comparator_offset | input offset sigma, 30 seeded samples, DC sweep (listed, unmet) | 7.06 mV | 1.5 mV | ss_cold | extracted comparator | same run |
| comparator_offset_drift | offset change of each sample from 27 C to 0 and 70 C | 0.75 mV | 0.9 mV | tt | extracted comparator | same run |
| pulse_width | PULSE width, longest | 50.4 ns | 60 ns | ss_cold | extracted one-shot | `signoff run signoff/oneshot.toml` |
| pulse_width_min | PULSE width, shortest | 34.3 ns | 30 ns (min) | ff_hot | extracted one-shot | same run |
| function_macro | function on the drawn channel macro | 0.88% | 5% | ss_cold | extracted macro | `signoff run signoff/channel.toml` |
| function_crossed | tracking at code 15 at 13 crossed corners | 1.80% | 5% | sf 1.26 V 70 C | extracted blocks | `signoff run signoff/crossed.toml` (function) |
| ratio_crossed | error after trim over the grid | 1.76% | 5% | sf 1.26 V 70 C | extracted blocks | same run (channel) |
| long_run | six periods at 15 and 50 nA | 0.82% | 5% | sf 1.14 V 70 C, res wcs, cap bcs | extracted blocks | same run (long_run) |
| stability_crossed | lowest phase margin, eight loops, six grid corners | 54.2 deg | 45 deg | ss 1.26 V 0 C | schematic | same run (stability) |
| DRC, LVS | kit DRC deck, Magic and netgen, every drawn block and the macro | 0 errors, match | | | layout | every run of a drawn block or the macro |
| latch-up | kit rule LU.b on every part of N+ Activ, every drawn block and the macro | 0 parts beyond 20 um | | | layout | `make latchup`, in `make test` |
| areas | core, integrator, comparator, one-shot; channel macro | 116 380, 4 473, 796, 1 943; 185 210 um^2 | | | layout | the same runs (lvs) |

The stability row runs on the schematic of every drawn block, because the loops are opened at named
schematic devices, and the mismatch rows run on the schematic, as the specification defines them. The dead
time is 82 ns at typical (40 ns detection delay and 42 ns pulse width), 101 ns at ss_cold and 77 ns at
ff_hot (channel bench). The trim search chose code 13 at tt, 19 at ss_cold and 7 at ff_hot. The figure
below shows the error at every grid point and corner.

![rate error over the ratio grid](doc/ratio_error.png)

The mismatch spread at the cap corners is recorded by `make mismatch-corners` (30 seeded samples each,
schematic), as the table below shows.

| corner | in range | worst residual | spread of the rate at the end code | headroom at that code |
|---|---|---|---|---|
| ss_cold (cap wcs) | 30 of 30 | 0.77% | 6.25% (code 31) | 19.3% above ideal, 3.1 sigma |
| ff_hot (cap bcs) | 30 of 30 | 0.94% | 3.66% (code 0) | 12.7% below ideal, 3.4 sigma |

The plan asks for 4 sigma at both cap corners with room for a 0.5% spread of a shared reference copy. The
DAC of 46 fixed and 58 reference units gave 4.0 and 5.1 sigma with the earlier comparator, but the
comparator resized for its delay budget has short load devices whose offset widens the spread, so both
corners fall short and stand in `signoff/pending`. The comparator's offset is 6.9 to 7.1 mV sigma on its
extraction (row comparator_offset, listed). A resize with a 48 um^2 input pair and a long load pair met
1.3 mV and held 5.2 and 5.6 sigma at the cap corners, but the pair's charge on CINT made the rate move 1.7%
for 50 mV of VDD and 2 to 3% over temperature, so it was withdrawn (design failures 34 to 40).

The drift of trimmed instances is recorded by `make trimmed-drift`: 30 seeded samples at tt (schematic),
each trimmed at ratio 1 and 10 nA at 27 C and run at 0 and 70 C. All 30 completed, with trim codes 6 to 18,
drifts of -0.42 to +0.47% at 0 C and -0.64 to +0.57% at 70 C, and a worst of 0.64% (sample 8, code 9),
beside the 0.29% of the nominal instance in the temperature row. The channel decks start their operating
point with gmin stepping, which every seeded draw needs at some temperature (design failure 36), and so do
the model bench's decks, whose DC deck on the extracted core needs it at ss_cold (design failure 42).

The core is drawn by `layout/core.py` as one common-centroid block, shown below (517.5 x 224.9 um). The MIM
capacitors sit along the bottom edge, the trim DAC's 135 unit rows and their cascodes above them, the three
photocurrent mirrors and the translinear quad along the top, and the bias devices at the right. The DAC's
rows form three gate sheets of 49 rows, each between two substrate tie strips that run its whole length, and
the ties of the mirror and bias columns span their columns, so every part of the nMOS active lies within
the 20 um of the kit's latch-up rule LU.b.

![drawn core](doc/core_layout.png)

The channel is assembled by `layout/channel.py` as one macro of 584 x 317 um (185 210 um^2), shown below.
The integrator stands over the core's CINT pin with the comparator, mirrored, under its VTH pin, so CINT
and VTH run straight and short and cross no other net. The one-shot sits at the right beyond the Metal4
trunks that bring VDD, VSS, VREF and IBS up from the core, and TRIP, RSTB and PULSE leave it upwards.
IREF, VREF, VSS, VDD and TRIM4 to TRIM0 are pins on the right edge, PDA, PDB and PULSE on the top edge.

![channel macro](doc/channel_layout.png)

## 3. Use

The project needs these tools on the PATH: ngspice 45 with the kit's OSDI models, the PDK in
`$PDK_ROOT/ihp-sg13g2`, Python 3.11 and `signoff`, the sign-off command installed on this machine.
`signoff` judges every bench figure against the locked limits in `signoff/*.limits.toml`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list.

Two commands do all the set-up on a fresh clone:

| command     | what it does |
|-------------|--------------|
| `make run`  | installs the Python packages, draws and extracts every block and the macro, then simulates the whole channel at typical and prints the rate at ratios 0.25, 1 and 4 |
| `make test` | installs the Python packages, draws and extracts every block and the macro, checks their latch-up ties (`make latchup`), runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs the unit tests |

`.ci/run` installs the system packages and calls `make test`, which runs the seven configurations side
by side. `make layout` builds the GDS of the core, the integrator, the comparator, the one-shot and the
channel macro with the KLayout Python module (`$PYTHON_EXE`). `make latchup`, which `make test` runs first,
applies the kit's latch-up rule LU.b to every part of their N+ Activ, where the kit's deck judges whole
shapes, and fails if any part lies more than 20 um from a substrate tie. `make extract` runs `signoff extract`
on each and merges the parallel fingers and units of Magic's netlists into m-instances
(`build/extracted/*_merged.spice`; the macro's 506 MOS devices become 118 instances), which the channel
configurations simulate. Records too long for CI are `make mismatch-corners` (with the trim span's headroom), `make
trimmed-drift` (30 seeded samples trimmed at 27 C and run at 0 and 70 C) and `make crossed-benches`
(the trimmed grid, every loop's margin and the core alone at the 13 crossed corners). The design-review
runs are `make review-r1`, `make review-r2`, `make review-r3` and `make review-loop` (the loop, mirror and
leakage terms of the trimmed grid). `make review-budgets` runs the comparator's delay and power and the
one-shot's logic delay on their schematic block testbench at tt, ss_cold and ff_hot, and `make
pin-levels` gives the levels that the datasheet's pin table lists. `make layout-plot` draws
`doc/core_layout.png` and `doc/channel_layout.png`.

`make flow` takes the window counter through the kit's stock OpenROAD flow into `build/flow`, times the
routed counter at the slow and fast corners with a 5% derate, runs the kit's KLayout DRC on its GDS and
prints the figures that the `flow` bench hands to `signoff`. `make flow-plot` then draws
`doc/counter_layout.png`.

The window counter and the model have targets of their own, listed below.

| command              | what it does |
|----------------------|--------------|
| `make counter`       | lints the counter with Verilator and runs its self-checking testbench and reset test in Icarus |
| `make cosim`         | the whole chain once: the channel on transistors at typical (ratio 4, 10 nA, code 12) drives the counter through ngspice's d_cosim with Icarus for a 16-cycle window, and the code must equal the pulses counted |
| `make mismatch-tt`   | 30 seeded mismatch samples at typical, whose spread the trim statistics take |
| `make datasheet-runs`| the channel and model benches at the three corners and the temperature bench at typical |
| `make model-records` | on the model: linearity over the whole range at each corner, trim statistics over 1000 instances, window-code histograms with noise (`doc/model_records.rst`) |
| `make datasheet-plots` | the datasheet's curves from the datasheet runs |

## 4. Layout of the repository

The files are arranged as follows.

| folder          | contents |
|-----------------|----------|
| `spice/`        | one subcircuit per block, the `core` and `channel` levels, and the channel with estimated wire loads |
| `rtl/`          | the window counter |
| `layout/`       | one layout script per drawn block, the channel macro, their shared drawing helpers, the latch-up check and the picture generators |
| `flow/`         | the window counter's flow settings, constraints, timing script and picture generator |
| `benches/`      | ngspice decks and command benches, one per sign-off figure |
| `onaratiopulse/`| the pulse-rate estimator, the model and its records, the loop-gain probe and the code shared by the benches |
| `signoff/`      | sign-off configurations (channel, crossed corners, each drawn block, the channel macro), the locked limits and the pending list |
| `review/`       | design-review runs outside sign-off |
| `tests/`        | unit tests, their cases and the planted faults |
| `doc/`          | datasheet, design review and design failures |
