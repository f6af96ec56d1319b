// ============================================================================
// intac_clkgen.sv : chopper and demodulator phase generator
// ============================================================================
//
// Half periods of CLK are counted from the rising edge that starts h0, so
// h0 and h2 begin on rising edges and h1 and h3 on falling edges.
//
//   quarter      1     2     3     4
//   gray        00    01    11    10
//   chopper      A     A     B     B
//   phase      PH1   PH2   PH3   PH4   high from the falling edge that
//                                      starts h1 to the rising edge that
//                                      starts the next h0
//
// Start-up, counted in rising edges after RSTN has been seen high:
//
//   edge  0    first synchroniser stage sets
//   edge  1    second stage sets
//   edge  2    precharge quarter begins (CHA and CHB high, GRSTN low)
//   edge  4    GRSTN rises, CHB opens, quarter 1 begins
//   fall  4.5  PH1 rises
//
// A demodulator phase is the AND of a rising-edge and a falling-edge copy of
// the Gray count. The two copies change on opposite edges and one bit at a
// time, so the decode is free of glitches without a delay chain.
//
// The state machine and the output stage are separate modules, because the
// co-simulation view runs the state machine in Icarus and keeps the output
// stage as transistors. The kit's Verilog delay cell has no delay.

module intac_clkgen (
    input  logic CLK,
    input  logic RSTN,
    output logic CHA,
    output logic CHB,
    output logic PH1,
    output logic PH2,
    output logic PH3,
    output logic PH4,
    output logic GRSTN
);

    logic chop_a, chop_b, phase_1, phase_2, phase_3, phase_4, running;

    intac_clkgen_core u_core (
        .CLK     (CLK),
        .RSTN    (RSTN),
        .CHOP_A  (chop_a),
        .CHOP_B  (chop_b),
        .PHASE_1 (phase_1),
        .PHASE_2 (phase_2),
        .PHASE_3 (phase_3),
        .PHASE_4 (phase_4),
        .RUNNING (running)
    );

    intac_clkgen_out u_out (
        .CHOP_A  (chop_a),
        .CHOP_B  (chop_b),
        .PHASE_1 (phase_1),
        .PHASE_2 (phase_2),
        .PHASE_3 (phase_3),
        .PHASE_4 (phase_4),
        .RUNNING (running),
        .CHA     (CHA),
        .CHB     (CHB),
        .PH1     (PH1),
        .PH2     (PH2),
        .PH3     (PH3),
        .PH4     (PH4),
        .GRSTN   (GRSTN)
    );

endmodule

// ============================================================================
// State machine
// ============================================================================

