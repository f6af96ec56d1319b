INTAC chain, 200 Hz sine after a cold power-up
* ==============================================================================
* powerup.sp   Chain gain after a supply ramp, no start values
* ==============================================================================

.param vdd=1.2
.param trst=25.6u rampfrom=0 rampdfrom=0 tramp=20u
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include include/chain_blocks.sp
.include include/chain_fixture.sp
.include include/dut_cosim.sp

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vsigp inp bp sin(0  2.5m 200)
vsign inn bn sin(0 -2.5m 200)

* Default truncation tolerance, as in bw: the stops that trtol=1 once
* carried at slow are chance hits of a NaN in the kit's PSP103 model, and a
* run that stops writes no record (INTAC design notes, section 1).
.option method=gear reltol=1e-3 xtrtol=7 klu rshunt=1e12

.control
set num_threads=1

save v(inp) v(inn) v(outap) v(outan) v(outbp) v(outbn)
save v(clk) v(rstn) v(xdut.cha) v(xdut.chb) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.grstn)
tran 50n 1.0m 0 100n
rusage time

* A run that stops early would still linearize to its full length, so the
* records are written only when it reached its end.
let reached = time[length(time) - 1]
if reached < 0.9999e-3
  echo "powerup: run stopped at $&reached s"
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
  wrdata powerup_edges.dat clk rstn cha chb ph1 ph2 ph3 ph4 grstn
  linearize vin outa outb
  wrdata powerup.dat vin outa outb
end
.endc

.end
