==================
INTAC design notes
==================

1 Design failures
=================

Each entry gives a failure met while building the first cut, its cause and its
fix. Figures in this table come from block or chain benches on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A kit cell include in a sign-off deck was dropped, so the clock
       generator's cells were unknown to ngspice.
     - The sign-off tool removes a deck's own copies of cells and models and
       does not look inside included netlists.
     - tools/bundle_cells.py appends the kit cells that the synthesized
       netlist uses to that netlist, in build/syn/.
   * - The ripple of a synthetic record read 5% low.
     - The linear trend fitted to every sample picked up the ripple's own
       shape within each period.
     - The trend is fitted to the period means (meas/chopper.py).
   * - A Vgs-replica VCM left 8 mV of Vsd on the PMOS cascode at slow and
       14 mV of Vds on the NMOS cascode at fast at the output peaks.
     - The replica's Vgs rises at slow and falls at fast, opposite to what
       the swing needs.
     - VCM is divided from VDDA by matched rhigh, vdd/2 at every corner. The
       least margin is now 61 mV at slow (ota_op).
   * - The CMFB error pair on the outputs lost its tail at the low output
       peak at slow.
     - A pair on the outputs themselves sees the whole chopped swing.
     - The outputs are averaged by rhigh and MIM ahead of the error pair.
   * - The first DC feedback element put the high-pass corner near 3 kHz
       and conducted six times more than intended at fast.
     - A diode-connected replica falls out of saturation at fast (Vds near
       5 mV).
     - The replica's drain sits a follower's Vgs above VG, and a 12 Mohm,
       1.7 pF filter keeps the element within its linear range. The corner
       is now 241 to 393 Hz (noise bench).
   * - The transistor view of the clock generator gave wrong edges at
       reltol 1e-3, 5e-4 and 2e-4 (12 to 38 edges off in 100 us at tt), and
       with reltol 1e-3 plus tighter abstol, vntol and chgtol.
     - Every variant lost a quarter near 68.75 us. Only reltol 1e-4 with
       100 ps CLK edges reproduced the RTL at every corner.
     - Transistor-view decks run gear with reltol=1e-4, and every record
       checks its own edges.
   * - Gating each demodulator phase with RSTN, which removes a decode pulse
       when reset is asserted mid-run, made the transistor view stop with
       'timestep too small' at slow and lose 35 edges at fast.
     - Not found. The change added four gate loads on RSTN and moved the
       failure of the solver-sensitive netlist into the default settings.
     - Not kept. The decode pulse is an open item (section 4).
   * - A plain operating point of the whole chain ended in NaN, and a short
       transient in its place failed at slow, -40 C, once the lean driver
       was in.
     - The clock generator's cells reach NaN during Newton iterations at
       -40 C with every supply at its full value.
     - The chain benches ramped their supplies from 0 V over 2 us with
       RSTN low. Once the bias had its start-up (below), the operating point
       with the analog supply at full value converged at slow, and only the
       digital supply ramps now, from half its value (next entries).
   * - The chain stopped with 'timestep too small' at the bridge node after
       one to eight periods, at every corner.
     - No capacitance on the input pins, and nodes between stacked off
       devices in the driver with junction charge only.
     - 1 pF of pad capacitance on each input in the bench fixture, wire
       loads on every internal node of the driver, and a 1 Tohm shunt on
       every node (1 pA/V).
   * - The chain gain read more than 1 dB high at slow in a 0.3 ms window.
     - With the sine starting at zero, the baseband's start transient
       (94 us at slow) is taken up by the fit's free slope.
     - The sine started at its peak with the path capacitors at their DC
       share, and the short window is fitted without a slope
       (tests/test_sine.py). The peak start was later dropped (see the
       entry on the fit over a short arc).
   * - The first bootstrapped driver put 1.10 vdd across its own oxide and
       drew 3.6 fC per firing from S, with about 40 MOS.
     - Its bottom plate was kicked to -0.12 V at turn-off, and its RC delay
       and latch added devices and internal events to every firing.
     - A 25-MOS driver: plain step from the precharged top plate, bottom
       plate to S through a plain NMOS after 1.5 ns, non-overlapping reset
       and connection, G pull-down only after the bottom-plate reset.
   * - A long-channel delay inverter kicked its own output 0.12 V outside
       the rails.
     - Gate-drain capacitance of the long device.
     - A minimum inverter with an rhigh and MIM delay.
   * - The bottom-plate reset, driven from the NAND, drew 2.7 fC from S at
       every turn-off.
     - It turned on one gate before the connection to S let go.
     - hold = nor(late, ckd) drives the reset, so the two never overlap.
   * - A long or stacked top-plate recharge device raised the demodulator
       switch's Ron at slow from 13 to 17 to 34 kohm.
     - It also supplies most of G's charge during the plain step, and a weak
       one lets the top plate sag.
     - Kept at minimum length. It leaks about 1 nA at fast, which is paid
       from S (7.2 fC per firing at fast).
   * - The offset bench's second record, after a reset in the same deck,
       had no clock phases, and the edge check refused it.
     - The co-simulated clock generator does not restart after a reset, and a
       second instance of it in one deck gets no ports.
     - One run with two cores on one clock generator, one at Vin = 0 and one
       at +1 mV.
   * - The chain record at tt was refused for a time grid that does not
       increase.
     - ngspice's raw grid held one time point twice at a breakpoint.
     - A raw-grid record keeps the later of two equal points, and a uniform
       record still refuses them (tests/test_records.py).
   * - In the chain at fast, 0.6 ms, the transistor view lost CHA edges from
       517 us, although the same netlist alone keeps every edge for 100 us.
     - Not found yet.
     - Open. The edge check refuses the record, so no wrong figure is
       printed.
   * - At tt the chain read 41.0 dB on pair A and 38.4 dB on pair B over
       0.3 to 0.6 ms, with a 230 mV dip on the P line at 100 us; at slow the
       chain had a gain near 0 in every view.
     - The bias's cascode loop (xm9, xm3, xm4) also holds with no current:
       VCN at 0 keeps xm9 off, VBP sits at VDDA and keeps xm3 off. With the
       OTA's gate load on VBP it stayed there after a supply ramp: VCN read
       10 to 40 mV for the first 40 us at tt (scratch run of the chain,
       co-simulation view), and at slow it did not start within the record.
       An operating point at full supply also found the dead state.
     - A start-up in intac_bias: a weak long PMOS lifts a node that VCN's
       mirror pulls down once running, and that node drives an NMOS that pulls
       VBP down while VCN is low. The startup bench gives VCN 427, 479 and
       381 mV 10 us after a 20 us ramp at tt, slow and fast (row
       bias_start), and the powerup bench at slow, -40 C read 38.01 dB from
       a cold start in a development run before the other changes below.
   * - After the supply ramp the OTA outputs, and with them the OTA inputs
       in reset, rose 0.2 V above VCM just before RSTN released them
       (startup bench, tt).
     - The CMFB averager's 8 pF to VSS and VCM's 0.94 pF to VSS started at
       0 V and lagged the ramp by different amounts, so the CMFB saw an error
       of about 30 mV at the end of the ramp and drove the outputs for tens
       of us, since the averager's low-frequency path is a 64 us pole.
     - Both capacitors are split in halves to VSS and VDDA, so both nodes
       ride at vdd/2 during a ramp. The OTA inputs still sit 73, 105 and
       34 mV above VCM 100 us after the release at tt, slow and fast
       (startup bench, printed, not judged): the averager still lags the
       outputs during the ramp. A reset that holds the inputs at VCM itself
       is still to come.
   * - A reset pull-up on the replica's drain, with the replica's source
       opened in reset, made the DC feedback element's gate VG settle in 50
       to 100 us at slow and fast, but still not at tt.
     - On release the replica dumped its current into VCM (7 mV step), the
       OTA outputs jumped 0.26 V in common mode, and the first path phases
       sampled the jump, which left a 100 uV input-referred start error in
       the offset window. At minimum length the pull-up's off current at
       fast, 85 C also moved the high-pass corner to 654 Hz.
     - Not kept. VG still needs about 0.3 ms (slow, fast) to 0.6 ms (tt)
       after a cold start, at the stack's 1 nA; the chain benches start from
       an operating point that already holds it.
   * - The chain fit over 0.3 to 0.6 ms moved by more than 1 dB with a
       start transient of a few mV.
     - With the sine starting at its peak, the window holds a short arc of
       it, and the fit of amplitude and offset rests on its curvature.
     - The sine starts at 0 V, where its slope is steepest, and the path
       capacitors start at the settled output's lag there (icd = -15 mV).
       From an operating point with the analog supply at full value the
       chain at tt read 38.08 dB (pair B 38.01 dB, development run). From
       the ramp of every supply that the bench now uses it reads 37.72 dB on
       pair A and 37.56 dB on pair B over 0.25 to 0.5 ms (development run
       build/dev/c5_tt, transistor view): the DC feedback element's gate is
       still settling at tt, and the figure falls by about 0.3 dB when the
       window starts 0.1 ms later.
   * - The chopper stopped the chain and the co-simulated benches at slow
       with 'timestep too small' at the bridge node, at a CHA or CHB edge
       (67.5 us in chain, 664 us in bw, 128.75 us from a ramp).
     - The chopper alone reproduced it (962.5 us at slow, 482.5 us at 27 C),
       3.6 ns after a CHB edge, as the request NAND of intac_chopdrv
       switched. Nodes inside its logic stacks carried junction charge only
       (one sat 0.17 V above VDD). 0.1 fF of wire on each still stopped it.
     - 1 fF of wire on every internal node of intac_chopdrv: the chopper
       alone then ran 2.5 ms at six process and temperature corners
       (scratch runs).
   * - The offset bench at slow stopped with 'timestep too small' at a phase
       edge in 5 of its 16 samples (CI run of b18f26c; -40 C, sample 2 at
       143.75 us in a development run).
     - Not proven. The demodulator drivers' internal nets carried 0.1 fF of
       wire each, a tenth of what intac_chopdrv's carry, and 0.1 fF had
       also stopped the chopper alone in the same way (entry above).
     - 1 fF of wire on every internal net of intac_bootdrv, a few um of
       metal as in intac_chopdrv. The sample then ran to its end, and all
       16 samples were run at slow (development run of 2026-12-23 and
       the CI run of 908763a, with the same figures): 15 reached their
       end, among them the five that had stopped in the CI run of
       b18f26c, and -40 C sample 6 stopped at 57.5 us. There the
       kit's PSP103 model returned NaN (next entry but one), so the wire loads
       move the stops rather than remove them. Open, listed under offset
       and ripple.
   * - From a digital supply ramped from 0 V with the analog supply at full
       value, the co-simulated offset deck stopped at 0.7 us with 'timestep
       too small' at the bridge node.
     - The chopper drivers' wells sat below the bridge common mode while
       VDDD was low.
     - The digital supply starts at half its value in the bw and offset
       benches. In the transistor view that start does not converge at slow,
       and a digital ramp from 0 V stopped the chain at tt at 0.49 us (CI run
       of c07571d), so the chain, supply and powerup benches ramp every supply
       from 0 V together.
   * - The transistor-view chain at slow stops with 'timestep too small'
       at a CLK edge: at 67.5 us from a ramp of every supply or from the
       digital supply ramp, at 77.5 us with trtol=1, and at 0.83 to 0.88 us
       in some start variants. With the digital supply at half its value
       the operating point does not converge, and ngspice's transient
       operating point drops the stated start values.
     - Found: a NaN from the kit's PSP103 model. The failure sits on the
       CLK breakpoint itself: the last accepted point lies one rounding step
       before the edge, and every step after it fails down to the smallest
       one ngspice allows. With ``set ngdebug`` ngspice reports the solution
       as NaN, so the named node is only the first unknown it checks: with
       the chain's instance placed first in the deck it names the clock
       generator's first net instead of the bridge node. With the
       processor's invalid-operation trap armed part-way through a run
       (tools/fpe_trap.c, under gdb), the first NaN is a square root of a
       slightly negative argument inside psp103.osdi's evaluation: in the
       slow chain at 66.5 us for an NMOS inside one of the kit's flip-flops
       (XN6 of sg13g2_dfrbpq_1, the Gray count's rising-edge bit 0),
       argument -3.9e-9; in the offset sample above, for a PMOS of a chopper
       driver (xm10 of intac_chopdrv, the inverter that drives req),
       sqrt(1 - a / b) with a / b = 1 + 4.2e-9. ngspice then retries each
       smaller step from that NaN solution, because its OSDI devices take
       the last iterate as their start, so no step succeeds. The excess is
       far above rounding, so a narrow band of bias near that model branch
       gives NaN; a smooth sweep of a drain junction from 0 to 120 mV
       forward at -40 C did not reach it. The clock generator alone keeps
       every edge at slow (clkview), and the chain with the co-simulated
       state machine runs through (37.93 dB).
     - Open, listed under gain_200hz. Recorded attempts, each a chain run
       at slow to 70 to 130 us (scratch decks) unless said otherwise. Earlier
       sessions: no node shunt, a 1 Gohm shunt, klu, abstol=1e-10,
       vntol=1e-5, gmin=1e-11 and chgtol=1e-16 (each still stopped, most at
       67.5 us); itl4=100 from the digital ramp (0.88 us); trtol=1
       (77.5 us); the bridge signal in series with the lower arms and 10 ohm
       to the pins (67.5 us); 1 pF on CLK and RSTN (stopped in the ramp);
       1 fF of wire on every internal net of the kit cells (67.5 us); a clock
       without breakpoints, a tanh of a sine (6.2 us). This session (scratch
       runs from the signoff deck at slow, 2026-12-23): itl4=100 (67.5 us);
       CLK edges of 30 ps (67.5 us), 500 ps and 1 ns (0.88 us, in the
       ramp); maxstep 10 ns, maxord=1, reltol=1e-5, 1 fF in place of 0.1 fF
       on the demodulator drivers' internal nets, and every rhigh replaced
       by an ideal resistor (each 77.5 us, the next chopper change); every
       cap_cmim replaced by an ideal capacitor, minbreak=1e-11 and
       delmin=1e-14 (67.5 us); trap, and reltol=1e-3 with abstol=1e-10,
       vntol=1e-5, chgtol=1e-15 (0.81 to 0.83 us); gmin from 1e-13 to
       1e-16 (0.88 us); a restart from the saved node voltages at 67.48 us
       with uic ran through the edge, so the failure needs the run's own
       history. A NaN also stops the operating point at full supply at
       slow (seen with ngdebug; its source was not trapped), and it stays when the clock generator, the
       chopper, the gain stage or the demodulator is taken out, so it is not
       one block's. In two variants that stop in the ramp at 0.83 to
       0.89 us (plain CMOS gate drivers on the chopper, and 1 ns CLK edges),
       run to 3 us: the stop went away without the clock generator, without
       the demodulator, with the demodulator's switches held off or with
       its line resistors ideal, and it came and went with settings as small
       as gmin (1e-14 and 1e-15 ran through, 1e-12, 1e-13 and 1e-16 did
       not). That fits a chance hit of the model's NaN band rather than a
       fault of one circuit. The chain bench refuses a record whose start
       values were lost.

   * - The loops bench at slow gave no crossover (CI run of c07571d).
     - Its operating point failed gmin and source stepping, and ngspice's
       transient operating point left the replica loop at a third of its
       value and the OTA outputs at the rail.
     - A .nodeset hint near the settled replica loop (VG 0.7 V, rd 0.82 V):
       source stepping then converges at every corner and the margins are
       99 to 106 deg (OTA) and 79 to 82 deg (CMFB), as before.
   * - The chain at tt read 37.72 dB on pair A and 37.56 dB on pair B, and
       the figure moved by 0.3 dB with its window (review finding U3).
     - The stated start values of the Cin plates and the OTA inputs (vdd/2)
       were applied at t = 0, when every supply of the chain is still at
       0 V. The reset switches' PMOS conducted in that operating point, and
       the supply ramp then lifted the CMFB averager to 0.86 V through its
       capacitors to VDDA. The CMFB cut the top current, and the OTA sat in
       reset with its inputs and outputs at 0.21 V. After the reset the
       inputs stayed 0.39 V below VCM, with the DC feedback element off
       (VG 0.19 V), and recovered over about 0.6 ms (tt, co-simulation view,
       development runs).
     - Those start values follow the supply: VCM when the analog supply
       starts at full value (bw), 0 V when it ramps from 0 V (chain). The OTA
       inputs then leave reset 37 mV above VCM and stay there, as in the
       startup bench. The path capacitors start at the settled output's lag
       when the first path connects (icd = -10 mV instead of -15 mV). The
       transistor-view chain at tt, 0.5 ms with icd = -15 mV, read 38.089 and
       38.072 dB over 0.25 to 0.5 ms (development run); the co-simulation
       view gave the same figures to 1 mdB. With icd = -10 mV (co-simulation
       view, development run) the pairs read 38.035 and 37.997 dB over 0.2 to
       0.4 ms and 38.022 and 38.006 dB over 0.25 to 0.5 ms.
   * - The oxide row read 1.387, 1.357 and 1.371 vdd at tt, slow and fast
       (drive, CI run of 908763a).
     - The figure took each switch's gate against its bulk at VSS while its
       channel was formed, which is not across the oxide, from 8,100
       generated lines in the deck.
     - meas/oxide.py reads every driver and switch terminal from a record on
       ngspice's own time points and takes Vgs and Vgd at every instant and
       Vgb only while a device has no channel. The first driver's figures
       on it are the oxide row's attempt record 1 (doc/records/).
   * - The chopper driver's bottom plate dipped to -0.16 V when CK rose,
       which put 1.15 vdd on its bootstrapped devices at fast.
     - G's first step drew its charge from the boost capacitor in about
       0.15 ns, faster than the reset stack could hold the bottom plate.
     - In intac_chopdrv, xm27 is as wide as the pass device and feeds the
       step from VDD, and xm30 is 0.5 um long: the oxide row's attempt
       record 2 (doc/records/). Row oxide stays open (signoff/pending).
   * - A wider top-plate recharge in intac_bootdrv (xm4 at 1 um) raised the
       demodulator switch's Ron at fast from 7.0 to 29.2 kohm and the charge
       drawn per firing to 10.96 fC (drive, development run).
     - Not found.
     - Not kept.
   * - Long hold pull-downs in the chopper driver (xm15 and xm16 at 0.5 um)
       kicked nq2 to 1.10 vdd, and a long xm26 in intac_bootdrv raised the
       demodulator switch's Ron at fast to 10.4 kohm (drive, development run).
     - The slow hold edge.
     - Not kept.
   * - The demodulator driver's turn-off still dips pg to -0.32 V and the
       bottom plate to -0.07 V at fast, which gives its xm3 1.07 vdd (drive,
       development run).
     - When CK falls, pg floats low while xm5 is still on, so G's pull-down
       drags the top plate with it.
     - Open: pg must return to the top plate before G falls.
   * - The transistor-view chain at slow stopped at the CLK edge at 77.5 us,
       and passed 67.5 us only after ngspice cut its step three times.
     - ngspice's pulse source loses the breakpoint at the end of a rise when
       the edge's start time over the period rounds just below a whole
       number: 67.5, 77.5, 272.5 and 312.5 us for the bench clock (the
       source alone into an RC shows exactly these four). The step after
       such an edge was 10 ns across the whole rise. A diagnostic build of the
       kit's PSP103 source (tools/psp103_diag.sh, never used for a figure)
       showed the first iterate of that step with the flip-flops' internal
       clock nodes at -11 V, and later iterates up to 8.7e7 V, where JUNCAP2's
       SRH square root turns NaN.
     - A zero-volt pulse source in the transistor view adds a breakpoint
       50 ps into every clock edge, so no step crosses one. The slow chain
       then ran to 0.5 ms with every edge on the phase table (development
       run, before the start fix above).
   * - The same breakpoint in the shared chain fixture moved the stops of
       the co-simulated offset samples at slow, -40 C (sample 2 at
       237.5 us, and with the one-core deck both samples 1 and 2 at
       507.5 us; development runs).
     - The co-simulated view needs no breakpoint, because its input bridge
       puts an event on every clock edge, and the added time points only
       moved chance hits of the stop below.
     - The breakpoint is kept to the transistor view
       (benches/include/dut_transistor.sp).
   * - The transistor view needed reltol 1e-4 to give the RTL's edges
       (entry above on reltol 1e-3 to 2e-4), which set the cost of the chain
       and supply benches.
     - The same lost breakpoints: alone at tt with reltol 1e-3, clkview put
       14 edges off the phase table without the breakpoint source and none
       with it, at tt, slow and fast (60 to 68 s of CPU each, development
       runs).
     - clkview, supply and the chain at tt and fast run at reltol 1e-3 with
       the breakpoint source. The chain at tt and fast read 38.036 / 37.997 and 38.045 /
       38.033 dB under 1e-3 against 38.036 / 37.998 dB at tt under 1e-4, in
       521 and 525 s against 882 s (0.4 ms, development runs).
   * - Under reltol 1e-3 the chain at slow stopped in its 2 us supply ramp at
       0.88 us, and with a 1 us ramp at 0.41 us, 'timestep too small' at the
       bridge node.
     - Not traced. Stops in the ramp at 0.8 to 0.9 us were also seen under
       trap and other loose settings before (entry on the slow-corner stop).
     - A 4 us ramp ran to its end at slow under 1e-3 in 513 s and read
       37.68 / 37.59 dB, against 37.67 / 37.60 dB under 1e-4 with the 2 us
       ramp in 996 s (development runs). With the path capacitors started
       3 mV lower it stopped at 1.55 us (CI run of 1410ccd), so the chain
       keeps the 2 us ramp and reltol 1e-4 at the low supply, and uses 1e-3
       above it, where every run so far reached its end. The chain's path
       capacitors start at vdd/2.
   * - The one-core offset deck stopped at slow, -40 C, samples 1 and 3 at
       23.75 and 253.75 us, at the first PH2 and a PH4 rise, with
       'timestep too small' (development runs with xtrtol=7).
     - A time step across the phase edge, which xtrtol=7 allows. Attempts:
       the breakpoint source in the shared fixture moved the stops (samples 1
       and 2 at 507.5 us); 5 fF in place of 1 fF on gc, off and offb of
       intac_chopdrv left both stops exactly where they were; the default
       truncation tolerance (no xtrtol) ran samples 1 to 3 to their end at
       341 to 358 s each, 50% more CPU; xtrtol=3 ran them to their end at
       273 to 290 s each, but the full set of 16 then stopped samples 3 and
       4 at -40 C (143.75 and 533.75 us, again PH2 and PH4 rises; development
       runs). Every stop seen is at a PH2 or PH4 rise, never PH1 or PH3,
       whose paths differ only in carrying the output and its 1 pF load.
     - Open, listed under offset and ripple. The bench keeps xtrtol=7,
       because the other settings moved the stops rather than removed them.
   * - The co-simulated offset sample 6 at -40 C stops at 57.5 us, 6.5 ns
       after a chopper edge, and sample 1 of the one-core deck at 23.75 us.
     - At every chopper change, Newton iterates inside intac_chopdrv reach
       14 to 17 V on its minimum logic nodes (gc, offb) with 1 fF of wire
       each (diagnostic build, development run to 58 us), and a NaN ends the
       run by chance. The same driver's xm10 was the device that the
       floating-point trap caught earlier.
     - Open, listed under offset and ripple.
   * - The offset record with its Vin = 0 window ending at 0.36 to 0.40 ms
       failed the halves check at slow, -40 C, sample 2 (0.51 to 0.79 uV).
     - The path capacitors start several uV (input-referred) off, because
       the OTA outputs' common mode sits a few mV below VCM (CMFB error,
       -4 mV in reset and -8.6 mV running at tt) while the start values are
       vdd/2, and they settle by only 0.80 a period at -40 C (0.76 at 85 C).
     - The +1 mV step is at 437.5 us (period boundary 21; chopping periods
       start at 17.5 us, when GRSTN rises), which leaves 0.32 uV between the
       halves in that sample (development run).
   * - The demod bench stopped at tt with 'timestep too small' at 471 us,
       a PH3 rise, on the schematic (development run of 5b847a4).
     - The same lost end-of-edge breakpoint of the pulse source as in the
       transistor view.
     - A zero-volt pulse source puts a breakpoint 0.5 ns into every phase
       edge. With reltol 1e-3 and six tones 2 kHz apart over a 0.5 ms window
       of a 1.1 ms record the bench reads 2.54, 1.61 and 4.28 kHz at tt, slow
       and fast, in 97 to 99 CPU seconds a corner (development runs,
       schematic with 1 pF capacitor units). The 1.6 ms record at reltol
       1e-4 read 2.548 kHz at tt in 261 s.
   * - LVS of the drawn driver refused its estimated wire loads.
     - cparasitic is an ideal element, which no layout can match.
     - The fourteen wire loads of intac_bootdrv and the two bus loads of
       intac_demod are gone; the extraction carries the wiring instead.
   * - The PMOS row of the drawn driver failed pSD.b (0.18 um gaps).
     - The PMOS PCells at the row pitch leave narrow pSD gaps.
     - A pSD bridge joins each pair of neighbours at the lower of their two
       heights.
   * - Metal1 pads under the PMOS Via1 stacks failed M1.d.
     - 0.21 by 0.29 um is under the 0.09 um2 minimum area.
     - The pads are 0.45 um long, away from the active area.
   * - ckd carried 12 fF, 3.8 fF of it to CK, in the first drawn driver.
     - ckd ran 23 um from the delay resistor's far end.
     - The resistor is turned so its ckd end sits beside the ckd devices
       and the delay capacitor (5.2 fF on ckd, 0.15 fF to CK).
   * - The drawn switch read 23 kohm at tt with G on a side pin.
     - The Metal2 run to the side put 7.6 fF on G, 3.2 fF of it beside cks.
     - G rises in Metal3 to a pin at the top edge, and bot, pg and G have
       their own tracks with an empty track on each side (3.6 fF on G).
   * - The drawn driver's oxide figure reached 1.14 vdd at tt.
     - Gate stubs beside their own drain stubs and neighbouring switching
       tracks (CK beside ckb, ckb beside late) kicked ckb 0.17 V below VSS
       and late 0.16 V above VDD at each CK fall.
     - Gate contacts on the source side, an empty track between channel
       tracks, and tracks ordered for least coupling: 1.090 at tt.
   * - With its 3.2 um boost capacitor the extracted driver's switch read
       11.5 kohm at tt and 130 kohm at slow at the high end of S (drive
       bench, extracted driver).
     - The drawn wiring on G, top and pg (3.6, 2.3 and 3.1 fF) divides the
       15 fF boost, so G ends 0.25 V lower than on the schematic.
     - The boost capacitor is 6 um square (54 fF) over the driver's
       right-hand devices, in the same cell outline: 3.0, 8.0 and 2.8 kohm
       at tt, slow and fast. The charge drawn from S per firing rose to 8.4,
       6.8 and 13.5 fC (paths differing by 3.3, 2.6 and 4.2 fC). Its oxide
       figures are the oxide row's attempt record 3 (doc/records/): xm8 and
       xm4 at turn-on set them at tt, and the switch's gate-to-bulk at slow.
   * - DRC of the drawn demodulator flagged four switches more than 20 um
       from a substrate tie (LU.b).
     - Two ptap1 sizes had the same cell name, and the written GDS kept only
       one, so the long row tap vanished.
     - Each PCell variant is made once per parameter set, under its own name.
   * - The demod bench's .ic stopped ngspice on an extraction that did not
       match.
     - Without an LVS match the extracted nets keep coordinate names, so
       xdut.cp1 does not exist.
     - None needed: with a match the extraction takes the schematic's names.
   * - Abutted driver copies left no room to reach CK and S.
     - The drawn driver has CK and S at mid-height on its side edges.
     - The copies stand 3 um apart with their rails bridged in Metal1, and
       each port leaves sideways on Metal2 and turns up in the gap.
   * - The extracted coupling of the P and N path-4 nets differed (280 and
       258 fF).
     - The topmost run lay beside the VSS plane and the lowest had no
       neighbour below.
     - Each P and N pair of runs lies between VSS shields (within 1.5 fF).
   * - On the extracted demodulator the offset bench's -40 C sample 5
       failed its halves check by 22.5 uV (development run).
     - Its operating point failed gmin and source stepping, and the run
       started from a fallback with every path capacitor at 0.098 V and the
       OTA outputs at 0.97 V, ignoring the stated start values. The digital
       supply started at half its value, where the drawn drivers' logic sits
       near threshold at -40 C. A larger itl1, more gmin or source steps, a
       larger gmin and a smaller rshunt did not help.
     - offset and bw start the digital supply at its full value, and the
       operating point converges in every sample. Starting it from 0 V
       stopped four -40 C samples at 0.7 to 1.0 us, in the ramp. With the
       full value 14 of 16 samples run to their end, as with half; -40 C
       sample 5 now stops at 467.5 us (a chopper edge) and 85 C sample 4 at
       258.75 us (a PH1 rise), so the stops stay listed.
   * - Under reltol 1e-3, -40 C sample 5 of the offset bench stopped at
       467.5 us and 85 C sample 4 at 258.75 us with 'timestep too small' at
       bp (CI run of 4b19927). Under reltol 3e-4 both ran to their end and
       85 C sample 2 stopped at 542.5 us, at bp (development run, 80 CPU
       minutes). With 1 pF on each bridge node and reltol 1e-3, 85 C sample
       4 still stopped at 258.75 us (development run, 58 CPU minutes).
     - The bridge nodes bp and bn carried 10 fF of wiring, so with the
       1 kohm bridge source their time constant was 10 ps, and the solver
       failed at clock edges where the chopper's current steps into them.
       Which of the two settings a stop needs was not traced further.
     - The offset bench sets 1 pF on each bridge node (the sensor's pads,
       bond wires and wiring) and runs at reltol 3e-4: all 16 samples ran
       to their end, offset 0.17 to 1.56 uV at -40 C and 0.15 to 0.83 uV at
       85 C, ripple 3.70 to 4.07 and 4.16 to 4.34 uV (development run, 86.9
       CPU minutes). The fixture keeps 10 fF for the transistor-view
       benches, because the chain stopped at bp in its first microsecond at
       tt and slow with 1 pF. With the fixture's capacitor written as a
       parameter of the same 10 fF, the bw bench at slow stopped at bp at
       732.5 us (CI run of a019337), so bw runs with 1 pF as well: 2.564,
       1.695 and 3.992 kHz, 26.8 CPU minutes (development run of 60ec974).
   * - Ripple rose from 0.84 to 1.52 uV on the schematic to 3.65 to 4.20 uV
       on the extracted demodulator (slow, development runs).
     - The drawn driver draws 6.8 fC per firing from the path capacitor at
       slow, paths 2 and 4 differing by 2.6 fC, against 2.55 and 0.83 fC
       on the schematic with its estimated wire loads.
     - Open: the 10 uV limit holds, the 2 uV stretch does not. A smaller
       bottom-plate swing or a dummy firing into the bus could cut it (not tried).
   * - On the extracted demodulator the chain at fast stopped with
       'timestep too small' at 352.5 us, node outap, under reltol 1e-3 (CI
       run of 6535d45, SIGNOFF FAIL, because gain_200hz had been met).
     - Not traced; the extraction adds 1186 capacitors to the demodulator,
       646 of them under 0.1 fF.
     - The chain runs at reltol 3e-4 above the low supply: 38.041 and 38.028
       dB at fast in 658 s, and 38.010 and 37.961 dB at tt in 672 s
       (development runs); 1e-4 stays at 1.08 V.


