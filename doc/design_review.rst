=====================
INTAC design review
=====================

1 Result
========

The architecture plan was broken by working concrete cases through it at the
worst corner, with real loads and parasitics, before any block was designed.
Two rounds were held. The first round's findings (R1 to R9) were folded into
the plan before design work started. The second round's cases (S1 to S3) came
after the plan had been fixed and are folded into the first cut of the blocks.

The table below gives each failing case, its severity, the fix, and the test or
run that covers it. Section 3 gives the state of each covering run. "Open"
marks a covering bench that is not written yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Non-overlap gaps of 10 ns built from about 29 delay cells per phase add
       1000 to 1400 transistors and make one chain run take 20 to 76 min.
     - high
     - Demodulator phases take their gap from the CLK edges (one half period).
       Only CHA and CHB pass through kit delay cells.
     - CPU seconds per chopping period at slow, recorded in the design notes
       (section 2); CI wall time printed by .ci/run.
   * - R2
     - With VCM from a plain Vgs replica, the output peak at slow, 1.08 V,
       -40 C leaves 0.125 V for the PMOS source and cascode, so the gain
       compresses above 3.3 mV.
     - high
     - VCM is the input-pair Vgs plus 0.1 V. The chain bench drives 5 mV peak.
     - chain at slow (row gain_200hz); benches/ota_op.sp prints Vds - Vdsat of
       every OTA device at the output peak.
   * - R3
     - A CMFB made of plain differential-difference pairs switches fully beyond
       0.1 V per side, and the output common mode runs to a rail.
     - high
     - Source-degenerated detector pairs, linear over +/-0.25 V per side.
     - chain at slow with 5 mV peak; loops at slow with +5 mV DC (row cmfb_pm).
   * - R4
     - A diode-connected pseudo-resistor across Cfb drops its resistance by
       10 to 1000 times at 85 C and under the chopped swing, so the chopped
       square wave droops and the gain at fast falls by 0.8 dB or more.
     - high
     - A DC feedback element whose conductance is set by a replica bias
       current, a reset switch across each Cfb, and the droop term in the model.
     - chain at fast (row gain_200hz); benches/gainstage_tran.sp prints the
       quarter-2 average over (Cin/Cfb) Vin (droop_ratio) and the OTA input's
       offset from VCM (vin_offset_mv) at each corner.
   * - R5
     - The OTA's closed-loop output resistance (about 170 kohm) adds to the
       line resistor, so a resistor sized alone gives 1.44 kHz at slow.
     - high
     - R_line = rhigh + Ron + Zo in the sizing, centre at 2.54 kHz.
     - bw at every corner (row bandwidth); benches/noise.sp prints Zo at
       50 kHz (zo_kohm).
   * - R6
     - Drivers referenced to the capacitor side take their boost charge from
       the read capacitor, 2.6 to 8 uV of ripple at slow.
     - high
     - Superseded by S1. The drivers are referenced to the bus side of their
       switch and the boost charge is kept small and matched.
     - benches/drive.sp prints the charge drawn per firing; offset at slow
       reports ripple (rows ripple, ripple_stretch).
   * - R7
     - Reading paths 2 and 4 observes the line for 3/8 of the period, which
       raises the noise power by 8/3, and .noise at the OTA output cannot see
       the line resistors.
     - medium
     - The noise estimate folds .noise with the Fourier coefficients of the
       read weight and adds the path-resistor term.
     - benches/noise.sp prints the gain-stage term, the path-resistor term
       and their sum (row noise).
   * - R8
     - A DFT window that opens after 3.9 slow time constants biases the
       first-order fit by -1%.
     - medium
     - Centre at 2.54 kHz, and the window opens 0.8 ms after the start.
     - bw at slow; tests/test_bandwidth.py fits a synthetic first-order record
       started from rest within 0.5%.
   * - R9
     - With every switch open in reset the path capacitors float low and the
       offset window has not settled at slow.
     - medium
     - Stated .ic values on the path capacitors and the Cin plates,
       asynchronous-reset flip-flops, and extractions that refuse a window
       whose halves differ by more than 0.5 uV at the input.
     - offset at slow, -40 C; tests/test_chopper.py refuses a decaying
       staircase; the clock generator's reset bench starts with CLK high.
   * - S1
     - Drivers referenced to the OTA output put the gate at OP + vdd while the
       channel sits at the path capacitor's voltage. A -5 mV to +5 mV bridge
       step at fast, 1.32 V, gives about 1.3 vdd across the oxide, and a
       power-up with the path capacitors at 0 V about 1.45 vdd. A drive bench
       that holds S constant cannot show it.
     - high
     - Every demodulator driver is referenced to the bus side of its switch.
       The drive bench starts the 10 pF at 0 V and at the opposite end of the
       range from S.
     - benches/drive.sp (row oxide).
   * - S2
     - After a power-up the floating Cin input plates sit near VCM, and the
       first chopper phase pulls them to the bridge common mode, which drags
       the OTA input below its headroom for 30 to 300 ms at slow. Benches that
       preset the plates hide it.
     - high
     - After RSTN rises the clock generator runs one precharge quarter with
       both chopper states closed while the Cfb reset switches stay closed
       (output GRSTN), so the input capacitors charge to the bridge common
       mode before the gain stage is released.
     - benches/powerup.sp at slow, -40 C, from a supply ramp with no start
       values (own row powerup_gain); the clock generator's benches check the
       precharge quarter.
   * - S3
     - Only output pair A was measured, so a swap of OUTBP and OUTBN, or a
       sample with a large offset on pair B, would pass every row.
     - medium
     - Gain, bandwidth, offset and ripple are measured on both pairs with
       signed gain. The printed figure is the pair that is worse against the
       limit, and a pair of the wrong polarity fails the run.
     - tests/test_figures.py (both orders, swapped pair); chain, bw and offset
       benches.

