=====================================================
INTAC chopper instrumentation amplifier, IHP SG13G2
=====================================================

1 Description
=============

INTAC is chopper instrumentation-amplifier hard IP for resistive bridge
sensors such as pressure and strain readouts. It is built from sg13_lv devices
on IHP SG13G2 and runs from one 1.08 V to 1.32 V supply. The bridge signal is
chopped at 50 kHz, amplified by 38 dB in a capacitively coupled gain stage
around a folded-cascode OTA, and demodulated by a fully differential 4-path
commutated-capacitor filter. Each path capacitor is connected to its line
once per chopping period, in its own quarter, so the OTA's offset charges the
two capacitors that are read as a pair equally and cancels in their
difference. The untrimmed input offset is held to 30 uV down to a 1.08 V
supply without a ripple-reduction loop.

The IP contains six blocks: an NMOS input chopper, the gain stage, the 4-path
demodulator with rhigh line resistors and cap_cmim path capacitors,
constant-Vgs bootstrapped gate drivers for every switch, a four-phase
non-overlapping clock generator in sg13g2_stdcell, and bias mirrors fed from
an external current. The demodulator and its drivers are drawn and extracted.

2 Block diagram
===============

The diagram shows the signal path from the bridge to the outputs, with one
line of the demodulator drawn.

::

   bridge 4 x 2 kohm       gain stage (VDDA)             demodulator, one line shown (VDDD)
                            Cin      Cfb
   INP --+  input chopper  --||--+---||---+       R            PH1  PH2  PH3  PH4
         +-- 4 NMOS and    --||--+--------|-- OP --/\/\-- bus --/ -- / -- / -- /
   INN --+   drivers          |  OTA +    |                     |    |    |    |
             (CHA, CHB)       |  CMFB  ---|-- ON (same)        Cp1  Cp2  Cp3  Cp4  to VSS
                              |           |                          |         |
   CLK, RSTN --> clock generator (VDDD)   |                        OUTAP     OUTAN
                 CHA CHB PH1..PH4 GRSTN   |
   IBIAS --> bias mirrors --> VBN VBP VCN VCP VCM

3 Pins
======

The pin table lists the ports of intac_top in their netlist order.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - INP, INN
     - analog in
     - Bridge outputs. Differential full scale +/-5 mV; common mode near
       VDDA / 2 from a bridge excited at the supply.
   * - OUTAP, OUTAN
     - analog out
     - Output pair A: path capacitors Cp2 and Cp4 of the positive line.
       OUTAP - OUTAN is the amplified input. Each pin must carry 1 pF in
       total, reader and wiring included, and no DC load (section 4).
   * - OUTBP, OUTBN
     - analog out
     - Output pair B: Cn4 and Cn2 of the negative line, the same signal with
       its own capacitors. The load is the same as for pair A.
   * - CLK
     - digital in
     - 400 kHz clock; both edges are used.
   * - RSTN
     - digital in
     - Active-low reset, synchronised to CLK inside the clock generator.
   * - IBIAS
     - analog in
     - 5 uA bias current sourced into the pin.
   * - VDDA
     - supply
     - Bias and OTA supply.
   * - VDDD
     - supply
     - Clock generator and gate-driver supply, at the same voltage as VDDA.
   * - VSS
     - ground
     - Common ground and substrate.

4 Operating conditions
======================

The specification's corners and operating conditions are given in the table.
Every electrical characteristic of section 6 is judged at the three corners
unless its row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Process (MOS, res, cap)
     - Supply
     - Temperature
   * - tt
     - tt, typical, typical
     - 1.20 V
     - 27 C
   * - slow
     - ss, wcs, wcs
     - 1.08 V
     - -40 C (offset and ripple also at 85 C)
   * - fast
     - ff, bcs, bcs
     - 1.32 V
     - 85 C

The benches drive the IP as an application would. The bridge has four 2 kohm
arms excited from the supply, CLK is a 400 kHz square wave with 100 ps edges
through 50 ohm, RSTN rises between two CLK edges, IBIAS is a 5 uA source, and
each output carries 1 pF of cap_cmim.

The output load is part of the path capacitance. Paths 2 and 4 of each line
hold 9 pF on chip and take their tenth picofarad from the pin, which is why
the pin table asks for 1 pF in total and no DC load. A pair's baseband
bandwidth varies inversely with its paths' total capacitance (section 5), so
a load well above 1 pF fails the bandwidth row at slow. A resistive load
discharges the path capacitors through the line of about 1.2 Mohm. The
figures of section 6 hold for 1 pF alone.

