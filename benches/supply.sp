INTAC chain, supply current after a supply ramp
* ==============================================================================
* supply.sp   Supply current, all supply pins and IBIAS
* ==============================================================================

.param vdd=1.2
.param trst=25.6u rampfrom=0 rampdfrom=0 tramp=20u
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include include/chain_blocks.sp
.include include/chain_fixture.sp
.include include/dut_transistor.sp

vsigp inp bp 0
vsign inn bn 0

* 1 Tohm on every node carries the solver through the chopper drivers'
* bootstrap edges, as in the chain bench.
* Run at tt alone, where reltol 1e-3 gives the chain's edges and gain.
.option method=gear reltol=1e-3 rshunt=1e12 klu

.control
set num_threads=1
save vvdda#branch vvddd#branch
save v(clk) v(rstn) v(xdut.cha) v(xdut.chb) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.grstn)
tran 50n 0.12m 0 100n
rusage time
meas tran ia avg vvdda#branch from=0.06m to=0.12m
meas tran id avg vvddd#branch from=0.06m to=0.12m
let idd = -1e6 * (ia + id)
echo "idd_ua = $&idd"

* The edge record is written only when the run reached its end, so the post
* step refuses a run that stopped early.
let reached = time[length(time) - 1]
if reached < 0.1199e-3
  echo "supply: run stopped at $&reached s"
else
  set wr_singlescale
  set wr_vecnames
  let cha = v(xdut.cha)
  let chb = v(xdut.chb)
  let ph1 = v(xdut.ph1)
  let ph2 = v(xdut.ph2)
  let ph3 = v(xdut.ph3)
  let ph4 = v(xdut.ph4)
  let grstn = v(xdut.grstn)
  wrdata supply_edges.dat clk rstn cha chb ph1 ph2 ph3 ph4 grstn
end
.endc

.end
