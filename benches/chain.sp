INTAC chain, 200 Hz full-scale sine
* ==============================================================================
* chain.sp   Whole chain gain at 200 Hz, 5 mV peak
* ==============================================================================

.param vdd=1.2
* Every supply and the bridge ramp from 0 V over 2 us with RSTN low, as on a
* chip: the operating point with the clock generator's flip-flops at full
* supply ends in NaN at slow, -40 C, and a digital supply ramped alone below
* the bridge common mode stopped runs at tt with 'timestep too small' in the
* ramp (the drivers' wells below their sources). The precharge quarter then
* sets the Cin plates, and the path capacitors keep their stated start values.
.param trst=5.6u rampfrom=0 rampdfrom=0 tramp=2u icshift=0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include include/chain_blocks.sp
.include include/chain_fixture.sp
.include include/dut_transistor.sp
.include include/chain_start.sp

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* The sine starts at 0 V, where its slope is steepest, so the fit over a
* short window rests on the slope rather than on the curvature near a peak.
* Each path capacitor starts at the lag of the settled output when the first
* path connects, about 20 us after t = 0: -0.05 of the 0.4 V full-scale
* output for a 60 us baseband time constant, -20 mV across a pair, so icd is
* -10 mV. Started at the lag at t = 0 (-15 mV), the start transient moved
* the figure by 0.03 dB when the window opened 0.05 ms later.
vsigp inp bp sin(0  2.5m 200)
vsign inn bn sin(0 -2.5m 200)

* A 1 Tohm shunt on every node (1 pA/V) carries the solver through the
* chopper drivers' bootstrap edges. Without it the run stopped at 149 us with
* 'timestep too small' at the bridge node bp.
* KLU is about 13% faster than the default sparse solver on this deck.
.option method=gear reltol=1e-4 rshunt=1e12 klu
.csparam supply={vdd}

.control
set num_threads=1

* one start value serves the .ic lines and the start check below
let icd_start = -10m
alterparam icd = $&icd_start
reset

* reltol 3e-4 above the low supply. Once every clock edge has its breakpoint
* (include/dut_transistor.sp), 1e-3 gave the same edges and the same gain to
* 1 mdB as 1e-4 at tt and fast on the schematic in 40% less CPU, but with the
* extracted demodulator the chain at fast stopped with 'timestep too small'
* at 352.5 us under 1e-3. At 1.08 V the supply ramp under 1e-3 stopped in
* three of four variants (0.41 to 1.55 us), so 1e-4 stays there.
if supply > 1.1
  option reltol=3e-4
end

* Default truncation tolerance at every corner. trtol=1 was set at fast when
* a 0.6 ms record lost CHA edges from 517 us; the 0.5 ms record keeps every
* edge without it, and the edge check refuses any record that loses one.

save v(inp) v(inn) v(outap) v(outan) v(outbp) v(outbn)
save v(clk) v(rstn) v(xdut.cha) v(xdut.chb) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.grstn)
tran 50n 0.4m 0 100n
rusage time

* A run that stops early would still linearize to its full length, so the
* records are written only when it reached its end. They are also refused
* when the operating point lost the stated start values: when it does not
* converge, ngspice falls back to a transient operating point that drops
* every .ic (seen at slow with the digital supply at half its value). Pair A
* starts at 2 icd.
let reached = time[length(time) - 1]
let start_error = abs(v(outap)[0] - v(outan)[0] - 2 * icd_start)
if reached < 0.3999e-3
  echo "chain: run stopped at $&reached s"
else
if start_error > 1m
  echo "chain: the start values were lost, pair A started $&start_error V off"
else
  let vin  = v(inp) - v(inn)
  let outa = v(outap) - v(outan)
  let outb = v(outbp) - v(outbn)
  set wr_singlescale
  set wr_vecnames
  let cha = v(xdut.cha)
  let chb = v(xdut.chb)
  let ph1 = v(xdut.ph1)
  let ph2 = v(xdut.ph2)
  let ph3 = v(xdut.ph3)
  let ph4 = v(xdut.ph4)
  let grstn = v(xdut.grstn)
  wrdata chain_edges.dat clk rstn cha chb ph1 ph2 ph3 ph4 grstn
  linearize vin outa outb
  wrdata chain.dat vin outa outb
end
end
.endc

.end
