INTAC chain, input offset and ripple
* ==============================================================================
* offset.sp   Offset at Vin = 0, then gain from a +1 mV step
* ==============================================================================

.param vdd=1.2
* The analog supply and the bridge start at full value from the operating
* point, with RSTN low; the digital supply starts at half its value and
* ramps to full over 2 us (the chain bench ramps every supply from 0 V,
* because this start does not converge in the transistor view at slow). The
* precharge quarter then sets the Cin plates, and the path capacitors keep
* their stated start values.
.param trst=5.6u rampfrom=1 rampdfrom=1 tramp=2u icshift=-3m
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include include/chain_blocks.sp
.include include/chain_fixture.sp
.include include/dut_cosim.sp
.include include/chain_start.sp

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Vin = 0 until tstep, then +1 mV over a 1 us edge. GRSTN rises at 17.5 us,
* so chopping periods start at 17.5 us + k 20 us, and tstep is the boundary
* k = 21. The Vin = 0 window is the 10 periods before it. Earlier windows
* failed the halves check at slow, -40 C, because the path capacitors start
* several uV (input-referred) off and settle by only 0.8 a period there. The
* record ends 6 periods after the step, at 557.5 us. meas/figures.py holds
* the same two times.
.param tstep=437.5u
vsigp inp bp pwl(0 0 {tstep} 0 {tstep+1u} 0.5m)
vsign inn bn pwl(0 0 {tstep} 0 {tstep+1u} -0.5m)

* Under reltol 1e-3 with 10 fF on the bridge nodes one or two of the 16
* samples stopped with 'timestep too small' at a clock edge, and 3e-4 or 1 pF
* alone each left one stop (design notes). Together they run every sample.
.param cbridge=1p
.option method=gear reltol=3e-4 xtrtol=7 klu rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(outap) v(outan) v(outbp) v(outbn)
save v(clk) v(rstn) v(xdut.cha) v(xdut.chb) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.grstn)
tran 50n 557.5u 0 100n
rusage time

* A run that stops early would still linearize to its full length, so the
* records are written only when it reached its end.
let reached = time[length(time) - 1]
if reached < 557.49u
  echo "offset: run stopped at $&reached s"
else
  let cha = v(xdut.cha)
  let chb = v(xdut.chb)
  let ph1 = v(xdut.ph1)
  let ph2 = v(xdut.ph2)
  let ph3 = v(xdut.ph3)
  let ph4 = v(xdut.ph4)
  let grstn = v(xdut.grstn)
  wrdata offset_edges.dat clk rstn cha chb ph1 ph2 ph3 ph4 grstn
  let outa = v(outap) - v(outan)
  let outb = v(outbp) - v(outbn)
  linearize outa outb
  wrdata offset.dat outa outb
end
.endc

.end