Clock generator flow
--------------------

The clock generator is placed and routed by the kit's OpenROAD flow (make
flow, flow/run.py) and timed at slow and fast with a 5% early and late derate
on the 400 kHz CLK. The table gives the failures met on the way.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The flow stopped in synthesis with 'stoi'.
     - OpenROAD's Verilog reader reads dont_touch as an integer, and the RTL
       gives it the string "true".
     - flow/synth_attributes.tcl sets the kept cells' attribute to 1'b1
       before synthesis, so the output stage is neither removed nor resized.
   * - The kept output-stage cells had no supply.
     - global_connect skips every dont_touch instance (ODB-0383).
     - flow/pdn.tcl lifts the flag while the grid connects the supplies, and
       run.py checks every routed cell's supply pins.
   * - The power grid did not fit (PDN-0185).
     - At 35% utilisation the core was 51 um wide, too narrow for the
       platform's TopMetal1 straps.
     - Utilisation is 25%.
   * - Hold repair added 42 buffers (677 um2).
     - A 1 ns clock uncertainty in the SDC applied to hold as well.
     - The uncertainty is removed and the derate is the margin; one hold
       buffer remains.

The routed block is timed in one OpenROAD session per corner, with one
corner's Liberty loaded: setup slack 748.740 ns at slow and 749.475 ns at
fast, hold slack 0.298 ns at slow and 0.125 ns at fast, no route violation
(flow bench, development run of 90cc5f0). The flow's own two-corner session
agreed within 1 ps. The core is 3,429 um2 (cells 1,653 um2) and the die
9,254 um2. The self-checking and reset benches also run on the routed
netlist: no mismatch and no unknown output. One run at NUM_CORES=2 takes
about 50 s of wall time and 55 to 63 s of CPU.

