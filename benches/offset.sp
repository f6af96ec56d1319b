INTAC chain, input offset and ripple
* ==============================================================================
* offset.sp   Offset at Vin = 0 and gain from Vin = +1 mV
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
.include ../build/syn/intac_clkgen_cosim.sp
.include ../spice/intac_top.sp

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

* intac_top_cosim opened up, so the second core below can share the phases
xclk  clk rstn cha chb ph1 ph2 ph3 ph4 grstn vddd 0 intac_clkgen_cosim
xdut  inp inn outap outan outbp outbn cha chb ph1 ph2 ph3 ph4 grstn
+     ibias vdda vddd 0 intac_core

.param icp={vdd/2} icn={vdd/2}
.ic v(xdut.cinp)={vdd/2} v(xdut.cinn)={vdd/2}
.ic v(xdut.xgain.gp)={vdd/2} v(xdut.xgain.gn)={vdd/2}
.ic v(xdut.xdemod.cp1)={icp} v(outap)={icp}
.ic v(xdut.xdemod.cp3)={icp} v(outan)={icp}
.ic v(xdut.xdemod.cn1)={icn} v(outbn)={icn}
.ic v(xdut.xdemod.cn3)={icn} v(outbp)={icn}

* ------------------------------------------------------------------------------
* Second device for the gain
* ------------------------------------------------------------------------------

* xdut sees Vin = 0 and xstep, a second core on the same phases, sees
* Vin = +1 mV. The co-simulated clock generator neither restarts after a
* reset nor runs twice in one deck, so the two records share one run and one
* clock generator. xstep carries its own mismatch, so the gain it gives
* differs from xdut's by the gain mismatch of two cores (about 0.1%), and its
* own offset enters the gain as (offset difference) / 1 mV. xstep has its own
* bridge, bias current and loads, and starts its path capacitors at a
* nominal chain gain of 80 (80 x 1 mV / 2 = 40 mV), so both records settle
* alike. The phase lines carry the second core's load as well.
rarm5 exc bp2 2k
rarm6 bp2 0   2k
rarm7 exc bn2 2k
rarm8 bn2 0   2k
cwirp2 bp2 0 10f
cwirn2 bn2 0 10f
cpadp2 inp2 0 1p
cpadn2 inn2 0 1p
ibias2 vdda ibias2 5u
xlap2 outap2 0 cap_cmim w=25.8e-6 l=25.8e-6
xlan2 outan2 0 cap_cmim w=25.8e-6 l=25.8e-6
xlbp2 outbp2 0 cap_cmim w=25.8e-6 l=25.8e-6
xlbn2 outbn2 0 cap_cmim w=25.8e-6 l=25.8e-6
xstep inp2 inn2 outap2 outan2 outbp2 outbn2 cha chb ph1 ph2 ph3 ph4 grstn
+     ibias2 vdda vddd 0 intac_core

.ic v(xstep.cinp)={vdd/2} v(xstep.cinn)={vdd/2}
.ic v(xstep.xgain.gp)={vdd/2} v(xstep.xgain.gn)={vdd/2}
.ic v(xstep.xdemod.cp1)={icp+40m} v(outap2)={icp+40m}
.ic v(xstep.xdemod.cp3)={icp-40m} v(outan2)={icp-40m}
.ic v(xstep.xdemod.cn1)={icn-40m} v(outbn2)={icn-40m}
.ic v(xstep.xdemod.cn3)={icn+40m} v(outbp2)={icn+40m}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vsigp  inp  bp  0
vsign  inn  bn  0
vsigp2 inp2 bp2 0.5m
vsign2 inn2 bn2 -0.5m

.option method=gear reltol=1e-3 xtrtol=7 klu rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(outap) v(outan) v(outbp) v(outbn) v(outap2) v(outan2) v(outbp2) v(outbn2)
save v(clk) v(rstn) v(cha) v(chb) v(ph1) v(ph2) v(ph3) v(ph4) v(grstn)
tran 50n 0.46m 0 100n
rusage time

* A run that stops early would still linearize to its full length, so the
* records are written only when it reached its end.
let reached = time[length(time) - 1]
if reached < 0.4599e-3
  echo "offset: run stopped at $&reached s"
else
  wrdata offset_zero_edges.dat clk rstn cha chb ph1 ph2 ph3 ph4 grstn
  wrdata offset_step_edges.dat clk rstn cha chb ph1 ph2 ph3 ph4 grstn
  let outa = v(outap) - v(outan)
  let outb = v(outbp) - v(outbn)
  let outa2 = v(outap2) - v(outan2)
  let outb2 = v(outbp2) - v(outbn2)
  linearize outa outb outa2 outb2
  wrdata offset_zero.dat outa outb
  let outa = outa2
  let outb = outb2
  wrdata offset_step.dat outa outb
end
.endc

.end
