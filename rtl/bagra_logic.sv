// bagra_logic: the digital part of bagra: thermometer encoder and enable path.
// The test-mode controller and the scan port come later: for now en_analog follows en and
// scan_out is held at 0, and test_mode, test_start, scan_clk and scan_en are not used.
// The clock is not gated yet.
module bagra_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        test_mode,
    input  logic        test_start,
    input  logic        scan_clk,
    input  logic        scan_en,
    input  logic [31:1] therm,
    output logic [4:0]  d,
    output logic        en_analog,
    output logic        scan_out
);

    bagra_encoder u_encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .t     (therm),
        .d     (d)
    );

    assign en_analog = en;
    assign scan_out  = 1'b0;

endmodule