2 Simulation time
=================

The table gives the CPU seconds of one chopping period (20 us) for each view,
measured on this machine with one thread per ngspice run. The record lengths
of the benches were fixed from these figures.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Circuit and view
     - CPU s per period
     - Run
   * - Clock generator alone, transistor view, tt
     - 20 to 22
     - clkview, 100 us from reset
   * - Clock generator alone, co-simulation view, tt
     - 2.3 to 2.7
     - clkview_cosim, 100 us from reset
   * - Chain, transistor view, first-cut drivers, tt
     - 70
     - 60 us from reset in 212 s (scratch copy of chain)
   * - Chain, transistor view, first-cut drivers, slow
     - 63
     - 60 us from reset in 190 s (scratch copy of chain)
   * - Chain, transistor view, lean demodulator driver, tt
     - 38
     - 60 us from reset in 115 s, machine shared
   * - Chain, transistor view, slow (review finding R1)
     - 63 (first-cut drivers); no full run yet
     - the slow chain stops at 67.5 us with the present drivers
   * - Chain, transistor view, tt
     - 52
     - chain at tt, 0.6 ms in 1559 s
   * - Chain, transistor view, fast
     - 48
     - chain at fast, 0.6 ms in 1438 s
   * - Chain from a supply ramp, transistor view, tt
     - 44
     - supply at tt, 0.3 ms in 658 s
   * - Chain, co-simulation view, first-cut drivers, tt
     - 11.9
     - bw at tt, 1.6 ms in 952 s
   * - Two cores on one co-simulated clock generator, slow, -40 C
     - 14.9
     - offset at slow, 0.5 ms in 372 s
   * - Demodulator alone with ideal phases, tt
     - 3.6
     - benches/demod.sp, 1.6 ms in 287 s
   * - Chain, transistor view, final drivers, fast, trtol=1
     - 92
     - chain at fast, 0.6 ms in 2756 s (development run)
   * - Chain, co-simulation view, bw at slow, trtol=1
     - 13.2
     - bw at slow, 1.6 ms in 1056 s (CI run of c07571d)
   * - Chain, co-simulation view, bw at tt and fast, default trtol
     - 8.1 and 8.5
     - bw, 1.6 ms in 648 and 679 s (CI run of c07571d)
   * - Two cores, co-simulation view, offset at slow
     - 21 to 24
     - offset, 0.5 ms in 443 to 592 s (CI run of c07571d)
   * - Chain from a supply ramp, co-simulation view, powerup at slow, trtol=1
     - 13.3
     - powerup, 1.2 ms in 797 s (CI run of c07571d)