5 Operation
===========

The clock generator divides CLK by eight, so one 20 us chopping period has
four quarters of four CLK half periods each (h0 to h3, 1.25 us). The table
gives one period.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Quarter
     - 1
     - 2
     - 3
     - 4
   * - Chopper state
     - A (CHA high)
     - A
     - B (CHB high)
     - B
   * - Demodulator phase, h1 to h3
     - PH1
     - PH2
     - PH3
     - PH4
   * - Demodulator phase, h0
     - none
     - none
     - none
     - none

The chopper changes state at the start of h0, break before make, with a gap
of 1 to 5 ns set by kit delay cells. No path is connected during h0, so the
OTA settles and the chopper's injection dies away before a path capacitor
sees the line. Each path is connected for 3/16 of the period, so the
baseband is a first-order low-pass with f_bb = (3/16) / (2 pi R_line C), the
specification's 1 / (2 pi N R C) with the h0 gap taken out, and the bandpass
Q around 50 kHz is f_ch / (2 f_bb). R_line is the rhigh resistor, the switch
Ron and the OTA's closed-loop output resistance in series.

While RSTN is low every switch is open and the gain stage is held at VCM.
After RSTN rises the generator runs one precharge quarter with both chopper
states closed, so the input capacitors charge to the bridge's common mode,
then releases the gain stage (GRSTN) and starts quarter 1.

6 Electrical characteristics
============================

The table gives every row of the specification and the project's own rows
with their limits and the figure at each corner. Chain rows simulate the
extracted demodulator and its drivers with every other block from its
schematic, block rows run on the schematic (oxide on the extracted driver),
and model rows come from the model with its parameters from block runs at
the same corner. The figures come from the CI run of commit a019337 on a
clean clone, with bandwidth and the model rows from development runs of
60ec974 at the three corners, because in that CI run the bw bench at slow
stopped and the model bench hung, and 60ec974 mends both. The table is
printed by tools/datasheet_table.py (`make datasheet-table`) and pasted here.

The loops bench loads each OTA output with its line and one connected 10 pF
path, which is the state of h1 to h3, and the ota_pm and cmfb_pm figures are
for that state. With every switch open (h0), where the OTA settles each
chopper transition, the CMFB loop's margin is lower and is not given by
these figures.

.. Generated by tools/datasheet_table.py from CI run of a019337, with bandwidth and the model rows from development runs of 60ec974.

