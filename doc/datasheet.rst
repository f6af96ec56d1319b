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
       OUTAP - OUTAN is the amplified input.
   * - OUTBP, OUTBN
     - analog out
     - Output pair B: Cn4 and Cn2 of the negative line, the same signal with
       its own capacitors. Each output is loaded with 1 pF in every bench.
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

ELECTRICAL_CHARACTERISTICS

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

MODEL_NOISE_PLOT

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
     - FIGURE_CLKGEN_BENCH
   * - Reset bench, unknown outputs after reset
     - RTL, synthesized netlist, routed netlist
     - FIGURE_CLKGEN_RESET
   * - Worst setup slack, slow and fast, 5% derate
     - routed, one corner loaded at a time
     - FIGURE_SETUP
   * - Worst hold slack, slow and fast, 5% derate
     - routed, one corner loaded at a time
     - FIGURE_HOLD
   * - Detailed-route violations
     - routed
     - FIGURE_ROUTE

The block is placed and routed by the kit's stock OpenROAD flow (flow/,
`make flow`) at 25% utilisation. Its core is 3,429 um2, of which the cells
take 1,653 um2, and its die with the power ring 96.2 by 96.2 um. The worst
setup path is PH4 from a falling-edge flip-flop against the 500 ns output
budget; the worst hold path is the RSTN synchroniser at fast.

.. image:: plots/intac_clkgen_layout.png
   :width: 45%

9 Error and noise model
=======================

MODEL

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

UNMET