The transistor view reproduces the RTL's edges only with gear and reltol=1e-4
(section 1), which sets its cost. The lean demodulator driver (25 MOS in place
of 40) roughly halved the chain's cost per period in both views, because the
twelve drivers held as many transistors as the clock generator.

The records are now 0.5 ms for chain (fit over 0.25 to 0.5 ms), 0.2 ms for
supply (average over 0.1 to 0.2 ms), 0.46 ms for offset with two cores
(last 10 periods), 1.6 ms for bw and 1.2 ms for powerup. The CI run of
c07571d summed about 196 CPU minutes of analysis time without its chain at tt,
which stopped at once, and the fast chain that was still running; with them
(about 26 and 38 minutes) one CI run cost about 235 to 260 CPU minutes.

Development runs of 2026-12-23 (schematic, machine loaded with 6 to 8 runs)
then measured, for the changes that this section's records come from:

* chain at fast without trtol=1: 1227 s for 0.5 ms, every edge on the phase
  table, 37.97 dB (pair B; pair A 37.99);
* bw at slow without trtol=1, with 1 fF on the demodulator drivers' nets:
  760 s, 1.75 kHz on both pairs;
* powerup at slow without trtol=1, the same drivers: 610 s, 38.02 dB;
* supply at tt over 0.2 ms: 591 s, 105.5 uA as over 0.3 ms;
* offset at slow, -40 C, samples 1 to 4, the same drivers: 528 to 542 s
  each, all four to the end (samples 2 to 4 had stopped in CI before).
  Cut to 0.4 ms, the zero record of sample 2 was still settling (0.63 uV
  between its halves, limit 0.5 uV), so the record stays at 0.46 ms.

