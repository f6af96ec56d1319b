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
     - Not kept. The decode pulse stands in signoff/pending.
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
     - Not found. The failure sits on the CLK breakpoint itself, before any
       cell output moves, and ngspice names the bridge node although
       nothing near it moves at that instant. The clock generator alone
       keeps every edge at slow (clkview).
     - Open, listed under gain_200hz. Recorded attempts, each a chain run
       at slow to 70 or 100 us (scratch decks): no node shunt, a 1 Gohm
       shunt, klu, abstol=1e-10, vntol=1e-5, gmin=1e-11 and chgtol=1e-16
       (each still stopped, most at 67.5 us); itl4=100 (from the digital
       ramp, 0.88 us); trtol=1 (77.5 us);
       the bridge signal in series with the lower arms and 10 ohm to the
       pins (67.5 us); 1 pF on CLK and RSTN (stopped in the ramp); 1 fF of
       wire on every internal net of the kit cells (67.5 us); a clock
       without breakpoints, a tanh of a sine (6.2 us). The chain bench
       refuses a record whose start values were lost.

   * - The loops bench at slow gave no crossover (CI run of c07571d).
     - Its operating point failed gmin and source stepping, and ngspice's
       transient operating point left the replica loop at a third of its
       value and the OTA outputs at the rail.
     - A .nodeset hint near the settled replica loop (VG 0.7 V, rd 0.82 V):
       source stepping then converges at every corner and the margins are
       99 to 106 deg (OTA) and 79 to 82 deg (CMFB), as before.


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

The records are now 0.5 ms for chain (fit over 0.25 to 0.5 ms), 0.3 ms for
supply (average over 0.1 to 0.3 ms), 0.46 ms for offset with two cores
(last 10 periods), 1.6 ms for bw and 1.2 ms for powerup. The CI run of
c07571d summed about 196 CPU minutes of analysis time without its chain at tt,
which stopped at once, and the fast chain that was still running; with them
(about 26 and 38 minutes) one CI run costs about 235 to 260 CPU minutes.
That is over the 200 minutes that the CPU budget allows (review finding T6),
and close to the 240 that 120 minutes on two cores allow. trtol=1, which the
transistor view needs at fast and the co-simulation view at slow, is the
largest new cost; the sixteen offset samples, each of two cores, are still
the largest share.

3 Open items
============

The items below that a row or part of the specification covers stand in
signoff/pending; the others are weaknesses found here that no row judges yet.

* Slow corner on transistors. The transistor-view chain stops at a CLK edge
  at slow (section 1), so gain_200hz has no figure there. The co-simulated
  benches at slow need trtol=1 (bw, powerup); the offset bench runs at the
  default, and 5 of its 16 samples stopped with 'timestep too small' in the
  CI run of c07571d, so offset and ripple stay listed.
* Start-up of the reset state (no row). From a cold start the OTA inputs
  leave reset 73 to 105 mV above VCM, because the CMFB averager lags the
  outputs during the ramp, and the DC feedback element's gate needs about
  0.6 ms at tt to settle (startup bench). The powerup row at slow is met
  regardless. A reset that sets the OTA inputs to VCM without loading VCM,
  and a start for the replica loop that does not step VCM, are still to be
  designed.
* Oxide. The drive bench reads 1.38 to 1.41 vdd, set by the switches' gate
  against their bulk at VSS. The switches need their own isolated p-well with
  the bulk at the channel, and the driver's bottom-plate dips (50 to 100 mV)
  must go.
* The chopper keeps the first-cut driver, because the lean driver at the
  chopper's sizes stopped every chain run with 'timestep too small'.
* A reset asserted mid-run can pulse one demodulator phase in the gate
  netlist (clkgen bench).
* The CPU budget of CI (section 2).
* The transistor view of the clock generator depends on reltol=1e-4 to give
  the right edges, and on trtol=1 at fast in the chain. The cause within the
  flip-flops' netlist was not found.
