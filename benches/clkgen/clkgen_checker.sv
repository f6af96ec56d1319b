// ============================================================================
// clkgen_checker.sv : clock generator outputs against the phase table
// ============================================================================

`timescale 1ns/1ps

module clkgen_checker (
    input logic       CLK,
    input logic       RSTN,
    input logic [6:0] OUTPUTS
);

    import intac_phase_table::*;

    localparam int REPORTED = 20;

    bit         anchored, armed;
    int         half;
    int         samples, run_samples, mismatches, glitches, overlaps, unknown;
    int         reset_pulses;
    int         rises [7], falls [7];
    logic [6:0] last = 'x;

    initial $timeformat(-9, 3, " ns", 12);

    // ------------------------------------------------------------------------
    // Half period index
    // ------------------------------------------------------------------------

    event advanced;

    always @(posedge CLK or negedge CLK) begin
        if (RSTN !== 1'b1)
            anchored = 1'b0;
        else if (anchored)
            half++;
        else if (CLK === 1'b1) begin
            anchored = 1'b1;
            half     = 0;
        end
        -> advanced;
    end

    always @(negedge RSTN) begin
        anchored = 1'b0;
        armed    = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Comparison
    // ------------------------------------------------------------------------

    task automatic check(input string where, input bit after_reset = 1'b0);
        logic [6:0] want;
        bit         pulse;

        want = (RSTN === 1'b1) ? expected(anchored, half) : 7'b00_0000_0;
        samples++;
        if (anchored && half >= RUN_HALVES)
            run_samples++;

        for (int bit_index = 0; bit_index < 7; bit_index++) begin
            if (OUTPUTS[bit_index] !== want[bit_index])
                mismatches++;
            if (armed && $isunknown(OUTPUTS[bit_index]))
                unknown++;
            pulse = !$isunknown({last[bit_index], OUTPUTS[bit_index]}) &&
                    rises[bit_index] + falls[bit_index] != int'(last[bit_index] != OUTPUTS[bit_index]);
            if (pulse && after_reset)
                reset_pulses++;
            else if (pulse)
                glitches++;
            if (pulse && glitches + reset_pulses <= REPORTED)
                $display("%s %t %s: %s made %0d rising and %0d falling edges, %b to %b",
                         after_reset ? "RESET PULSE" : "GLITCH", $realtime, where,
                         output_name(bit_index), rises[bit_index], falls[bit_index],
                         last[bit_index], OUTPUTS[bit_index]);
            rises[bit_index] = 0;
            falls[bit_index] = 0;
        end
        last = OUTPUTS;

        if (OUTPUTS !== want && mismatches <= REPORTED)
            $display("MISMATCH %t %s half %0d: want %s, got %s", $realtime, where,
                     anchored ? half : -1, describe(want), describe(OUTPUTS));
    endtask

    // ------------------------------------------------------------------------
    // Edges between checks
    // ------------------------------------------------------------------------

    // Each output may change at most once between two checks. While the
    // generator runs, every CLK edge moves one state bit of a decode, so a
    // pulse of zero width in the delay-free cells is a real hazard and fails.
    // An asynchronous reset moves several bits in the same time step, where
    // the order of zero-delay events is arbitrary. Such pulses are printed
    // and counted apart, and the transistor view judges them.
    for (genvar bit_index = 0; bit_index < 7; bit_index++) begin : g_edges
        always @(posedge OUTPUTS[bit_index]) rises[bit_index]++;
        always @(negedge OUTPUTS[bit_index]) falls[bit_index]++;
    end

    // The chopper's break-before-make delay is a few ns in transistors and
    // zero in the cell Verilog, so outputs are sampled in the middle of each
    // CLK half period, where a delay-free model and the circuit agree.
    always @(posedge CLK or negedge CLK) begin
        #(HALF_PERIOD / 2);
        check("sample");
    end

    // ------------------------------------------------------------------------
    // Phase overlap
    // ------------------------------------------------------------------------

    // Judged 1 ps after each change, once the time step has settled. An
    // overlap of zero width shows up as a glitch instead.
    always @(OUTPUTS[4:1]) begin
        #1ps;
        if ($countones(OUTPUTS[4:1]) > 1) begin
            overlaps++;
            if (overlaps <= REPORTED)
                $display("OVERLAP %t: %s", $realtime, describe(OUTPUTS));
        end
    end

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    // Outputs are x until reset is first asserted, then must stay known. Each
    // change is judged 1 ps later, once its time step has settled.
    always @(OUTPUTS or negedge RSTN) begin
        #1ps;
        if (armed)
            for (int bit_index = 0; bit_index < 7; bit_index++)
                if ($isunknown(OUTPUTS[bit_index])) begin
                    unknown++;
                    if (unknown <= REPORTED)
                        $display("UNKNOWN %t: %s", $realtime, describe(OUTPUTS));
                end
    end

    // ------------------------------------------------------------------------
    // Summary
    // ------------------------------------------------------------------------

    task automatic summary(input string bench);
        $display({"SUMMARY %s periods=%0d samples=%0d mismatches=%0d glitches=%0d overlaps=%0d ",
                  "unknown=%0d reset_pulses=%0d"},
                 bench, run_samples / PERIOD_HALVES, samples, mismatches, glitches, overlaps,
                 unknown, reset_pulses);
    endtask

endmodule
