* ==============================================================================
* dut_cosim.sp   intac_top with the co-simulated clock generator
* ==============================================================================

* Same blocks and node names as intac_top, so the chain benches' probes and
* start values serve both views. The state machine runs in Icarus and the
* output stage stays the kit cells' transistors.
.include ../../build/syn/intac_clkgen_cosim.sp
.include ../../spice/intac_top.sp

.subckt intac_top_cosim INP INN OUTAP OUTAN OUTBP OUTBN CLK RSTN IBIAS VDDA VDDD VSS
xclkgen  CLK RSTN CHA CHB PH1 PH2 PH3 PH4 GRSTN VDDD VSS   intac_clkgen_cosim
xcore    INP INN OUTAP OUTAN OUTBP OUTBN CHA CHB PH1 PH2 PH3 PH4 GRSTN
+        IBIAS VDDA VDDD VSS                               intac_core
.ends intac_top_cosim

xdut inp inn outap outan outbp outbn clk rstn ibias vdda vddd 0 intac_top_cosim
