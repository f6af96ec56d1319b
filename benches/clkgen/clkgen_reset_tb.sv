// ============================================================================
// clkgen_reset_tb.sv : clock generator reset and restart test
// ============================================================================

`timescale 1ns/1ps

module clkgen_reset_tb;

    import intac_phase_table::*;

    localparam realtime CLOCK_START = 2500ns;
    localparam realtime RELEASE     = 6900ns;
    localparam realtime ASSERT_LAG  = 300ns;
    localparam realtime RELEASE_LAG = 900ns;

    `include "clkgen_dut.svh"

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    // CLK starts high and stands still until 2.5 us, so the reset at time 0
    // must act without a clock edge. It then falls at 2.5 us + k 2.5 us.
    initial begin
        CLK <= 1'b1;
        #(CLOCK_START);
        forever begin
            CLK = ~CLK;
            #(HALF_PERIOD);
        end
    end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    // Wait for a given half period after the anchor edge, then for a time
    // that lands between two edges.
    task automatic reach(input int target, input realtime lag);
        wait (monitor.anchored);
        while (monitor.half < target)
            @(monitor.advanced);
        #(lag);
    endtask

    // A check just before the assertion ends the edge count, so that any
    // pulse seen 1 ns later comes from the reset itself.
    task automatic assert_reset(input string where);
        monitor.check({"before ", where});
        RSTN = 1'b0;
        #1ns monitor.check(where, 1'b1);
    endtask

    task automatic release_reset(input int edges_held);
        repeat (edges_held) @(CLK);
        #(RELEASE_LAG) RSTN = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // RSTN is driven low in the NBA region at time 0, after every process of
    // the design waits on its edge, so the asynchronous reset sees it.
    initial begin
        RSTN <= 1'b0;
        #1ns     monitor.check("reset, CLK high and still");
        #1248ns  monitor.check("reset, CLK high and still");
        #1250ns  monitor.check("reset, CLK high and still");

        // release while CLK is high
        #(RELEASE - $realtime) RSTN = 1'b1;

        // reset in each half period of the second chopping period, held for
        // two to five edges so that release falls in either CLK level
        for (int position = 0; position < PERIOD_HALVES; position++) begin
            reach(RUN_HALVES + PERIOD_HALVES + position, ASSERT_LAG);
            assert_reset($sformatf("reset in half period %0d of the period", position));
            release_reset(2 + position % 4);
        end

        // reset in the synchroniser and in the precharge quarter
        reach(1, ASSERT_LAG);
        assert_reset("reset in the synchroniser");
        release_reset(3);

        reach(SYNC_HALVES + 2, ASSERT_LAG);
        assert_reset("reset in the precharge quarter");
        release_reset(2);

        reach(RUN_HALVES + 2 * PERIOD_HALVES, HALF_PERIOD / 2 + 1ns);
        monitor.summary("clkgen_reset_tb");
        $finish;
    end

endmodule