.. list-table:: Electrical characteristics
   :header-rows: 1

   * - Parameter
     - Description
     - Min
     - Max
     - Unit
     - tt
     - slow
     - fast
     - Worst sample
     - Status
     - View
   * - function_tt
     - whole chain amplifies a 200 Hz bridge signal, typical corner
     - 37
     - 39
     - dB
     - 37.96
     -
     -
     -
     - met
     - extracted layout of intac_demod
   * - gain_200hz
     - gain at 200 Hz
     - 37
     - 39
     - dB
     - 37.96
     - 37.56
     - 38.04
     -
     - met
     - extracted layout of intac_demod
   * - offset
     - untrimmed input offset magnitude, each mismatch sample
     -
     - 30
     - uV
     -
     - 1.561 (16 of 16 samples)
     -
     - 1.561 at -40 C, sample 7
     - met
     - extracted layout of intac_demod
   * - ripple
     - input-referred peak ripple at 50 kHz and harmonics
     -
     - 10
     - uV
     -
     - 4.337 (16 of 16 samples)
     -
     - 4.337 at 85 C, sample 1
     - met
     - extracted layout of intac_demod
   * - bandwidth
     - baseband -3 dB bandwidth
     - 1.5
     - 4.5
     - kHz
     - 2.564
     - 1.695
     - 3.992
     -
     - met
     - extracted layout of intac_demod
   * - supply
     - supply current, all supply pins and the bias input
     -
     - 180
     - uA
     - 105.8
     -
     -
     -
     - met
     - extracted layout of intac_demod
   * - oxide
     - largest gate-oxide voltage in a driver and its switch, over vdd
     -
     - 1
     - V/V
     - 1.112
     - 1.124
     - 1.107
     -
     - missed; pending: out of reach with the switch bulk at VSS, best figure 1.107 vdd
     - extracted layout of intac_bootdrv
   * - ota_pm
     - OTA differential loop phase margin in the gain stage
     - 55
     -
     - deg
     - 100.7
     - 98.91
     - 105.8
     -
     - met
     - schematic
   * - cmfb_pm
     - CMFB loop phase margin
     - 55
     -
     - deg
     - 79.59
     - 78.63
     - 81.6
     -
     - met
     - schematic
   * - noise
     - input-referred noise estimate from .noise at 50 kHz, with the bridge
     -
     - 40
     - nV/rtHz
     - 24.2
     -
     -
     -
     - met
     - schematic
   * - model_gain
     - model passband gain against transistors, magnitude
     -
     - 0.3
     - dB
     - 0.007752
     - 0.02989
     - 0.01985
     -
     - met
     - model
   * - clkgen_bench
     - self-checking bench failures
     -
     - 0
     -
     - 0
     -
     -
     -
     - met
     - logic simulation (Icarus)
   * - clkgen_reset
     - outputs unknown after reset
     -
     - 0
     -
     - 0
     -
     -
     -
     - met
     - logic simulation (Icarus)
   * - flow_setup
     - worst setup slack, slow and fast, 5% derate
     - 0
     -
     - ns
     - 748.7
     -
     -
     -
     - met
     - routed logic (OpenROAD)
   * - flow_hold
     - worst hold slack, slow and fast, 5% derate
     - 0
     -
     - ns
     - 0.1254
     -
     -
     -
     - met
     - routed logic (OpenROAD)
   * - flow_route
     - detailed-route violations
     -
     - 0
     -
     - 0
     -
     -
     -
     - met
     - routed logic (OpenROAD)
   * - flow_routed_bench
     - self-checking bench failures on the routed netlist
     -
     - 0
     -
     - 0
     -
     -
     -
     - met
     - routed logic (OpenROAD)
   * - flow_routed_reset
     - outputs unknown after reset on the routed netlist
     -
     - 0
     -
     - 0
     -
     -
     -
     - met
     - routed logic (OpenROAD)
   * - powerup_gain
     - gain after a cold power-up with no stated start values
     - 37
     - 39
     - dB
     -
     - 37.92
     -
     -
     - met
     - extracted layout of intac_demod
   * - bias_start
     - VCN 10 us after a 20 us supply ramp; the cascode loop also holds at 0 V
     - 250
     -
     - mV
     - 427.1
     - 478.6
     - 381
     -
     - met
     - schematic
   * - headroom
     - least Vds - Vdsat of every OTA device at both output peaks of a 5 mV input
     - 50
     -
     - mV
     - 69.23
     - 61.37
     - 71.25
     -
     - met
     - schematic
   * - headroom_hot_low
     - as headroom, at ff and 85 C on the 1.08 V supply
     - 50
     -
     - mV
     -
     -
     - -36.97 (vdd=1.08)
     -
     - missed; pending: out of reach, best figure -16.1 mV
     - schematic
   * - dcfb_corner
     - high-pass corner of the gain stage's DC feedback element
     -
     - 450
     - Hz
     - 280.3
     - 241.1
     - 388.1
     -
     - met
     - schematic
   * - clkview_edges
     - clock generator edges off the phase table, transistor view alone
     -
     - 0
     -
     - 0
     - 0
     - 0
     -
     - met
     - schematic
   * - clkview_gap
     - smallest chopper break-before-make gap, transistor view
     - 1
     -
     - ns
     - 1.521
     - 1.94
     - 1.279
     -
     - met
     - schematic
   * - clkview_gap_max
     - largest chopper break-before-make gap, transistor view
     -
     - 5
     - ns
     - 1.533
     - 2
     - 1.286
     -
     - met
     - schematic
   * - cosim_edges
     - clock generator edges off the phase table, co-simulation view alone
     -
     - 0
     -
     - 0
     - 0
     - 0
     -
     - met
     - schematic
   * - cosim_gap
     - smallest chopper break-before-make gap, co-simulation view
     - 1
     -
     - ns
     - 1.468
     - 1.863
     - 1.259
     -
     - met
     - schematic
   * - model_passband
     - model passband gain at 200 Hz, from block parameters at the corner
     - 37
     - 39
     - dB
     - 37.99
     - 37.56
     - 37.99
     -
     - met
     - model
   * - demod_bandwidth
     - baseband -3 dB bandwidth of intac_demod alone, both output pairs, fed through the gain stage's closed-loop output resistance
     - 1.5
     - 4.5
     - kHz
     - 2.465
     - 1.58
     - 4.109
     -
     - met
     - extracted layout of intac_demod

