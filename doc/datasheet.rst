.. ------------------------------------------------------------------------------
.. datasheet.rst       onaratiopulse analog IP datasheet
.. ------------------------------------------------------------------------------

onaratiopulse: ratio-to-rate optical front end
==============================================

1. Description
--------------

onaratiopulse turns two photodiode currents into one pulse train whose rate is
proportional to their ratio,

.. code-block:: text

   f = F0 * (I1 / Iref) * I_A / I_B     F0 = Iref / (C_int * dV) = 20 kHz
   I1 = Iref * (46 + code) / 58        code 12 gives I1 = Iref

Light-source drive and tissue loss that both wavelengths share cancel in the
ratio, so no absolute converter sits behind either photodiode. The reset
level, the comparator threshold and both photodiode cathodes are taken from the
quiet reference pin VREF and never from VDD. A window counter turns the pulse
train into a 12-bit code per 39.06 ms window. The IP is built on IHP SG13G2
low-voltage devices at 1.2 V. The analog part is hand-written SPICE, and its
core (input mirrors, translinear loop, trim DAC and bias) is drawn as one
common-centroid block.

The photocurrents enter cascoded nMOS mirrors, whose outputs, together with I1
from the trim DAC, sink current from a four-transistor pMOS translinear loop
in the alternating topology. The paired devices share their sources, so body
effect cancels. The loop sources Iout = I1 * I_A / I_B into an nMOS output
mirror that discharges the integrating capacitor from VREF towards
VTH = 2/3 VREF. A five-transistor OTA with an inverter detects the crossing,
and a self-timed one-shot resets the capacitor and emits one PULSE. The block
diagram is shown below.

.. code-block:: text

    VREF ──┬───────────────┬────────────────┬──────────────────────┬──────────────────────────┐
           │ cathode       │ cathode        │ S1                   │ reset level              │ divider
         [PD_A]          [PD_B]             │                      │                          │
           │ PDA           │ PDB     ┌──────┴───────────┐   ┌──────┴────────┐          ┌──────┴──────┐
      ┌────┴──────┐   ┌────┴──────┐  │ tl_loop          │   │ integrator    │   VTH    │ comparator  │
      │ pd_mirror ├IA─► pd_mirror ├IB► M1..M4, S2 shunt ├Iout► C_int, reset ├─CINT────► OTA, inverter├─TRIP─┐
      └───────────┘   └───────────┘  │ output mirror    │   └──────▲────────┘          └─────────────┘      │
    IREF ─► trim_dac ─────────────I1─►                  │          │ RSTB                                    │
    TRIM[4:0] ─┘    bias: VCN, VBP, IBS └─────────────┘          └──────────── oneshot ◄──────────────────┘
                                                                                  │ PULSE ─► window_counter ─► code[11:0]

2. Pins
-------

The analog channel has the pins below. The photodiodes are external, each
with its cathode on VREF and its anode on PDA or PDB.

.. list-table::
   :header-rows: 1
   :widths: 14 10 50

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground
   * - VREF
     - reference
     - 0.9 V quiet reference: reset level, threshold divider, photodiode
       cathodes, translinear loop sources
   * - IREF
     - current input
     - sinks the 10 nA reference current
   * - PDA, PDB
     - current input
     - photodiode anodes, I_A and I_B from 2 to 100 nA
   * - TRIM4 to TRIM0
     - digital input
     - trim code, static VDD logic
   * - PULSE
     - digital output
     - one pulse of 30 to 60 ns per conversion, VDD logic

The levels below are what the pins need from the chip around the channel.
They come from ``make pin-levels`` (the channel's schematic, trim code 14, at
the three corners), and the sources are those that every testbench uses. The
drawn channel's IREF input sits lower, and its anodes closer to VREF, than the
table gives, because the layout splits the wide devices of the trim DAC and the
input mirrors into narrower fingers, and the kit's model gives narrower
fingers less current for the same total width.

