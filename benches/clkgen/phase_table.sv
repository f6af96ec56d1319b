// ============================================================================
// phase_table.sv : reference model of the clock generator phase table
// ============================================================================

`timescale 1ns/1ps

package intac_phase_table;

    // ------------------------------------------------------------------------
    // Bench clock and start-up
    // ------------------------------------------------------------------------

    localparam realtime HALF_PERIOD    = 1250ns;
    localparam int      SYNC_HALVES    = 4;     // two rising edges of the release synchroniser
    localparam int      QUARTER_HALVES = 4;
    localparam int      PERIOD_HALVES  = 4 * QUARTER_HALVES;
    localparam int      RUN_HALVES     = SYNC_HALVES + QUARTER_HALVES;

    // ------------------------------------------------------------------------
    // Expected outputs
    // ------------------------------------------------------------------------

    // Bits are {CHA, CHB, PH1, PH2, PH3, PH4, GRSTN}. The half period index
    // counts CLK edges from the first rising edge after RSTN is seen high,
    // so index 0 is that edge's half period.
    function automatic logic [6:0] expected(input bit anchored, input int half);
        logic [1:0] chopper;
        logic [3:0] phase;
        int         since_run, quarter, offset;

        if (!anchored || half < SYNC_HALVES)
            return 7'b00_0000_0;

        if (half < RUN_HALVES)
            return 7'b11_0000_0;

        since_run = half - RUN_HALVES;
        quarter   = (since_run / QUARTER_HALVES) % 4;
        offset    = since_run % QUARTER_HALVES;

        // quarter        chopper   phase over h1 to h3
        case (quarter)
            0:       begin chopper = 2'b10; phase = 4'b1000; end
            1:       begin chopper = 2'b10; phase = 4'b0100; end
            2:       begin chopper = 2'b01; phase = 4'b0010; end
            default: begin chopper = 2'b01; phase = 4'b0001; end
        endcase

        if (offset == 0)
            phase = 4'b0000;

        return {chopper, phase, 1'b1};
    endfunction

    function automatic string output_name(input int bit_index);
        case (bit_index)
            6:       return "CHA";
            5:       return "CHB";
            4:       return "PH1";
            3:       return "PH2";
            2:       return "PH3";
            1:       return "PH4";
            default: return "GRSTN";
        endcase
    endfunction

    function automatic string describe(input logic [6:0] outputs);
        return $sformatf("CHA %b CHB %b PH %b%b%b%b GRSTN %b",
                         outputs[6], outputs[5], outputs[4], outputs[3],
                         outputs[2], outputs[1], outputs[0]);
    endfunction

endpackage