.. list-table:: Stretch goals
   :header-rows: 1

   * - Parameter
     - Description
     - Min
     - Max
     - Unit
     - tt
     - slow
     - fast
     - Worst sample
     - Status
     - View
   * - ripple_stretch
     - stretch goal for ripple
     -
     - 2
     - uV
     -
     - 4.337 (16 of 16 samples)
     -
     - 4.337 at 85 C, sample 1
     - missed
     - extracted layout of intac_demod
   * - noise_stretch
     - stretch goal for noise
     -
     - 25
     - nV/rtHz
     - 24.2
     -
     -
     -
     - met
     - schematic

7 Typical characteristics
=========================

The curves are drawn by tools/datasheet_plots.py (`make plots`) from the
values of the sign-off run named under each plot, and each PNG names its
generator and run in a text chunk.

The chain's gain against frequency is shown at each corner, with the 200 Hz
gain of the chain bench (transistor view of the clock generator) and the
tones of the bw bench (co-simulation view), both on the extracted
demodulator, and the first-order fit that sets the bandwidth figure.

.. image:: plots/intac_gain_frequency.png
   :width: 70%

The input offset and ripple of the eight mismatch samples at slow and
1.08 V are shown at both temperature ends, on the extracted demodulator.

.. image:: plots/intac_offset_ripple.png
   :width: 70%

The noise estimate at tt is .noise of the bridge, the chopper and the gain
stage folded with the read weight, plus the path resistors' term. It is an
estimate, because ngspice has no periodic noise analysis.

.. image:: plots/intac_noise_estimate.png
   :width: 70%

The model's input-referred noise density with and without chopping, at tt,
shows the OTA's 1/f noise moved out of the baseband (section 9).

.. image:: plots/intac_model_noise.png
   :width: 70%

8 Clock generator
=================

The clock generator is synthesizable SystemVerilog (rtl/intac_clkgen.sv),
mapped by Yosys to sg13g2_stdcell. Its state machine runs on both CLK edges
with a Gray count per edge, and every flip-flop has an asynchronous reset.
The output stage keeps kit cells by instance: four delay cells and an AND gate
on each of CHA and CHB for the break-before-make gap, and one buffer on each
phase output and on GRSTN. The chain benches simulate the synthesized netlist
as the kit cells' transistors, and the long records use a co-simulation view
in which Icarus runs the state machine and the output stage stays transistors.

The logic checks are listed in the table. The Icarus benches compare every
output with a reference model of the phase table at every CLK edge; the reset
bench fails on any unknown output after reset.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - View
     - Figure
   * - Self-checking bench, 20 or more chopping periods
     - RTL, synthesized netlist, routed netlist
     - 0 failures
   * - Reset bench, unknown outputs after reset
     - RTL, synthesized netlist, routed netlist
     - 0 unknown outputs
   * - Worst setup slack, slow and fast, 5% derate
     - routed, one corner loaded at a time
     - 748.740 ns (slow), 749.475 ns (fast)
   * - Worst hold slack, slow and fast, 5% derate
     - routed, one corner loaded at a time
     - 0.298 ns (slow), 0.125 ns (fast)
   * - Detailed-route violations
     - routed
     - 0

The logic figures come from the CI run of a019337; the slack at each corner
from the flow bench's development run of 90cc5f0.

The block is placed and routed by the kit's stock OpenROAD flow (flow/,
`make flow`) at 25% utilisation. Its core is 3,429 um2, of which the cells
take 1,653 um2, and its die with the power ring 96.2 by 96.2 um. The worst
setup path is PH4 from a falling-edge flip-flop against the 500 ns output
budget; the worst hold path is the RSTN synchroniser at fast.

.. image:: plots/intac_clkgen_layout.png
   :width: 45%

9 Error and noise model
=======================

The error and noise model (model/) writes the chain as its equations and
takes its parameters from block runs at the same corner: the gain stage's
gain, settling and Zo from a chopped transient, the extracted switch's Ron,
injection and boost charge, the path capacitors of the extracted
demodulator, the OTA's white noise and 1/f corner from .noise, and the
chopper skew from the clock generator's transistor view. The model bench
compares the model's 200 Hz gain with a co-simulated transistor record of
the chain at the same corner. The table gives the comparison.

.. list-table::
   :header-rows: 1
   :widths: 14 26 26 17 17

   * - Corner
     - Model, pair A / B (dB)
     - Transistors, pair A / B (dB)
     - Error (dB)
     - Model bandwidth (kHz)
   * - tt
     - 37.996 / 37.988
     - 38.004 / 37.987
     - 0.008
     - 2.53
   * - slow
     - 37.563 / 37.556
     - 37.593 / 37.573
     - 0.030
     - 1.65
   * - fast
     - 38.005 / 37.994
     - 37.985 / 37.979
     - 0.020
     - 3.96