The third round read the first landing and the clock generator's two views,
and a fourth set of cases came from the first cut of the gain stage measured
alone. Their rows follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - The clock generator's transistor view gives a wrong phase sequence
       under ordinary solver settings, and every figure of such a run still
       looks plausible.
     - high
     - A buffer cell on CLK, 100 ps bench clock edges, gear with
       reltol=1e-4 in the transistor-view decks. Every chain record checks
       its own edges (meas/edges.py) and is refused when one is off.
     - tests/test_edges.py (a late edge, a missing edge, a short gap, each
       refused); clkview at every corner.
   * - T2
     - The transistor view costs tens of seconds of CPU per chopping period,
       so long records in that view do not fit CI.
     - high
     - A co-simulation view (state machine in Icarus through d_cosim,
       output stage as transistors) for offset, bw and powerup; function
       rows and supply stay on transistors.
     - clkview_cosim at every corner; CPU per period in the design notes.
   * - T3
     - A co-simulation view with the delay cells in Icarus would switch CHA
       and CHB in one time step.
     - high
     - The output stage is its own RTL module and stays transistors in both
       views.
     - clkview and clkview_cosim print the smallest CHA to CHB gap (rows
       clkview_gap, cosim_gap).
   * - T4
     - At connect the bus and the path capacitor differ by up to the whole
       swing, or by VCM at power-up, so a driver that boosts at once puts
       more than vdd across the switch's oxide.
     - medium
     - The driver lifts G to a plain VDD first and moves its bottom plate to
       S about 1.5 ns later.
     - benches/drive.sp starts the 10 pF at 0 V and at the opposite end of
       the swing (row oxide, still open, see section 3).
   * - T5
     - A bus-referenced driver's boost charge lands on the read capacitor.
     - medium
     - Small bottom-plate devices, no overlap between the bottom-plate reset
       and its connection to S.
     - benches/drive.sp prints the charge per firing and its match; offset
       and ripple rows at slow.
   * - T6
     - The planned records add up to more than CI's CPU budget.
     - high
     - Short records from stated start values, the co-simulation view for
       long records, record lengths sized from the measured CPU per period.
     - CI's printed wall time and the CPU per period in the design notes.
   * - T7
     - RSTN rising on a CLK edge leaves the synchroniser to event order.
     - low
     - RSTN is released at 5.6 us, between edges, in every chain bench.
     - clkview at every corner.
   * - T8
     - A Vgs-replica VCM moves opposite to what the swing needs at slow and
       fast, and a cascode loses its Vds at the output peak.
     - high
     - VCM is divided from the supply as vdd/2, so the swing keeps equal
       room to both rails.
     - benches/ota_op.sp prints the least Vds - Vdsat at both output peaks
       (own row headroom) at every corner.
   * - T9
     - The first DC feedback element put the high-pass corner near 3 kHz and
       peaked 7 dB at slow.
     - high
     - A replica-biased element with its replica's drain held by a follower,
       and a filter ahead of it that keeps it linear.
     - benches/noise.sp prints the high-pass corner (own row dcfb_corner)
       and the peaking at every corner.
   * - T10
     - The gain stage loses up to 1.3 dB with the line held connected.
     - medium
     - Open-loop gain checked against the loss that the chain shows.
     - chain at every corner (row gain_200hz).
   * - U1
     - Row oxide read 1.39, 1.36 and 1.37 vdd from each switch's gate
       against its bulk while its channel was formed, which is not across
       the oxide.
     - high
     - The figure is the gate-oxide voltage the row names, from
       meas/oxide.py. The chopper driver's bottom-plate dip at CK rise is
       reduced, and the bench clock comes from a kit buffer on VDDD.
     - drive at every corner (row oxide); tests/test_oxide.py.
   * - U2
     - The transistor-view chain at slow and one offset sample stop on a NaN
       of the kit's PSP103 model.
     - high
     - The chain's cause is a breakpoint that ngspice's pulse source loses
       at some clock edges. A zero-volt source adds one 50 ps into every
       edge in the transistor view. The offset stops are thrown iterates in
       the chopper driver's logic at chopper edges, still open.
     - chain at slow (row gain_200hz); offset at slow.
   * - U3
     - The chain under-reads its gain by about 0.4 dB at tt, and its pairs
       differ by 0.16 dB.
     - medium
     - The Cin plates and OTA inputs start at 0 V under a supply ramp from
       0 V, and the path capacitors at the output's lag when the first path
       connects.
     - chain at every corner (rows function_tt and gain_200hz).
   * - U4
     - CI costs 180 CPU minutes, and would exceed two hours on two cores
       once the remaining parts are built.
     - high
     - One core per offset sample with its gain from a step in the same
       record, a 0.4 ms chain record with KLU, reltol 1e-3 in the transistor
       view above the low supply, four bandwidth tones in a 0.6 ms window,
       and a 0.12 ms supply record.
     - the CPU table of the last CI run in the design notes.
   * - U5
     - The demodulator driver draws 2.56 fC per firing from the path
       capacitor at slow, and paths differ by 0.84 fC.
     - low
     - Kept as a printed figure for the datasheet.
     - drive at every corner.
   * - U6
     - The output is not valid for about 1 ms after power-up.
     - low
     - The powerup bench prints the start-up time.
     - powerup at slow.
   * - V1
     - The datasheet gave each output's 1 pF as a bench load, not as part of
       paths 2 and 4, and the one-path CMFB margin without its switch state.
     - medium
     - Datasheet and README state both.
     - None, documents only.

