INTAC chain, baseband bandwidth from six tones
* ==============================================================================
* bw.sp   Baseband -3 dB bandwidth, tones 1 kHz to 6 kHz
* ==============================================================================

.param vdd=1.2
* The analog supply and the bridge start at full value from the operating
* point, with RSTN low; the digital supply starts at half its value and
* ramps to full over 2 us (the chain bench ramps every supply from 0 V,
* because this start does not converge in the transistor view at slow). The
* precharge quarter then sets the Cin plates, and the path capacitors keep
* their stated start values.
.param trst=5.6u rampfrom=1 rampdfrom=0.5 tramp=2u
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

* 0.5 mV per tone, quadratic phases to keep the crest factor low
.param a=0.25m
bsigp inp bp v = a*(sin(6.2831853e3*time) + sin(1.2566371e4*time+0.5235988)
+ + sin(1.8849556e4*time+2.0943951) + sin(2.5132741e4*time+4.712389)
+ + sin(3.1415927e4*time+8.3775804) + sin(3.7699112e4*time+13.089969))
bsign inn bn v = -a*(sin(6.2831853e3*time) + sin(1.2566371e4*time+0.5235988)
+ + sin(1.8849556e4*time+2.0943951) + sin(2.5132741e4*time+4.712389)
+ + sin(3.1415927e4*time+8.3775804) + sin(3.7699112e4*time+13.089969))

* Default truncation tolerance. The stops that trtol=1 once carried at slow
* are NaNs from the kit's PSP103 model, hit by chance, so any netlist change
* can bring one back; a run that stops writes no record and gives no figure
* (doc/design_notes.rst, section 1).
.option method=gear reltol=1e-3 xtrtol=7 klu rshunt=1e12

.control
set num_threads=1

save v(inp) v(inn) v(outap) v(outan) v(outbp) v(outbn)
save v(clk) v(rstn) v(xdut.cha) v(xdut.chb) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.grstn)
tran 100n 1.6m 0 100n
rusage time

* A run that stops early would still linearize to its full length, so the
* records are written only when it reached its end.
let reached = time[length(time) - 1]
if reached < 1.5999e-3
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
