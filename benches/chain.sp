INTAC chain, 200 Hz full-scale sine
* ==============================================================================
* chain.sp   Whole chain gain at 200 Hz, 5 mV peak
* ==============================================================================

.param vdd=1.2
* The supplies ramp from 0 V over 2 us with RSTN low, because the operating
* point of the whole chain at full supply ends in NaN at slow, -40 C. The
* precharge quarter then sets the Cin plates, and the path capacitors keep
* their stated start values.
.param trst=5.6u rampfrom=0 tramp=2u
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

* The sine starts at its +5 mV peak, where the filtered output of a settled
* chain is nearest its DC value, and the path capacitors start there (icd is
* a nominal gain of 80 times 5 mV over 2). Started at zero, the 0.3 ms
* baseband tail at slow reads more than 1 dB high in a short window.
vsigp inp bp sin(0  2.5m 200 0 0 90)
vsign inn bn sin(0 -2.5m 200 0 0 90)

* A 1 Tohm shunt on every node (1 pA/V) carries the solver through the
* chopper drivers' bootstrap edges. Without it the run stopped at 149 us with
* 'timestep too small' at the bridge node bp.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1

alterparam icd = 200m
reset

save v(inp) v(inn) v(outap) v(outan) v(outbp) v(outbn)
save v(clk) v(rstn) v(xdut.cha) v(xdut.chb) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.grstn)
tran 50n 0.6m 0 100n
rusage time

* A run that stops early would still linearize to its full length, so the
* records are written only when it reached its end.
let reached = time[length(time) - 1]
if reached < 0.5999e-3
  echo "chain: run stopped at $&reached s"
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
.endc

.end
