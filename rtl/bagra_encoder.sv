// bagra_encoder: thermometer to binary encoder of the 31 comparators of bagra.
//
// Rising edge of clk: the thermometer register captures the latch outputs t[31:1].
// Between the two registers: each bit is corrected by a three-input majority of itself and
// its neighbours (with t[0] = 1 and t[32] = 0 at the ends), the top of the corrected
// thermometer becomes a one-hot word, the one-hot word is encoded in Gray code (so a
// bubble that the majority leaves gives two hot bits whose OR is a code near both), and the
// Gray code is converted to binary. The output register drives d[4:0].
// Latency: two cycles (t sampled at edge n shows on d after edge n + 1).
// The code is the number of comparators whose output is high. Two neighbours swapped at the
// top of the thermometer (the bubble that comparator offsets make) keep that number; a lone
// flipped bit further away is voted away by its neighbours. Synchronous active-low reset of
// both registers.
module bagra_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:1] t,
    output logic [4:0]  d
);

    logic [31:1] t_q;       // thermometer register
    logic [32:0] t_ext;     // t_q with the fixed ends
    logic [32:1] c;         // bubble-corrected thermometer, c[32] = 0
    logic [31:1] hot;       // one-hot: top of the corrected thermometer
    logic [4:0]  gray;
    logic [4:0]  bin;

    always_ff @(posedge clk) begin
        if (!rst_n) t_q <= '0;
        else        t_q <= t;
    end

    assign t_ext = {1'b0, t_q, 1'b1};

    always_comb begin
        for (int k = 1; k <= 31; k++) begin
            c[k] = (t_ext[k-1] & t_ext[k]) | (t_ext[k] & t_ext[k+1]) | (t_ext[k-1] & t_ext[k+1]);
        end
        c[32] = 1'b0;
    end

    always_comb begin
        for (int k = 1; k <= 31; k++) begin
            hot[k] = c[k] & ~c[k+1];
        end
    end

    // Gray code of k for each hot bit k, ORed: bit b of gray is set by every k whose Gray
    // code (k ^ k >> 1) has bit b set.
    always_comb begin
        gray = '0;
        for (int k = 1; k <= 31; k++) begin
            if (hot[k]) gray = gray | 5'(k ^ (k >> 1));
        end
    end

    // Gray to binary: bit b is the XOR of the Gray bits b and above.
    always_comb begin
        for (int b = 0; b <= 4; b++) begin
            bin[b] = ^(gray >> b);
        end
    end

    always_ff @(posedge clk) begin
        if (!rst_n) d <= '0;
        else        d <= bin;
    end

endmodule