The CI run of 908763a (clean clone, 8 cores, every bench at once) took
1916 s of wall time. Its ngspice runs summed 221 CPU minutes of analysis
time: offset 113 (16 samples of 417 to 476 s; -40 C sample 6 stopped at
57.5 us), chain 52.5 (tt 1493 s, fast 1411 s, slow 245 s until its stop),
bw 32.7 (636 to 667 s a corner), supply 8.6, powerup 8.3, clkview 5.4 and
the rest under 1; set-up, synthesis, pytest and the small benches add a few
minutes. That fits the 240 CPU minutes that 120 minutes on two cores allow,
with little margin, and is over the 200 that the CPU budget asks (review
finding T6). The CI run of aa80e39, with the same benches and netlists,
took 1693 s and summed 194 CPU minutes; the difference is run-to-run
variation of this machine. The longest single run is the chain at tt,
25 minutes. A slow chain that ran to its end would add about 20 minutes.

The CI run of 40e06c7 (clean clone, 8 cores, every bench at once, 1173 s of
wall time, SIGNOFF OPEN) gives the CPU of each bench in the table below, as
the sum of ngspice's 'Total analysis time' over its runs. The runs of one
bench share the machine with every other bench.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Bench
     - Runs
     - CPU min
     - Record
   * - offset (co-simulation view, one core)
     - 16
     - 58.7
     - 0.5575 ms, up to 263 s a sample, -40 C sample 1 stopped at 23.75 us
   * - chain (transistor view)
     - 3
     - 35.7
     - 0.4 ms: tt 533 s and fast 541 s at reltol 1e-3, slow 1067 s at 1e-4
   * - bw (co-simulation view)
     - 3
     - 22.3
     - 1.2 ms, 431 to 458 s a corner
   * - powerup (co-simulation view)
     - 1
     - 6.4
     - 1.0 ms at slow
   * - clkview (transistor view alone)
     - 3
     - 2.7
     - 100 us, reltol 1e-3
   * - supply (transistor view)
     - 1
     - 2.1
     - 0.12 ms at tt, reltol 1e-3
   * - drive, clkview_cosim, startup and the other block benches
     - 
     - 1.2
     - 
   * - Sum
     - 
     - 129.0
     - longest run: chain at slow, 18 min

