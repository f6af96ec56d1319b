INTAC chain, 200 Hz full-scale sine
* ==============================================================================
* chain.sp   Whole chain gain at 200 Hz, 5 mV peak
* ==============================================================================

.param vdd=1.2
.param trst=5.6u rampfrom=1 tramp=1u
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

vsigp inp bp sin(0  2.5m 200)
vsign inn bn sin(0 -2.5m 200)

.option method=gear reltol=1e-4

.control
set num_threads=1

* Start values from the reset operating point. A plain op of the whole chain
* does not converge with the path capacitors floating, so the operating point
* is taken from a short transient that holds them at their start values.
tran 1n 2n
let lineop = v(xdut.xcore.op)[0]
let lineon = v(xdut.xcore.on)[0]
alterparam icp = $&lineop
alterparam icn = $&lineon
reset

save v(inp) v(inn) v(outap) v(outan) v(outbp) v(outbn)
save v(clk) v(rstn) v(xdut.cha) v(xdut.chb) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.grstn)
tran 50n 0.9m 0 100n
rusage time

* A run that stops early would still linearize to its full length, so the
* records are written only when it reached its end.
let reached = time[length(time) - 1]
if reached < 0.8999e-3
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
