.. ------------------------------------------------------------------------------
.. blocks.rst          Block ports, levels and budgets
.. ------------------------------------------------------------------------------

Blocks
======

Every block is one hand-written subcircuit in ``spice/``, on sg13_lv devices,
the kit's cap_cmim, rppd and rhigh, with the reason for each size beside the
device. Levels and figures below are schematic simulations at typical (tt,
1.2 V, 27 C, VREF = 0.9 V) unless a corner is named. They come from the block
testbenches run while each block was designed, which are not part of the
repository, from the sign-off benches where a bench is named, and for the
comparator and one-shot budgets from ``make review-budgets`` (the decks in
``review/``, schematic, with the comparator biased from the core's own IBS).

1. Ports
--------

The port lists differ from the architecture in four places: pd_mirror has VREF
for its follower's drain, trim_dac exports the gate VGI of its IREF diode, bias
takes VGI and VREF and returns VCN, VBP and IBS, and tl_loop takes VBP. The
core and channel ports are as planned. The followers' drains sit on VREF, not
VDD, so that supply steps do not reach the photodiode nodes.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Block
     - Ports, in order
     - Levels
   * - pd_mirror
     - IN OUT VCN VREF VSS
     - IN 0.36, 0.44, 0.68 V at 2, 10, 100 nA (0.77 V worst, ss_cold);
       OUT from 0.3 V up
   * - trim_dac
     - IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SUM VGI VCN VREF VDD VSS
     - IREF 0.50 V; VGI 0.098 V; unit drains near 0.185 V
   * - bias
     - VGI VCN VBP IBS VREF VDD VSS
     - VCN 0.316 V (0.387 ss_cold, 0.216 ff_hot); VBP follows VDD;
       IBS sinks 9.96 nA
   * - tl_loop
     - SUM IB IA CINT VREF VDD VSS VCN VBP
     - SUM 0.49 V, IB 0.42 to 0.54 V, X (IA) 0.35 to 0.56 V, S2 0.858 to
       0.942 V over the grid
   * - integrator
     - CINT VTH RSTB VREF VSS
     - CINT 0.900 to 0.600 V; VTH 0.5997 V
   * - comparator
     - INP INN TRIP IBS VDD VSS
     - IBS about 0.89 V; TRIP high while CINT < VTH
   * - oneshot
     - TRIP RSTB PULSE VDD VSS
     - RSTB low and PULSE high for 34 to 51 ns per period
   * - core
     - IREF PDA PDB TRIM4..TRIM0 CINT IBS VREF VDD VSS
     - as its blocks
   * - channel
     - VDD VSS VREF IREF PDA PDB TRIM4..TRIM0 PULSE
     - as its blocks

2. Budgets at typical
---------------------

The table compares each block with its budget. A miss is stated with its
figure and the reason it was accepted for now.

.. list-table::
   :header-rows: 1
   :widths: 14 34 18 18 16

   * - Block
     - Budget
     - Limit
     - Result
     - Status
   * - pd_mirror
     - gain change over 2 to 100 nA
     - 0.5%
     - 0.11% (``make review-r3``)
     - met
   * - pd_mirror
     - gain at OUT = 0.3 V against 0.75 V
     - 0.1%
     - -0.37% at 2 nA
     - missed; CINT stays above 0.6 V, where the error is below 0.05%
   * - pd_mirror
     - input cascode Vds at 2 nA
     - 4 UT (0.104 V at 27 C)
     - 0.100 V; drains matched within 5 mV
     - missed by 4 mV, covered by the matched-drain clause of the rule
   * - pd_mirror
     - phase margin, 10 pF and 0.3 pF on IN, 2 and 100 nA
     - 45 deg
     - 52 deg worst
     - met
   * - trim_dac
     - I1 at codes 0, 12, 31 (46 fixed and 58 reference units)
     - 8.125, 10.0, 12.97 nA
     - see ``core_dc`` (``iout_code*`` at ratio 1)
     - gain error removed by trim
   * - trim_dac
     - DNL at the 3-4, 7-8 and 15-16 steps
     - 0.2 LSB
     - 0.002 LSB (``core_dc``)
     - met
   * - trim_dac
     - LSB branch leakage at ff_hot
     - 2 pA
     - 0.38 pA
     - met
   * - bias
     - power
     - 0.4 uW
     - about 0.27 uW, mostly the 215 nA VBP diode branch (operating point)
     - met
   * - tl_loop
     - inversion coefficient of M1 to M4
     - 0.002
     - about 0.02 at 100 nA
     - changed: drain leakage at ff_hot rules out W/L in the hundreds
       (failure 1 of the design failures)
   * - tl_loop
     - core tracking over the grid (``core_dc``)
     - 3%
     - 0.74%
     - met
   * - tl_loop
     - power with the S2 source and followers
     - 0.75 uW
     - 0.38 uW at (1, 10 nA), 0.46 uW at 100 nA
     - met
   * - integrator
     - total CINT capacitance
     - 1.667 pF
     - 1.667 pF
     - met
   * - integrator
     - divider current
     - 0.5 uA
     - 0.31 uA (0.455 uA ff_hot)
     - met
   * - comparator
     - delay on the ramp at 2.6 and 40 nA, drawn
     - 40 ns
     - 5.6 and 33.7 ns; 5.6 to 29.8 ns and 33.4 to 36.7 ns over corners
       (row comparator_delay, extracted)
     - met; the schematic alone trips up to 5 ns early on 2.5 nA at tt and
       ss_cold (``make review-budgets``), the drawn block never does
   * - comparator
     - input offset sigma, 30 seeded samples (row comparator_offset,
       extracted)
     - 1.5 mV
     - 6.90 to 7.06 mV over corners; drift 0.75 mV worst at tt (row
       comparator_offset_drift, 0.9 mV)
     - missed, listed; a resize that met it failed the supply rows (design
       failures 34 to 40)
   * - comparator
     - supply ripple referred to the input
     - 2 mV p-p
     - 0.35 to 0.38 mV p-p at TRIP on the extraction (small-signal runs at the
       trip point, not a committed testbench)
     - met; the channel's ripple row is 0.078% at ss_cold
   * - comparator
     - power
     - 1.8 uW
     - 1.72 uW ff_hot after the resize
     - met
   * - oneshot
     - pulse width
     - 30 to 60 ns
     - 41 to 42 ns (34 to 51 ns over corners)
     - met
   * - oneshot
     - logic delay
     - 20 ns
     - -19 to 3.2 ns over corners and ramps
     - met
