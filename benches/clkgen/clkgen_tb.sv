// ============================================================================
// clkgen_tb.sv : self-checking phase table bench
// ============================================================================

`timescale 1ns/1ps

module clkgen_tb;

    import intac_phase_table::*;

    parameter int PERIODS = 24;

    localparam realtime RELEASE = 5600ns;

    `include "clkgen_dut.svh"

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    // CLK rises at 1.25 us + k 2.5 us
    initial CLK <= 1'b0;
    always #(HALF_PERIOD) CLK = ~CLK;

    // ------------------------------------------------------------------------
    // Reset and run
    // ------------------------------------------------------------------------

    // RSTN is driven low in the NBA region at time 0, after every process of
    // the design waits on its edge, so the asynchronous reset sees it.
    // Release at 5.6 us falls between the edges at 5.0 us and 6.25 us.
    initial begin
        RSTN <= 1'b0;
        #(RELEASE) RSTN = 1'b1;

        wait (monitor.anchored);
        repeat (RUN_HALVES + PERIODS * PERIOD_HALVES) @(CLK);
        #(HALF_PERIOD / 2 + 1ns);

        monitor.summary("clkgen_tb");
        $finish;
    end

endmodule
