INTAC chain, baseband bandwidth from four tones
* ==============================================================================
* bw.sp   Baseband -3 dB bandwidth from four tones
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

* 0.5 mV per tone at 5/3, 10/3, 5 and 20/3 kHz, so the 0.6 ms window holds
* whole periods of every tone and of the chopper. Quadratic phases keep the
* crest factor low.
.param a=0.25m
bsigp inp bp v = a*(sin(1.0471976e4*time) + sin(2.0943951e4*time+0.7853982)
+ + sin(3.1415927e4*time+3.1415927) + sin(4.1887902e4*time+7.0685835))
bsign inn bn v = -a*(sin(1.0471976e4*time) + sin(2.0943951e4*time+0.7853982)
+ + sin(3.1415927e4*time+3.1415927) + sin(4.1887902e4*time+7.0685835))

* Default truncation tolerance. The stops that trtol=1 once carried at slow
* are NaNs from the kit's PSP103 model, hit by chance, so any netlist change
* can bring one back; a run that stops writes no record and gives no figure
* (INTAC design notes, section 1).
* 1 pF on each bridge node, as in the offset bench. With the fixture's 10 fF
* the bench at slow stopped with 'timestep too small' at bp at 732.5 us.
.param cbridge=1p
.option method=gear reltol=1e-3 xtrtol=7 klu rshunt=1e12

.control
set num_threads=1

save v(inp) v(inn) v(outap) v(outan) v(outbp) v(outbn)
save v(clk) v(rstn) v(xdut.cha) v(xdut.chb) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.grstn)
tran 100n 1.2m 0 100n
rusage time

* A run that stops early would still linearize to its full length, so the
* records are written only when it reached its end.
let reached = time[length(time) - 1]
if reached < 1.1999e-3
  echo "bw: run stopped at $&reached s"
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
  wrdata bw_edges.dat clk rstn cha chb ph1 ph2 ph3 ph4 grstn
  linearize vin outa outb
  wrdata bw.dat vin outa outb
end
.endc

.end