The sum meets the 130 CPU minutes that the simulation-time budget asks for
these benches, with no margin to spare. The CI run of 85c4df0, with the same
benches and netlists, summed 145.4 minutes (offset 63.2, chain 37.7, bw 28.4,
powerup 8.2, the rest 7.9) and gave the same figures, so this machine's
run-to-run variation is about 12%. The CI run of 8f4c001 cost 180 minutes
with a slow chain that stopped at 77.5 us. The levers that remain are the
offset bench's Vin = 0 window, which waits for the path capacitors to follow
the CMFB's common-mode error (0 to 6.5 mV below VCM at slow), and the chain
at the low supply, which needs reltol 1e-4 in its supply ramp.

The CI run of 1839aa7 (clean clone, 8 cores, 1396 s of wall time, SIGNOFF
PASS for demod and SIGNOFF OPEN for intac) runs every chain bench on the
extracted demodulator and summed 135.5 CPU minutes: offset 58.8 (16 samples,
two stopped), chain 40.3 (tt 725 s and fast 660 s at reltol 3e-4, slow
1034 s at 1e-4), bw 23.3, powerup 7.6, clkview 2.3, supply 2.1 and the other
block benches 1.2. The demod bench of signoff/demod.toml adds 123 to 146 s a
corner, 6.7 minutes, which that sum does not count. The longest run is the
chain at slow, 17 minutes. All of CI stays within the 200 CPU minutes of the
budget.

3 Corner crossings
==================

`make crossings` runs each block's shortest bench once at four crossings of
the specification's ranges (benches/crossings.toml, outside signoff/, so CI
never runs it): slow and cold (ss, 1.08 V, -40 C, passives wcs), fast and hot
at the low supply (ff, 1.08 V, 85 C, passives bcs), and passives against
transistors (ss with res and cap bcs at 1.08 V and -40 C; ff with res and cap
wcs at 1.32 V and 85 C). The first repeats CI's slow corner. The whole target
costs 18.4 CPU minutes on two cores (9.4 minutes of wall time).