2 Change to the plan
====================

S2 adds one output to the clock generator. The port list of intac_clkgen is
CLK RSTN CHA CHB PH1 PH2 PH3 PH4 GRSTN VDDD VSS, and GRSTN drives the RSTN port
of intac_gainstage in intac_top.

The chopper's four drivers are their own subcircuit, intac_chopdrv, the first
cut of the bootstrapped driver. The demodulator's eight drivers are the lean
intac_bootdrv. This change has had no review of its own yet.

The offset bench runs one core on the co-simulated clock generator, at
Vin = 0 until a chopping-period boundary and at +1 mV after it. Offset and
ripple come from the 10 periods before the step, and the gain from the
geometric approach of the period means after it, because the co-simulator
neither restarts after a reset nor runs twice in one deck.

3 State of the covering runs
============================

The covering runs were run on the schematic, one bench at a time with
`signoff sim`, and then all together in CI. The table gives what each showed.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Findings
     - Result of the covering run
   * - R1, T2, T6
     - CPU per chopping period of each view in the design notes, section 2.
       The CI total is over the CPU budget, and stays open.
   * - R2, T8
     - ota_op: least Vds - Vdsat 69, 61 and 71 mV at tt, slow and fast. The
       transistor-view chain at slow stops at a CLK edge and has no gain
       figure (design notes, section 1); the co-simulated view reads 37.93 dB
       there.
   * - R3
     - loops: CMFB phase margin 79 to 82 deg, with +5 mV DC applied.
   * - R4, T9
     - gainstage_tran: quarter-2 ratio 0.87 to 0.93 loaded; noise: high-pass
       corner 241 to 393 Hz, no peaking above 0.5 dB.
   * - R5
     - noise prints Zo (99 to 131 kohm); bw 2.67, 1.75 and 4.18 kHz at tt,
       slow and fast (CI run of c07571d).
   * - R6, T5
     - drive: 1.2 to 3.3 fC per firing at tt and slow, 7.2 fC at fast, where
       leakage of the top-plate recharge device is paid from S. Over the
       0.5 fC target, open.
   * - R7
     - noise: 24.2 nV/rtHz at tt with its terms.
   * - R8
     - tests/test_bandwidth.py.
   * - R9
     - tests/test_chopper.py refuses a decaying staircase; the offset bench
       refused its own still-settling window at slow while the bias did not
       start, and reads 0.09 to 1.77 uV in the 11 samples that ran once it
       did (5 stopped with 'timestep too small'). The chain bench refuses a
       record whose stated start values were lost.
   * - S1, T4
     - drive starts the capacitor at 0 V and at the opposite end of the
       swing; the channel sees at most 0.95 vdd. Row oxide still open (gate
       against bulk), see signoff/pending.
   * - S2
     - The precharge quarter is in the clock generator and the clkgen bench
       checks it. The powerup bench at slow reads 38.02 dB from a cold start,
       once the bias had its start-up (CI run of c07571d).
   * - S3
     - tests/test_figures.py; the bw run at slow refused an inverted pair B.
   * - T1, T3, T7
     - clkview and clkview_cosim: no edge off at any corner, gaps 1.26 to
       1.87 ns; tests/test_edges.py.
   * - T10
     - chain at tt and fast (row gain_200hz): 37.56 dB (development run) and
       37.96 dB (CI run of c07571d).
   * - U1
     - drive (CI run of 85c4df0): 1.078, 1.118 and 1.074 vdd at tt, slow
       and fast on the corrected figure; the switches' gate-to-bulk while
       conducting 1.38 to 1.39 vdd, printed apart; tests/test_oxide.py.
       Row oxide not met after three recorded attempts, listed.
   * - U2
     - chain at slow runs to its end (37.67 and 37.60 dB, CI run of
       85c4df0). offset at slow: -40 C sample 1 stopped at 23.75 us at a PH2
       rise, so offset and ripple stay listed with the attempts in the design
       notes.
   * - U3
     - chain at tt (CI run of 85c4df0): 38.036 and 37.997 dB on pairs A and
       B (0.039 dB apart); the window opened 0.05 ms later reads 38.026 and
       38.006 dB (moves of 0.011 and 0.009 dB).
   * - U4
     - The CPU table of the CI run of 40e06c7 in the design notes: 129.0 CPU
       minutes against 130. The CI run of 85c4df0, with the same benches,
       summed 145.4, so the margin lies within this machine's run-to-run
       variation.
   * - U5
     - drive (CI run of 85c4df0): 3.31, 2.55 and 7.44 fC per firing at tt,
       slow and fast, paths differing by 1.00, 0.83 and 2.85 fC.
   * - U6
     - powerup at slow (CI run of 85c4df0): 38.06 dB, start-up time 368 us.

4 Cases of the second review of the plan
========================================

Three further cases were read from the plan and the specification without a
simulation. Each held for the plan as it then stood.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Case
     - State
   * - 1
     - A driver referenced ahead of the line resistor puts more than vdd
       across the switch's oxide after a full-scale step or at power-up, and a
       drive bench with S held constant cannot show it.
     - The same as S1. The drivers are bus-referenced with a plain first step,
       and the drive bench starts the capacitor at 0 V and at the opposite
       end. The row oxide is still missed for another cause (gate against
       bulk) and is listed.
   * - 2
     - After power-up the OTA input common mode sits below the input pair's
       headroom for 30 to 300 ms, hidden by preset Cin plates.
     - The same as S2, fixed by the precharge quarter. The powerup bench
       then found a second start-up fault at slow: the bias's cascode loop
       stayed at zero current after a supply ramp. A start-up in intac_bias
       fixed it, and the startup bench covers it (row bias_start).
   * - 3
     - No figure covers output pair B.
     - The same as S3, fixed in meas/ with tests.