.. list-table::
   :header-rows: 1
   :widths: 14 44 14 14 14

   * - Pin
     - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - VREF
     - mean load at I_A = I_B = 100 nA
     - 0.97 uA
     - 0.90 uA
     - 1.57 uA
   * - VREF
     - charge per pulse period at 100 nA
     - 47 pC
     - 48 pC
     - 69 pC
   * - IREF
     - input voltage while it sinks 10 nA
     - 0.555 V
     - 0.741 V
     - 0.403 V
   * - PDA, PDB
     - anode voltage at 2 nA
     - 0.367 V
     - 0.508 V
     - 0.290 V
   * - PDA, PDB
     - anode voltage at 100 nA
     - 0.686 V
     - 0.773 V
     - 0.739 V
   * - TRIM4 to TRIM0
     - input threshold (bit 0's inverter at VDD/2)
     - 0.579 V
     - 0.564 V
     - 0.595 V

The benches drive VREF from 0.9 V through 1 kOhm with 100 nF at the pin, and
that decoupling is assumed. CINT's reset takes its 0.5 pC from the capacitor,
not from the source. IREF is fed from a clean 1.2 V node with 2 pF and 10 GOhm
at the pin, and its input voltage moves by less than 0.1 mV from 2 to 100 nA
of photocurrent. In the schematic the anodes stay at least 0.12 V below VREF
at 100 nA and ss_cold, so the photodiodes are reverse biased. The drawn channel
keeps less than 0.12 V there. Each TRIM pin is tied to VDD or VSS through
1 kOhm and draws no static current.

The window counter (``rtl/window_counter.sv``) has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 50

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 32.768 kHz window clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - pulse
     - input
     - PULSE from the channel, asynchronous to clk
   * - code[11:0]
     - output
     - pulse count of the last whole window, held at 4095 above full scale
   * - valid
     - output
     - high for one clk cycle when code is loaded

3. Operating conditions
-----------------------

The IP is specified and verified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Reference VREF
     -
     - 0.9
     -
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Photocurrents I_A, I_B
     - 2
     -
     - 100
     - nA
   * - Ratio I_A / I_B
     - 0.25
     -
     - 4
     -
   * - Reference current Iref
     -
     - 10
     -
     - nA
   * - Window clock clk
     -
     - 32.768
     -
     - kHz

The process corners are tt at 1.2 V and 27 C, ss at 1.14 V and 0 C with
resistors, capacitors and bipolars at their worst case (ss_cold), and ff at
1.26 V and 70 C at their best case (ff_hot). Thirteen crossed corners are run
as well (design review, section 2).

4. Electrical characteristics
-----------------------------

The table below holds every row of the specification and the project's own
rows, with the least, typical (tt) and greatest value over the corners at
which each was measured. For the mismatch rows the range is over the 30
samples and the typical value is their mean. Values come from one
``make test`` run on a clean clone (``.ci/run`` on 8 cores). Every
block is simulated from its drawn layout, extracted with capacitance only:
the channel configurations use the four blocks' extractions with the
estimated loads of the nets between them, and ``function_macro`` the
extraction of the whole macro. The mismatch rows run 30 seeded samples with
every block's schematic swapped in, as the specification defines them, and
the loop-gain bench does the same, because it opens its loops at named
schematic devices.

.. include:: characteristics.rst

The following figures come from the same run (channel and model benches).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Dead time Td (detection and pulse)
     - 81.9
     - 101.4
     - 77.0
     - ns
   * - Trim code chosen at ratio 1, 10 nA
     - 13
     - 19
     - 7
     -
   * - Model against transistors, ratios 0.25 and 4
     - 0.19
     - 0.17
     - 0.33
     - %

The temperature row above is the nominal instance. Trimmed instances drift
further, because a threshold mismatch that the trim removed at 27 C returns in
part at 0 and 70 C. The table below gives 30 seeded samples at tt, each
trimmed at ratio 1 and I_B = 10 nA at 27 C (``make trimmed-drift``,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Figure
     - Least
     - Mean
     - Greatest
     - Unit
   * - Trim code
     - 6
     - 12.5
     - 18
     -
   * - Rate change at 0 C
     - -0.42
     - -0.03
     - +0.47
     - %
   * - Rate change at 70 C
     - -0.64
     - -0.01
     - +0.57
     - %

5. Trim
-------

The trim DAC adds 0 to 31 units of Iref/58 to 46 fixed units, so the
channel's gain runs from 0.793 to 1.328 of nominal, and code 12 is nominal.
Each branch is steered between the loop and a dump on VREF, so every unit
stays saturated. The trim code is chosen at ratio 1 and I_B = 10 nA by
interpolating between the rates at codes 0 and 31, then simulating that code
and its two neighbours and keeping the best. One LSB is 1.7% of the rate.

6. Model
--------

The Python model (``onaratiopulse/model.py``) computes the rate as

.. code-block:: text

   f    = 1 / (Q / Iout + Td)            Q  = C_CINT * (VREF - VTH)
   Iout = Iref * (g0 + u * code) * (I_A / I_B) * G(I_A, I_B)
   Td   = td0 + qx / Iout

C_CINT comes from a small-signal run on CINT in the whole channel, averaged
over the ramp, so every load on CINT is counted. Td is the detection delay
and the pulse width, measured in the integrator, comparator and one-shot
loaded as in the channel and driven by a current at the model's two currents.
qx also holds the charge that the comparator's input takes from CINT while it
settles after each reset, read from CINT over 1 us after PULSE falls in the
same runs, less the ramp (0.10 to 0.26 fC). g0 and u come from the core's
output against trim code, and G from the core's
output over a 13 by 13 table of I_A and I_B. The relative output current
noise is S/Iout^2 = kf/f + 2 q nw/Iout, fitted to the core's .noise spectra
at 2 and 100 nA. The parameters that the model bench fitted in the
``make test`` run of section 4 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 10

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - C_CINT
     - 1.690
     - 1.854
     - 1.527
     - pF
   * - VTH
     - 0.5996
     - 0.5997
     - 0.5994
     - V
   * - Q
     - 0.508
     - 0.557
     - 0.459
     - pC
   * - g0
     - 0.7896
     - 0.7884
     - 0.7899
     -
   * - u
     - 0.01715
     - 0.01711
     - 0.01716
     -
   * - td0
     - 81.2
     - 95.7
     - 71.9
     - ns
   * - qx
     - -0.248
     - -0.173
     - -0.323
     - fC
   * - kf (2 nA)
     - 3.9e-8
     - 4.7e-8
     - 3.1e-8
     -
   * - Noise, 0.5 to 10 Hz, 2 nA
     - -68.9
     - -68.2
     - -69.8
     - dB

The records too long for CI run on the model (``make model-records``). They
are the linearity over the full range, the trim statistics over 1000
instances and the window-code histograms, in the generated record
``model_records.rst``.

7. Window counter
-----------------

PULSE clocks a 10-bit Gray counter, which rst_n clears at once. The clk
domain samples the Gray count through two flops on every clk cycle, converts
it to binary and adds the difference from the previous sample into a 12-bit
sum that holds at 4095. A window is 1280 clk cycles (39.06 ms). A pulse
belongs to the window in which the first clk edge after it falls, and each
window's sum is loaded into code two clk edges after the window's last edge,
with valid asserted for that one clk cycle. code then holds until the next
window, and every pulse is counted in exactly one window. Ratio 4 at
F0 = 20 kHz gives 3125 counts, 76% of full scale. One clk period holds at most
509 pulses at the shortest PULSE period of 60 ns, so the 10-bit Gray count
never wraps between two samples. The clk domain leaves reset through a
two-flop release, and a release of rst_n that meets a PULSE edge can only
leave bit 0 of the Gray count undecided.

The counter's timing is given below.

.. list-table::
   :header-rows: 1
   :widths: 44 14 12

   * - Parameter
     - Value
     - Unit
   * - Window length
     - 1280
     - clk cycles
   * - Full scale, held above
     - 4095
     - counts
   * - Shortest PULSE high time and low time
     - 30
     - ns
   * - code loaded and valid asserted after a window's last clk edge
     - 2
     - clk cycles
   * - valid width
     - 1
     - clk cycle
   * - Outputs known after rst_n is asserted
     - 0
     - clk cycles

The counter's testbench checks every clk cycle against a reference model for
windows of 0, 1, 3125, 4095, 4096 and 9050 pulses, a whole window of PULSE at
30 ns high and 30 ns low (651 042 pulses, read as 4095), PULSE at random phase
and reset asserted in mid-window, and the reset test checks every output bit
for an unknown value after reset (rows counter_bench and counter_reset, Icarus).
Once, the channel on transistors at typical (ratio 4, I_B = 10 nA, code 12)
drove the counter through ngspice's d_cosim with Icarus for a 16-cycle window
(``make cosim``): ngspice counted 36 rising edges of PULSE in the window and
the counter read 36.

The counter is taken through the kit's stock OpenROAD flow by
``flow/run_flow.py``. The routed counter is timed with its extracted
parasitics at the slow corner (1.08 V, 125 C) and the fast corner (1.32 V,
-40 C), one at a time, with a 5% derate on cells and nets. The results of
the flow bench in the ``make test`` run of section 4 are given below.

.. list-table::
   :header-rows: 1
   :widths: 44 14 12

   * - Figure
     - Value
     - Unit
   * - Worst setup and hold slack, slow corner
     - 0.548
     - ns
   * - Worst setup and hold slack, fast corner
     - 0.200
     - ns
   * - Detailed-route and KLayout DRC violations
     - 0
     -
   * - Standard cells (78 flip-flops), fill excluded
     - 681
     -
   * - Die area (192.5 x 192.5 um)
     - 37 062
     - um^2

Both corners use the flow's one extracted SPEF, and only the 5% net derate
stands in for the RC spread between them.

8. Layout
---------

The channel is one macro of 584 x 317 um (185 210 um^2), drawn by
``layout/channel.py`` from the four blocks below, clean in the kit's DRC deck,
within the kit's latch-up rule LU.b taken part by part (``make latchup``)
and matched by LVS against the channel without wire loads. The core lies
along the bottom. The integrator stands over the core's CINT pin with the
comparator, mirrored, under its VTH pin, so CINT and VTH run straight and
short and cross no other net. TRIP leaves the comparator on Metal5. The one-shot sits at the right, beyond the Metal4 trunks
that carry VDD, VSS, VREF and IBS up from the core's lanes, and TRIP, RSTB
and PULSE leave it upwards, away from CINT and VTH. IREF, VREF, VSS, VDD and
TRIM4 to TRIM0 are pins on the right edge (Metal3), and PDA, PDB and PULSE on
the top edge (Metal2).

.. image:: channel_layout.png

The blocks are drawn from the kit's PCells by one script each, and each is
clean in DRC and matched by LVS on its own. The table gives their sizes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 18 42

   * - Block
     - Size
     - Area
     - Matching
   * - core
     - 517.5 x 224.9 um
     - 116 380 um^2
     - translinear quad ABBA over BAAB, mirrors interdigitated, DAC units
       centred on the array in three equal gate sheets between tie strips
   * - integrator
     - 105.2 x 42.5 um
     - 4 473 um^2
     - divider units side by side between dummies, the upper unit in the
       middle
   * - comparator
     - 23.7 x 33.6 um
     - 796 um^2
     - input pair ABBA with dummies, load pair and bias units with dummies
   * - one-shot
     - 55.2 x 35.2 um
     - 1 943 um^2
     - none needed

The routed window counter is shown below (192.5 x 192.5 um, Metal1 to Metal5
and the supply rings).

.. image:: counter_layout.png

9. Typical curves
-----------------

The curves below are generated by ``doc/plot_datasheet.py`` from
the sign-off run of section 4 (channel, model and temperature benches,
extracted blocks) and by ``onaratiopulse/records.py`` from ``make model-records``
(model). Lines are the model with the parameters fitted at each corner, and
points are whole-channel transients.

Rate against ratio, trimmed at each corner:

.. image:: rate_ratio.png

Error against ratio at each corner, model at I_B = 10 nA and transistors over
the eight-point grid:

.. image:: error_ratio.png

Rate against trim code at ratio 1, I_B = 10 nA:

.. image:: rate_code.png

Drift against temperature after a 27 C trim, typical process and supply:

.. image:: drift_temperature.png

Relative output current noise spectrum of the core at ratio 1 (.noise, with
the model's fit):

.. image:: noise_spectrum.png

Window codes with noise at ratios 0.25, 1 and 4, I_B = 10 nA, typical (model):

.. image:: code_histogram.png
