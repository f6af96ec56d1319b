INTAC chain, input offset and ripple
* ==============================================================================
* offset.sp   Offset at Vin = 0 and gain from Vin = +1 mV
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
.include include/dut_cosim.sp
.include include/chain_start.sp

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Two records from reset: Vin = 0, then Vin = +1 mV. The second starts its path
* capacitors at a nominal chain gain of 80 (icd = 80 x 1 mV / 2), so both settle alike.
.param vsig=0
vsigp inp bp {vsig/2}
vsign inn bn {-vsig/2}

.option method=gear reltol=1e-3 xtrtol=7 klu rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames


* A run that stops early would still linearize to its full length, so the
* records are written only when it reached its end.

* Vin = 0
reset
save v(outap) v(outan) v(outbp) v(outbn)
save v(clk) v(rstn) v(xdut.cha) v(xdut.chb) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.grstn)
tran 50n 0.5m 0 100n
rusage time
let reached = time[length(time) - 1]
if reached < 0.4999e-3
  echo "offset: offset_zero run stopped at $&reached s"
else
  let outa = v(outap) - v(outan)
  let outb = v(outbp) - v(outbn)
  let cha = v(xdut.cha)
  let chb = v(xdut.chb)
  let ph1 = v(xdut.ph1)
  let ph2 = v(xdut.ph2)
  let ph3 = v(xdut.ph3)
  let ph4 = v(xdut.ph4)
  let grstn = v(xdut.grstn)
  wrdata offset_zero_edges.dat clk rstn cha chb ph1 ph2 ph3 ph4 grstn
  linearize outa outb
  wrdata offset_zero.dat outa outb
end

* Vin = +1 mV
alterparam vsig = 1m
alterparam icd = 40m
reset
save v(outap) v(outan) v(outbp) v(outbn)
save v(clk) v(rstn) v(xdut.cha) v(xdut.chb) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.grstn)
tran 50n 0.5m 0 100n
rusage time
let reached = time[length(time) - 1]
if reached < 0.4999e-3
  echo "offset: offset_step run stopped at $&reached s"
else
  let outa = v(outap) - v(outan)
  let outb = v(outbp) - v(outbn)
  let cha = v(xdut.cha)
  let chb = v(xdut.chb)
  let ph1 = v(xdut.ph1)
  let ph2 = v(xdut.ph2)
  let ph3 = v(xdut.ph3)
  let ph4 = v(xdut.ph4)
  let grstn = v(xdut.grstn)
  wrdata offset_step_edges.dat clk rstn cha chb ph1 ph2 ph3 ph4 grstn
  linearize outa outb
  wrdata offset_step.dat outa outb
end
.endc

.end