The table gives the figures of the run of b7aa555 (schematic, before the
demodulator and its driver were drawn). Every run reached its end: 41
figures pass, 7 miss and 12 have no row. benches/crossings.toml now gives
the drawn driver and demodulator their layouts, as signoff/intac.toml does;
the table has not been rerun on them.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow and cold
     - fast, hot, 1.08 V
     - ss, passives bcs
     - ff, passives wcs
     - Limit
   * - startup vcn_mv
     - 478.6
     - 379.2
     - 478.6
     - 381.0
     - at least 250
   * - ota_op vdsmargin_min_mv
     - 61.4
     - **-37.0**
     - 61.3
     - 71.3
     - at least 50
   * - loops ota_pm_deg
     - 98.9
     - 102.3
     - 100.7
     - 101.1
     - at least 55
   * - loops cmfb_pm_deg
     - 78.6
     - 83.7
     - 80.6
     - 79.1
     - at least 55
   * - noise vn_nv
     - 21.0
     - 27.9
     - 20.8
     - 27.1
     - 40 at tt (stretch 25)
   * - noise fhp_hz
     - 241
     - 325
     - 298
     - 315
     - at most 450
   * - drive vox_per_vdd
     - **1.120**
     - **1.083**
     - **1.107**
     - **1.093**
     - at most 1
   * - clkview edges_off
     - 0
     - 0
     - 0
     - 0
     - 0
   * - clkview gap_min_ns / gap_max_ns
     - 1.94 / 2.00
     - 1.64 / 1.67
     - 1.92 / 1.99
     - 1.28 / 1.30
     - 1 to 5
   * - supply idd_ua
     - 95.5
     - 110.8
     - 93.7
     - 117.8
     - 180 at tt

The gain stage transient (no row) has its worst droop ratio at fast, hot and
1.08 V, 0.847 against 0.897 at tt, with the input common mode 28 mV below VCM.

Misses:

* OTA headroom at ff, 85 C and 1.08 V, kept as the own row headroom_hot_low
  and listed in signoff/pending. The analysis and the three attempts follow
  the list.
* Oxide at every crossing, the listed oxide row: the demodulator switch's
  gate-to-bulk as its channel ends (cold crossings) and the driver's hold
  device xm3 while bot dips to -97 and -134 mV just after CK falls (hot
  crossings; passives wcs make it worse than the fast corner).
* Noise stretch at the hot crossings (27.9 and 27.1 nV/rtHz). The row binds
  at tt only; the gain stage's share rises from 12.3 to 16.7 nV/rtHz with
  temperature, as the input pair's thermal noise does.

OTA headroom at the hot, fast and low crossing
----------------------------------------------

At ff, 85 C and 1.08 V the outputs swing from 0.338 to 0.746 V, so the four
stacked output devices (NMOS sink and cascode, PMOS cascode and top source)
share 0.672 V. At the +0.205 V peak the PMOS cascode xm8 reads -37.0 mV of
margin (Vds - Vdsat) and the top source xm6 +71.4 mV; at the other peak the
NMOS cascode xm11 reads -29.9 mV and the sink xm13 +85.3 mV (ota_op, the
schematic, development run of 4b19927). Each side needs 100 mV of margin in
all, and has 34 and 55 mV.

A deck sweeping a 2000 um wide device at ff and 85 C gives the floor of the
model's saturation voltage in weak inversion: 127.5 mV for sg13_lv_nmos and
121.4 mV for sg13_lv_pmos. Four devices at that floor with 50 mV each need
697.8 mV, 25.8 mV more than the 0.672 V that the swing leaves, so the row is
out of reach for this output stage at any size and bias. Only a smaller
swing at 1.08 V (a lower gain or full scale) or another output stage meets
it.

The table gives the three attempts, each an ota_op run at the crossing and at
tt, slow and fast (the schematic, development runs). The row headroom, met at
61.4 mV, binds at tt, slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Attempt
     - Crossing (mV)
     - tt (mV)
     - slow (mV)
     - fast (mV)
   * - Landed design
     - -37.0
     - 69.2
     - 61.4
     - 71.3
   * - 1: VCP raised, its diode xm6 in intac_bias 0.5 um (0.65 um) wide
       instead of 0.39 um, to hand the top source's spare to the cascode
     - -31.4 (-32.9)
     - 44.2 (20.6)
     - 38.8 (17.7)
     - 45.3 (20.5)
   * - 2: PMOS top sources xm4 to xm7 twice as wide at the same current
       (bias xm2, xm3 and the CMFB mirror xm22, xm23 widened with them),
       with the VCP diode at 0.45 um
     - -29.9
     - 71.3
     - 63.7
     - 76.4
   * - 3: as 2, with VCN lowered, its diode xm4 in intac_bias 1.0 um (1.3
       um) wide instead of 0.76 um, to hand the sink's spare to the NMOS
       cascode
     - -19.9 (-16.1)
     - 53.2 (31.1)
     - 45.8 (26.0)
     - 63.4 (38.9)

Attempt 3 reaches -16.1 mV at the crossing and loses the met row at slow.
Attempt 2 keeps every other corner and gains 7 mV, at twice the top sources'
area and drain capacitance on the folding nodes; it was not landed, because
the row stays unmet and the folding pole and the OTA's noise would need the
loops and noise benches again.

4 Open items
============

The items below that a row or part of the specification covers stand in
signoff/pending; the others are weaknesses found here that no row judges yet.

* Start-up of the reset state (no row). From a cold start the OTA inputs
  leave reset 73 to 105 mV above VCM, because the CMFB averager lags the
  outputs during the ramp, and the DC feedback element's gate needs about
  0.6 ms at tt to settle (startup bench). The powerup row at slow is met
  regardless, and the powerup bench prints the start-up time, 368 us from
  the start of the supply ramp at slow (CI runs of 85c4df0 and 40e06c7). A reset that sets the OTA inputs to VCM without loading VCM,
  and a start for the replica loop that does not step VCM, are still to be
  designed.
