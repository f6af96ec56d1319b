// ============================================================================
// clkgen_dut.svh : clock generator and its checker, shared by both benches
// ============================================================================

    logic CLK, RSTN;
    wire  CHA, CHB, PH1, PH2, PH3, PH4, GRSTN;

    intac_clkgen dut (
        .CLK   (CLK),
        .RSTN  (RSTN),
        .CHA   (CHA),
        .CHB   (CHB),
        .PH1   (PH1),
        .PH2   (PH2),
        .PH3   (PH3),
        .PH4   (PH4),
        .GRSTN (GRSTN)
    );

    clkgen_checker monitor (
        .CLK     (CLK),
        .RSTN    (RSTN),
        .OUTPUTS ({CHA, CHB, PH1, PH2, PH3, PH4, GRSTN})
    );
