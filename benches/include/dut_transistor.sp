* ==============================================================================
* dut_transistor.sp   intac_top with the clock generator as transistors
* ==============================================================================

.include ../../build/syn/intac_clkgen.sp
.include ../../spice/intac_top.sp

xdut inp inn outap outan outbp outbn clk rstn ibias vdda vddd 0 intac_top

* ------------------------------------------------------------------------------
* Clock edge breakpoints
* ------------------------------------------------------------------------------

* ngspice's pulse source loses the breakpoint at the end of a rise when the
* rise starts where its period arithmetic rounds down (67.5, 77.5, 272.5 and
* 312.5 us for the bench clock). The step after such an edge was then 10 ns
* across the whole rise, and the first Newton iterate threw the flip-flops'
* clock nodes to -11 V, from which the kit's PSP103 reached NaN at slow. This
* zero-volt source only adds a breakpoint 50 ps into every clock edge, so no
* step crosses one. The co-simulated view needs none, because its input
* bridge puts an event on every edge.
vclkmark clkmark 0 pulse(0 0 50p 100p 100p 1.2499u 2.5u)