* Oxide. The landed driver reads 1.107 to 1.124 vdd on the figure that the
  row names (the oxide row's attempt record 3, doc/records/). At slow the
  demodulator switch's gate-to-bulk reaches S + Vth as its channel ends,
  which only a bulk at S (an isolated p-well) removes, and minimum gates kick
  2 to 7% past the rails.
* The chopper keeps the first-cut driver, because the lean driver at the
  chopper's sizes stopped every chain run with 'timestep too small'.
* A reset asserted mid-run can pulse one demodulator phase in the gate
  netlist (clkgen bench).
* The CPU budget of CI (section 2).
* The transistor view's dependence on reltol 1e-4 came from clock edges whose
  breakpoint ngspice's pulse source loses (section 1). The chain at the low
  supply still needs 1e-4 in its supply ramp, for a cause not traced.

5 Error and noise model
=======================

The model (model/) writes the chain as its equations: the chopper's sign,
the gain stage's gain with a settling pole and tail and its droop, and for
each of the eight paths the exact exponential charge of its capacitor through
R_line over its connected window, with injection and boost charge per firing,
path and switch mismatch, the OTA's offset and noise, and the clock skew. Its
command bench (model, `python3 -m model bench`) takes the parameters from
five block runs at the corner, then compares the model's 200 Hz gain with a
0.4 ms co-simulated chain record with the chain bench's stimulus and fit
window:

* a chopped +/-5 mV square wave into the gain stage, then a +/-100 nA square
  wave for Zo;
* the extracted driver and switch, for Ron, boost and injection charge, with
  one cap_cmim unit and one rhigh segment;
* .noise of the gain stage, fitted from 10 kHz to 1 MHz as white plus 1/f;
* the clock generator's transistor view over one period after GRSTN;
* the path capacitors counted from the extracted demodulator with its
  extracted capacitance.

The table gives the comparison at each corner (model bench, development run
of 60ec974 with the three corners run at once, the extracted demodulator;
gains in dB, pair A and pair B; CPU is the sum of the five runs' analysis
time).

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 14 12 10 12

   * - Corner
     - Model
     - Transistors
     - gain_error_db
     - bw (kHz)
     - Q
     - CPU (s)
   * - tt
     - 37.996 / 37.988
     - 38.004 / 37.987
     - 0.008
     - 2.53
     - 9.9
     - 241
   * - slow
     - 37.563 / 37.556
     - 37.593 / 37.573
     - 0.030
     - 1.65
     - 15.1
     - 266
   * - fast
     - 38.005 / 37.994
     - 37.985 / 37.979
     - 0.020
     - 3.96
     - 6.3
     - 258

The parameters at tt, slow and fast: stage gain 79.7, 80.1 and 80.4; Zo in
the path window 116, 99 and 132 kohm (the architecture's estimate was 170);
switch Ron 2.7, 5.9 and 2.5 kohm; line rhigh 1012, 1471 and 663 kohm; path
capacitor 10.45, 11.45 and 9.45 pF; injection -2.1, -1.7 and -2.4 fC and
boost charge 6.7, 5.5 and 11.2 fC per firing; OTA white noise 10.5, 8.9 and
11.6 nV/rtHz with a 1/f corner of 45, 46 and 52 kHz; chopper phase skew
0.15, 0.28 and 0.10 ns. The co-simulated chain costs about 7.5 CPU s per
20 us period at slow, measured before the record length was fixed.

The model's tests check its equations against closed forms: the baseband
corner 1/(2 pi N R C) within 1% (also with the h0 gap), the unchopped
bandpass Q = pi N R C f_ch within 1%, the offset cancelled by unequal paired
capacitors in both orders, the injection's sign, the OTA's noise gain and
the gain stage's step. Fourteen mutations were each tried once on a scratch
copy and each made a test fail: a factor of 2 in the baseband corner, in Q,
in the path charge rate, in the OTA's noise gain and in the white and 1/f
powers; a swapped sign in the charge exponent, the decay, the chopper, the
OTA droop and the injection; pair A read as a sum; the N line given the P
sign; and the h0 gap counted twice. The two OTA mutations were missed by the
first tests, and a test of the noise gain above and below the 1/f corner was
added for them.

Failures met while building it:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A one-pole fit of the gain stage left 0.9% rms residual.
     - The stage settles with a slow tail (0.5% at 1.6 to 2.5 us at tt and
       slow, 2.5% at 8 us at fast).
     - A tail pole is added and only h1 to h3, the part a path sees, is
       fitted; the residual is 0.01 to 0.02%.
   * - The model's gain read 0.48 dB off at tt once the OTA offset (-5 mV)
       was included.
     - The offset was stepped in at GRSTN and amplified by A + 1, a start
       transient inside the fit window.
     - The stage starts with the offset taken up by the DC feedback element.
   * - The .noise fit from 1 kHz gave a 93 kHz 1/f corner, and the fault's
       uneven stage made the fit negative and stopped the bench.
     - The DC feedback element raises the density below a few kHz, and the
       one-sided Cfb adds a bump near 100 kHz.
     - The fit runs from 10 kHz to 1 MHz with both terms held non-negative.
   * - In CI (run of a019337) the model bench did not finish in 30 minutes
       at any corner: each passband record hung at t = 0.
     - The three corners started at once and loaded the same Icarus image
       in build/syn.
     - Each run loads its own copy of the image; the three corners then ran
       together to their end (development run of 60ec974). In the next CI
       run (4aab40a) the fault's copy of the project failed the bench's
       check that the view names build/syn's image, because the copied view
       still names the original build's; the bench now copies whichever
       single image the view names.
   * - The passband record at tt stopped at 152.5 us with 'timestep too
       small' at bp.
     - The co-simulated record has no breakpoint at the clock edges.
     - A source with a breakpoint 50 ps into every clock edge, as in the
       transistor view (204 s); reltol 3e-4 also ran (249 s).
   * - A 10 s noise record had no Welch bin near 0.1 Hz.
     - 10 s segments.
     - 100 s with 50 s segments, run mode by mode through the period map.

The long records run outside CI as make targets from the parameters of a
model bench run at tt (`make model-records`, seed 20261222, run on the
working tree of the merge of the model, one core each). Their results:

.. list-table::
   :header-rows: 1
   :widths: 22 48 15 15

   * - Record
     - Result
     - Length
     - CPU
   * - make model-noise
     - Chopped input-referred density 15.7, 16.1 and 15.5 nV/rtHz at 0.1, 1
       and 1000 Hz, within 3 dB of its 16.5 nV/rtHz floor down to 0.1 Hz, so
       the 1/f corner after chopping lies below 0.1 Hz; unchopped 4353, 1861
       and 71 nV/rtHz at the same frequencies. The lowest bins rest on few
       segments (about +/-50%).
     - 100 s
     - 5.2 s
   * - make model-ripple
     - Ripple 7.03 uV on both pairs over the record and at most 7.03 uV in
       any second; the offset of each second lies between -0.017 and
       +0.037 uV.
     - 10 s
     - 18.3 s
   * - make model-mismatch
     - 1000 draws: offset sigma 0.66 uV, worst 2.0 uV, none over 30 uV;
       ripple median 7.1 uV, worst 7.5 uV, none over 10 uV and every draw
       over the 2 uV stretch.
     - 1000 draws
     - 8.8 s

A 10 s record takes 18.3 CPU s on one core. The mismatch draws use the kit's
mismatch figures for the cap_cmim area term and the sg13_lv NMOS threshold
and mobility, and the OTA input pair only; skew mismatch is not drawn.

The model's ripple reads high: 7.0, 5.3 and 13.2 uV at tt, slow and fast in
the bench, against 3.7 to 4.2 uV in the transistor offset bench at slow. The
model applies the whole boost charge at connect, while the drawn driver
spreads part of it over the window; no row compares the model's ripple with
the transistors, and this difference is open.

The planted circuit fault gainstage_cfb_one_side.patch draws the N-side Cfb
8 by 16 um instead of 8 by 8 um, so the differential gain falls 3.4 dB. The
project's own row model_passband holds the model's gain to the
specification's 38 +/- 1 dB and catches it: 34.79, 34.41 and 34.66 dB at tt,
slow and fast (development runs on a patched copy). model_gain still holds
under the fault (0.013, 0.028 and 0.028 dB), because the model follows the
faulty stage too.
