* ==============================================================================
* dut_transistor.sp   intac_top with the clock generator as transistors
* ==============================================================================

.include ../../build/syn/intac_clkgen.sp
.include ../../spice/intac_top.sp

xdut inp inn outap outan outbp outbn clk rstn ibias vdda vddd 0 intac_top
