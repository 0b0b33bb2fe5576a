// bagra_testmode: wake-up measurement and scan port of bagra.
// A rising edge on test_start holds the converter in power-down for 64 cycles, enables it and
// watches d until eight codes in a row span at most one code with none of them at 0 or 31.
// The count from the enable edge to the first of those eight, the last of the eight and a
// time-out flag are held as a 14-bit word, the converter is powered down again, and the
// tester shifts the word out MSB first on scan_out. test_start, scan_clk and scan_en are
// sampled by two-flop synchronisers, so the whole block runs on clk.
module bagra_testmode (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  logic       test_start,
    input  logic       scan_clk,
    input  logic       scan_en,
    input  logic [4:0] d,
    output logic       enable,
    output logic       scan_out
);

    localparam int WAIT_CYCLES = 64;
    localparam int WINDOW = 8;
    localparam logic [4:0] CODE_MAX = 5'd31;

    // synchronisers, the third flop keeps the last synchronised value for the edge
    logic [2:0] start_sync;
    logic [2:0] scan_clk_sync;
    logic [2:0] scan_en_sync;
    logic       start_rise;
    logic       scan_clk_rise;
    logic       scan_en_rise;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            start_sync    <= '0;
            scan_clk_sync <= '0;
            scan_en_sync  <= '0;
        end else begin
            start_sync    <= {start_sync[1:0], test_start};
            scan_clk_sync <= {scan_clk_sync[1:0], scan_clk};
            scan_en_sync  <= {scan_en_sync[1:0], scan_en};
        end
    end

    assign start_rise    = start_sync[1] & ~start_sync[2];
    assign scan_clk_rise = scan_clk_sync[1] & ~scan_clk_sync[2];
    assign scan_en_rise  = scan_en_sync[1] & ~scan_en_sync[2];

    // settle window
    // The cycle counter is preset to -7 at the enable edge, so during the measurement it
    // holds the count n of the window whose last code is on d, and it stays negative until
    // eight codes have arrived.
    logic [8:0] cycles;
    logic [4:0] code;
    logic [WINDOW-2:0][4:0] history;
    logic       near;
    logic       below;
    logic       above;
    logic       settled;
    logic       timed_out;

    // d toggles all the time in normal operation, so it reaches the window logic only in
    // test mode, to keep that logic still.
    assign code = test_mode ? d : '0;

    always_comb begin
        near  = (code != '0) && (code != CODE_MAX);
        below = 1'b0;
        above = 1'b0;
        for (int k = 0; k < WINDOW - 1; k++) begin
            if (history[k] == '0 || history[k] == CODE_MAX) near = 1'b0;
            if (history[k] == code - 5'd1) below = 1'b1;
            else if (history[k] == code + 5'd1) above = 1'b1;
            else if (history[k] != code) near = 1'b0;
        end
    end

    assign settled   = !cycles[8] && near && !(below && above);
    assign timed_out = cycles == 9'd255;

    // measurement sequence
    logic        waiting;
    logic [13:0] word;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            waiting <= 1'b0;
            enable  <= 1'b0;
            cycles  <= '0;
            word    <= '0;
            history <= '0;
        end else if (waiting) begin
            cycles <= cycles + 9'd1;
            if (cycles == 9'(WAIT_CYCLES - 1)) begin
                waiting <= 1'b0;
                enable  <= 1'b1;
                cycles  <= -9'(WINDOW - 1);
            end
        end else if (enable) begin
            cycles  <= cycles + 9'd1;
            history <= {history[WINDOW-3:0], code};
            if (settled || timed_out) begin
                enable <= 1'b0;
                word   <= {!settled, code, cycles[7:0]};
            end
        end else if (start_rise && test_mode) begin
            waiting <= 1'b1;
            cycles  <= '0;
        end
    end

    // scan shift register, its top bit is scan_out
    logic [13:0] shift;

    always_ff @(posedge clk) begin
        if (!rst_n || !scan_en_sync[1]) shift <= '0;
        else if (scan_en_rise)          shift <= word;
        else if (scan_clk_rise)         shift <= {shift[12:0], 1'b0};
    end

    assign scan_out = shift[13];

endmodule