module intac_clkgen_core (
    input  logic CLK,
    input  logic RSTN,
    output logic CHOP_A,
    output logic CHOP_B,
    output logic PHASE_1,
    output logic PHASE_2,
    output logic PHASE_3,
    output logic PHASE_4,
    output logic RUNNING
);

    // ------------------------------------------------------------------------
    // Clock input buffer
    // ------------------------------------------------------------------------

    // The CLK port drives one gate, and every flip-flop gets the buffer's
    // sharp edge whatever the edge at the port.
    logic clock;

    (* keep, dont_touch = "true" *)
    sg13g2_buf_4 u_clock_buffer (.A(CLK), .X(clock));

    // ------------------------------------------------------------------------
    // Reset release synchroniser
    // ------------------------------------------------------------------------

    logic sync_first, sync_done;

    always_ff @(posedge clock or negedge RSTN)
        if (!RSTN) begin
            sync_first <= 1'b0;
            sync_done  <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            sync_done  <= sync_first;
        end

    // ------------------------------------------------------------------------
    // Rising-edge sequencer
    // ------------------------------------------------------------------------

    logic       second_half, running, chop_a, chop_b;
    logic [1:0] gray_rise;
    logic       started, advance;
    logic [1:0] gray_next;

    assign started   = chop_a | chop_b;
    assign advance   = running & second_half;
    assign gray_next = advance ? {gray_rise[0], ~gray_rise[1]} : gray_rise;

    always_ff @(posedge clock or negedge RSTN)
        if (!RSTN) begin
            second_half <= 1'b0;
            running     <= 1'b0;
            chop_a      <= 1'b0;
            chop_b      <= 1'b0;
            gray_rise   <= 2'b00;
        end else begin
            second_half <= started & ~second_half;
            running     <= running | (started & second_half);
            gray_rise   <= gray_next;
            chop_a      <= running ? ~gray_next[1] : sync_done;
            chop_b      <= running ?  gray_next[1] : sync_done & ~second_half;
        end

    // ------------------------------------------------------------------------
    // Falling-edge copy
    // ------------------------------------------------------------------------

    // Held at the quarter 4 code until the sequencer runs, so no phase
    // decodes in reset or in the precharge quarter.
    logic [1:0] gray_fall;

    always_ff @(negedge clock or negedge RSTN)
        if (!RSTN) gray_fall <= 2'b10;
        else       gray_fall <= running ? gray_rise : 2'b10;

    // ------------------------------------------------------------------------
    // Demodulator phases
    // ------------------------------------------------------------------------

    assign PHASE_1 = (gray_rise == 2'b00) & (gray_fall == 2'b00);
    assign PHASE_2 = (gray_rise == 2'b01) & (gray_fall == 2'b01);
    assign PHASE_3 = (gray_rise == 2'b11) & (gray_fall == 2'b11);
    assign PHASE_4 = (gray_rise == 2'b10) & (gray_fall == 2'b10);

    assign CHOP_A  = chop_a;
    assign CHOP_B  = chop_b;
    assign RUNNING = running;

endmodule

// ============================================================================
// Output stage
// ============================================================================

module intac_clkgen_out (
    input  logic CHOP_A,
    input  logic CHOP_B,
    input  logic PHASE_1,
    input  logic PHASE_2,
    input  logic PHASE_3,
    input  logic PHASE_4,
    input  logic RUNNING,
    output logic CHA,
    output logic CHB,
    output logic PH1,
    output logic PH2,
    output logic PH3,
    output logic PH4,
    output logic GRSTN
);

    // ------------------------------------------------------------------------
    // Chopper break-before-make
    // ------------------------------------------------------------------------

    // Four kit delay cells hold back the rising edge only. The falling edge
    // passes straight through the AND, so the state that opens always leads.
    logic [4:0] delay_a, delay_b;

    assign delay_a[0] = CHOP_A;
    assign delay_b[0] = CHOP_B;

    for (genvar stage = 0; stage < 4; stage++) begin : g_delay
        (* keep, dont_touch = "true" *)
        sg13g2_dlygate4sd3_1 u_delay_a (.A(delay_a[stage]), .X(delay_a[stage+1]));
        (* keep, dont_touch = "true" *)
        sg13g2_dlygate4sd3_1 u_delay_b (.A(delay_b[stage]), .X(delay_b[stage+1]));
    end

    (* keep, dont_touch = "true" *)
    sg13g2_and2_1 u_and_a (.A(CHOP_A), .B(delay_a[4]), .X(CHA));
    (* keep, dont_touch = "true" *)
    sg13g2_and2_1 u_and_b (.A(CHOP_B), .B(delay_b[4]), .X(CHB));

    // ------------------------------------------------------------------------
    // Phase and reset drivers
    // ------------------------------------------------------------------------

    (* keep, dont_touch = "true" *)
    sg13g2_buf_1 u_drive_ph1   (.A(PHASE_1), .X(PH1));
    (* keep, dont_touch = "true" *)
    sg13g2_buf_1 u_drive_ph2   (.A(PHASE_2), .X(PH2));
    (* keep, dont_touch = "true" *)
    sg13g2_buf_1 u_drive_ph3   (.A(PHASE_3), .X(PH3));
    (* keep, dont_touch = "true" *)
    sg13g2_buf_1 u_drive_ph4   (.A(PHASE_4), .X(PH4));
    (* keep, dont_touch = "true" *)
    sg13g2_buf_1 u_drive_grstn (.A(RUNNING), .X(GRSTN));

endmodule
