// bagra_logic: the digital part of bagra.
// The encoder turns the comparators' thermometer into d, and with test_mode high the
// test-mode controller measures the wake-up time and returns it on the scan port.
// en_analog follows en in normal operation and the controller's enable in test mode.
// Kit clock gates stop the encoder's clock while en and test_mode are both low and the
// controller's clock while test_mode is low, so in power-down only the first gate sees clk.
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

    logic encoder_gate;
    logic encoder_clk;
    logic test_gate;
    logic test_clk;
    logic test_enable;

    // clock gates
    // en and test_mode reach the gates without a synchroniser, because a synchroniser would
    // need the ungated clock in power-down. The cell's latch holds GATE while clk is high.
    // A low rst_n opens both gates, so the synchronous reset reaches every register.
    assign encoder_gate = en | test_mode | ~rst_n;
    assign test_gate    = test_mode | ~rst_n;

    sg13g2_lgcp_1 u_encoder_gate (
        .GCLK (encoder_clk),
        .CLK  (clk),
        .GATE (encoder_gate)
    );

    // The controller's gate takes the encoder's gated clock, so only one gate sees clk in
    // power-down.
    sg13g2_lgcp_1 u_test_gate (
        .GCLK (test_clk),
        .CLK  (encoder_clk),
        .GATE (test_gate)
    );

    bagra_encoder u_encoder (
        .clk   (encoder_clk),
        .rst_n (rst_n),
        .t     (therm),
        .d     (d)
    );

    bagra_testmode u_testmode (
        .clk        (test_clk),
        .rst_n      (rst_n),
        .test_mode  (test_mode),
        .test_start (test_start),
        .scan_clk   (scan_clk),
        .scan_en    (scan_en),
        .d          (d),
        .enable     (test_enable),
        .scan_out   (scan_out)
    );

    // enable mux
    assign en_analog = test_mode ? test_enable : en;

endmodule
