* clkview : clock generator transistor view from reset
* ============================================================================
* clkview.sp : clock generator transistor view from reset
* ============================================================================

.param vdd = 1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../build/syn/intac_clkgen.sp

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------

* CLK rises at 1.25 us + k 2.5 us. RSTN rises at 5.6 us, between two edges,
* so the first rising edge after release is at 6.25 us. With edges of 5 ns
* or slower the transistor view stops with 'timestep too small' while an
* input ramps, so both sources switch in 100 ps.
vddd    vddd     0        {vdd}
vclk    clk_src  0        pulse(0 {vdd} 1.25u 100p 100p 1.2499u 2.5u)
rclk    clk_src  clk      50

* ngspice's pulse source loses the breakpoint at the end of some rises, and
* a step across such an edge throws the flip-flops' clock nodes far out. This
* source carries no current and only adds a breakpoint 50 ps into every edge,
* as in the chain benches. Without it, reltol 1e-3 put 14 edges off the
* phase table at tt; with it, none at any corner.
vclkmark  clkmark  0      pulse(0 0 {1.25u+50p} 100p 100p 1.2499u 2.5u)
vrstn   rstn_src 0        pwl(0 0 5.6u 0 5.6001u {vdd})
rrstn   rstn_src rstn     50

xdut    clk rstn cha chb ph1 ph2 ph3 ph4 grstn vddd 0 intac_clkgen

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* driver inputs and their wires
cl_cha    cha    0  50f
cl_chb    chb    0  50f
cl_ph1    ph1    0  20f
cl_ph2    ph2    0  20f
cl_ph3    ph3    0  20f
cl_ph4    ph4    0  20f
cl_grstn  grstn  0  20f

* The operating point at slow (-40 C) ends in NaN unless every node has a
* shunt. The 10 Gohm shunts draw 0.1 nA a node and move no edge.
.option method=gear reltol=1e-3 rshunt=1e10

.control
set num_threads=1
save clk rstn cha chb ph1 ph2 ph3 ph4 grstn
tran 0.25n 100u 0 100n
rusage time

* An aborted run would still linearize to the full length, so the record
* is written only when the run reached its end.
let reached = time[length(time) - 1]
if reached < 99.99u
  echo "clkview: run stopped at $&reached s"
else
  linearize clk rstn cha chb ph1 ph2 ph3 ph4 grstn
  set wr_singlescale
  set wr_vecnames
  wrdata clkview.dat clk rstn cha chb ph1 ph2 ph3 ph4 grstn
end
.endc

.end
