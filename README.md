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
`make test` on a clean clone (`.ci/run`, 20 min 46 s on 8 cores), which ended SIGNOFF PASS for all three
configurations. The core (input mirrors, translinear
loop, trim DAC and bias) is simulated from its drawn layout, extracted with capacitance only, and the
integrator, comparator and one-shot from their schematics. Rows whose limit is the specification's are
locked; supply_step and the crossed rows are the project's own. Block budgets of the plan that are still
missed are listed, with their figures, in `signoff/pending`.

| row | figure | value | limit | worst corner | from | run |
|---|---|---|---|---|---|---|
| function_typ | tracking at code 15, r = 0.25 and 4 | 1.09% | 5% | tt | extracted core | `signoff run signoff/onaratiopulse.toml` (bench function) |
| function | the same, every corner | 1.58% | 5% | ff_hot | extracted core | same run (function) |
| ratio_typ | error after trim, r = 0.5 and 2 at 10 nA | 0.58% | 4% | tt | extracted core | same run (channel) |
| ratio | error after trim over the eight-point grid | 2.15% | 5% | ff_hot | extracted core | same run (channel) |
| trim_range | samples in trim range, 30 seeded samples | 30 of 30 | all | tt | schematic | same run (mismatch) |
| trim_residual | residual after trim, 30 seeded samples | 0.75% | 1% | tt | schematic | same run (mismatch) |
| ripple | rate shift, 50 mV 1 MHz square on VDD | 0.126% | 1% | ss_cold | extracted core | same run (ripple) |
| temperature | drift 0 to 70 C after a 27 C trim | 0.27% | 3% | tt | extracted core | same run (temperature) |
| noise | relative output current noise, 0.5 to 10 Hz, .noise estimate | -68.2 dB | -60 dB | ss_cold | extracted core | same run (noise) |
| power | I_A = I_B = 100 nA | 2.93 uW | 7 uW | tt | extracted core | same run (power) |
| stability | lowest phase margin, eight loops, six grid corners | 56.3 deg | 45 deg | ss_cold | schematic | same run (stability) |
| startup | settling after power-up | 1.11 ms | 2 ms | ss_cold | extracted core | same run (startup) |
| supply_step | worst period after 50 mV VDD steps, r = 1, 2 nA | 0.20% | 0.5% | ss_cold | extracted core | same run (supply_step) |
| ratio_stretch | grid error held to 2.5% (stretch) | 2.15% | 2.5% | ff_hot | extracted core | same run (channel) |
| low_light | ratio 1 at 500 pA, 0 to 40 C (stretch) | 0.12% | 5% | tt | extracted core | same run (temperature) |
| core_tracking | core alone over the grid | 1.81% | 3% | ff_hot | extracted core | `signoff run signoff/core.toml` (core_dc) |
| core DRC, LVS | kit DRC deck, Magic and netgen | 0 errors, match | | | layout | same run (drc, lvs) |
| core area | reported, not bound | 110 840 um^2 | | | layout | same run (lvs) |
| function_crossed | tracking at code 15 at 13 crossed corners | 1.94% | 5% | sf 1.26 V 70 C | extracted core | `signoff run signoff/crossed.toml` (function) |
| ratio_crossed | error after trim over the grid | 2.20% | 5% | sf 1.26 V 70 C | extracted core | same run (channel) |
| long_run | six periods at 15 and 50 nA | 1.31% | 5% | sf 1.14 V 70 C, res wcs, cap bcs | extracted core | same run (long_run) |
| stability_crossed | lowest phase margin, eight loops, six grid corners | 53.9 deg | 45 deg | ss 1.26 V 0 C | schematic | same run (stability) |
| model | model against transistors, r = 0.25 and 4 at 10 nA, code 15 | 0.25% | 2% | ff_hot | model, extracted core | `signoff run signoff/onaratiopulse.toml` (model) |
| counter_bench | mismatches against the reference model | 0 | 0 | | RTL, Icarus | same run (counter) |
| counter_reset | output bits unknown after reset | 0 | 0 | | RTL, Icarus | same run (counter) |
| slack_slow | worst setup and hold slack, 5% derate | 0.548 ns | 0 ns | slow | routed counter | same run (flow) |
| slack_fast | worst setup and hold slack, 5% derate | 0.200 ns | 0 ns | fast | routed counter | same run (flow) |
| routed | detailed-route and KLayout DRC violations | 0 | 0 | | routed counter | same run (flow) |

The stability row runs on the core's schematic, because the loops are opened at named schematic devices,
and the mismatch rows run on the schematic, as the specification defines them. The dead time at typical is
67 ns (25 ns detection delay and 42 ns pulse width), 94 ns at ss_cold and 51 ns at ff_hot (channel bench). The trim
search chose code 13 at tt, 20 at ss_cold and 6 at ff_hot. The figure below shows the error at every grid
point and corner.

![rate error over the ratio grid](doc/ratio_error.png)

The mismatch spread at the cap corners is recorded by `make mismatch-corners` (30 seeded samples each,
schematic). Both corners had every sample in trim range, as the table below shows.

| corner | in range | worst residual | spread of the rate at the end code | headroom at that code |
|---|---|---|---|---|
| ss_cold (cap wcs) | 30 of 30 | 0.71% | 3.77% (code 31) | 16.1% above ideal, 4.3 sigma |
| ff_hot (cap bcs) | 30 of 30 | 0.84% | 2.82% (code 0) | 10.3% below ideal, 3.6 sigma |

The plan asks for 4 sigma of headroom at both cap corners, so ff_hot falls short by 0.4 sigma and stands in
`signoff/pending`. It met 4.0 sigma before the comparator's mirror was shortened for its delay budget.

The core is drawn by `layout/core.py` as one common-centroid block, shown below (516 x 215 um). The MIM
capacitors sit along the bottom edge, the trim DAC's 135 unit rows and their cascodes above them, the three
photocurrent mirrors and the translinear quad along the top, and the bias devices at the right.

![drawn core](doc/core_layout.png)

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
| `make test` | installs the Python packages, draws and extracts every block and the macro, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs the unit tests |

`.ci/run` installs the system packages and calls `make test`, which runs the seven configurations side
by side. `make layout` builds the GDS of the core, the integrator, the comparator, the one-shot and the
channel macro with the KLayout Python module (`$PYTHON_EXE`), and `make extract` runs `signoff extract`
on each and merges the parallel fingers and units of Magic's netlists into m-instances
(`build/extracted/*_merged.spice`; the macro's 488 MOS devices become 117 instances), which the channel
configurations simulate. Records too long for CI are `make mismatch-corners` and `make crossed-benches`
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
| `layout/`       | one layout script per drawn block, the channel macro, their shared drawing helpers and the picture generators |
| `flow/`         | the window counter's flow settings, constraints, timing script and picture generator |
| `benches/`      | ngspice decks and command benches, one per sign-off figure |
| `onaratiopulse/`| the pulse-rate estimator, the model and its records, the loop-gain probe and the code shared by the benches |
| `signoff/`      | sign-off configurations (channel, crossed corners, each drawn block, the channel macro), the locked limits and the pending list |
| `review/`       | design-review runs outside sign-off |
| `tests/`        | unit tests, their cases and the planted faults |
| `doc/`          | datasheet, design review and design failures |