The figures come from a development run of the model bench at 60ec974.

The model runs the records that are too long for transistors. From the
parameters at tt (`make model-records`, seed 20261222):

* the chopped input-referred density is 15.7, 16.1 and 15.5 nV/rtHz at 0.1,
  1 and 1000 Hz, within 3 dB of its floor down to 0.1 Hz, so the 1/f corner
  after chopping lies below 0.1 Hz (the OTA alone has a 45 kHz corner);
* over a 10 s record the ripple is 7.03 uV and the offset of each second
  lies within +/-0.04 uV;
* over 1000 mismatch draws the offset has a sigma of 0.66 uV and a worst
  draw of 2.0 uV, and no ripple exceeds 10 uV.

The model's ripple reads higher than the transistors' (5.3 uV at slow in
the model bench, against 3.7 to 4.3 uV in the offset bench), because it
applies the whole boost charge at connect, so its ripple is an upper bound. A 10 s record takes 18.3 CPU s on one core.

10 Layout and area
==================

The demodulator and its gate driver are drawn by layout/intac_demod.py from
the kit's PCells, DRC clean and LVS matched (signoff/demod.toml). The 76 path
capacitor units of 1 pF lie in one 12 by 10 common-centroid array with a ring
of 44 dummy units. The eight line resistors are interleaved straight rhigh
segments, the eight switches stand in one row and the eight drivers in one
row beneath them. Each P and N pair of output runs lies between VSS shields.

.. image:: plots/intac_demod_layout.png
   :width: 70%

The area table gives the drawn and routed blocks as measured and the other
blocks as an estimate (`make area`, tools/area_estimate.py). Each undrawn
device is grown by the spacing that the drawn blocks needed around the same
kind of device, and each undrawn block is scaled by the drawn demodulator's
ratio of drawn area to device area (2.59), which holds dummies, wells, taps
and wiring.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Block
     - Area (um2)
     - Source
   * - intac_demod, with eight intac_bootdrv
     - 148,691
     - drawn, 420.0 by 354.0 um
   * - intac_bootdrv, each
     - 432
     - drawn, 29.0 by 14.9 um
   * - intac_clkgen
     - 3,429
     - routed core, OpenROAD flow
   * - intac_gainstage with intac_ota
     - 141,214
     - estimate; two 8 pF Cin, the 8 pF CMFB averager, six rhigh of the DC
       feedback element and two of the averager
   * - intac_bias
     - 8,000
     - estimate
   * - intac_chopper with four drivers
     - 3,523
     - estimate
   * - INTAC
     - 304,856 (0.30 mm2)
     - sum, about twice the architecture's 0.15 mm2 budget, which counted
       the capacitors only

11 Rows not met
===============

The rows below are not met and stand in signoff/pending with their reasons,
which CI prints. Each has an analysis in the INTAC design notes and three
recorded attempts: the oxide row's in its attempt records (doc/records/),
headroom_hot_low's in the design notes, section 3.

.. list-table::
   :header-rows: 1
   :widths: 18 12 18 52

   * - Row
     - Limit
     - Best figure
     - Reason
   * - oxide
     - 1.0 vdd
     - 1.124 vdd at slow, 1.107 at fast (CI run of a019337)
     - At slow the demodulator switch's gate-to-bulk reaches S + Vth at the
       instant its channel ends, which no driver sequence avoids with the
       switch bulk at VSS; only an isolated p-well with the bulk at S would.
       At tt and fast the driver's own devices at turn-on set the figure.
   * - headroom_hot_low (own row)
     - 50 mV
     - -37.0 mV landed (CI run of a019337), -16.1 mV best attempt
     - At ff, 85 C and 1.08 V the four stacked output devices share 0.672 V,
       and at the kit's weak-inversion floor of the saturation voltage they
       need 697.8 mV with 50 mV each. Only a smaller swing at 1.08 V or
       another output stage meets it. The best attempt (-16.1 mV) loses the
       met headroom row at slow and was not landed.

The stretch goal on ripple (2 uV) is missed at 3.70 to 4.34 uV (CI run of a019337), because the
drawn driver draws 5.5 to 11 fC per firing from the path capacitor where the
budget assumed 0.5 fC. Two weaknesses that no row judges are also listed: a
reset asserted mid-run can pulse one demodulator phase in the gate netlist,
and the chopper keeps its first-cut driver, because the lean driver at the
chopper's sizes stopped the chain with 'timestep too small'.
