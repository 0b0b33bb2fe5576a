// Self-checking Icarus bench of bagra_logic (the encoder and the enable path).
//
// Each case is a thermometer word with the code it must give, built by construction rather
// than by a copy of the encoder: clean thermometers (code = number of high outputs), two
// neighbours swapped at the top (code = number of high outputs), a lone 0 at least two
// places below the top of the ones, or a lone 1 with at least two 0s under it (code = the
// thermometer without the lone bit). The cases run back to back, one a cycle, and d is checked two cycles after each was
// applied, so the latency is checked on every cycle. Then the synchronous reset in mid-stream,
// en_analog following en, and scan_out held at 0.
//
// Prints checks = N, failures = N, reset_unknowns = N (output bits still X or Z after the
// first reset edge), and a closing line "N passed, N failed".
`timescale 1ns / 1ps

module tb_bagra_logic;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic        test_mode = 1'b0;
    logic        test_start = 1'b0;
    logic        scan_clk = 1'b0;
    logic        scan_en = 1'b0;
    logic [31:1] therm = 'x;
    logic [4:0]  d;
    logic        en_analog;
    logic        scan_out;

    bagra_logic dut (.*);

    always #2.5 clk = ~clk;  // 200 MHz

    int checks = 0;
    int failures = 0;
    int reset_unknowns = 0;

    // Case list.
    localparam int MAXCASES = 4096;
    logic [31:1] case_t [MAXCASES];
    int          case_code [MAXCASES];
    string       case_what [MAXCASES];
    int          ncases = 0;

    function automatic logic [31:1] thermo(int k);
        logic [31:1] w = '0;
        for (int i = 1; i <= k; i++) w[i] = 1'b1;
        return w;
    endfunction

    task automatic add(logic [31:1] t, int code, string what);
        case_t[ncases] = t;
        case_code[ncases] = code;
        case_what[ncases] = what;
        ncases++;
    endtask

    task automatic check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Inputs change away from the rising edge (at the falling edge), as the latches do.
    task automatic run_stream(int first, int count);
        int expect_q [$];
        string what_q [$];
        for (int n = 0; n < count + 2; n++) begin
            @(negedge clk);
            if (n < count) begin
                therm = case_t[first + n];
                expect_q.push_back(case_code[first + n]);
                what_q.push_back(case_what[first + n]);
            end
            if (n >= 2) begin
                int e = expect_q.pop_front();
                string w = what_q.pop_front();
                check(d === 5'(e), $sformatf("%s: d = %0d, expected %0d", w, d, e));
            end
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // Clean thermometers 0 to 31.
        for (int k = 0; k <= 31; k++) add(thermo(k), k, $sformatf("clean %0d", k));
        // Two neighbours swapped at the top: m - 1 ones, then 0 at m and 1 at m + 1.
        for (int m = 1; m <= 30; m++) begin
            logic [31:1] t;
            t = thermo(m - 1);
            t[m + 1] = 1'b1;
            add(t, m, $sformatf("swap at %0d/%0d", m, m + 1));
        end
        // A lone 0 inside k ones, at j <= k - 2.
        for (int k = 3; k <= 31; k++)
            for (int j = 1; j <= k - 2; j++) begin
                logic [31:1] t;
                t = thermo(k);
                t[j] = 1'b0;
                add(t, k, $sformatf("lone 0 at %0d in %0d", j, k));
            end
        // A lone 1 above k ones with at least two 0s under it, at j >= k + 3 (at k + 2 it is
        // the swap above, m = k + 1).
        for (int k = 0; k <= 28; k++)
            for (int j = k + 3; j <= 31; j++) begin
                logic [31:1] t;
                t = thermo(k);
                t[j] = 1'b1;
                add(t, k, $sformatf("lone 1 at %0d over %0d", j, k));
            end

        // Reset with unknown inputs: every output bit must be known after the first edge.
        en = 1'b0;
        @(posedge clk);
        #0.1;
        foreach (d[i]) if ($isunknown(d[i])) reset_unknowns++;
        if ($isunknown(en_analog)) reset_unknowns++;
        if ($isunknown(scan_out)) reset_unknowns++;
        check(d === 5'd0, $sformatf("d after reset = %b", d));
        @(negedge clk);
        therm = '0;
        @(negedge clk);
        rst_n = 1'b1;

        run_stream(0, ncases);

        // Synchronous reset in mid-stream: full scale in, then rst_n low for one edge.
        @(negedge clk);
        therm = thermo(31);
        @(negedge clk);
        @(negedge clk);
        check(d === 5'd31, $sformatf("full scale before reset: d = %0d", d));
        rst_n = 1'b0;
        @(posedge clk);
        #0.1;
        check(d === 5'd0, $sformatf("d after a mid-stream reset edge = %0d", d));
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #0.1;
        check(d === 5'd0, $sformatf("d one edge after reset (register was cleared) = %0d", d));
        @(posedge clk);
        #0.1;
        check(d === 5'd31, $sformatf("d two edges after reset = %0d", d));

        // Enable path and scan port.
        for (int i = 0; i < 4; i++) begin
            en = i[0];
            test_mode = i[1];
            #0.5;
            check(en_analog === en, $sformatf("en_analog = %b with en = %b", en_analog, en));
            check(scan_out === 1'b0, $sformatf("scan_out = %b", scan_out));
        end

        $display("cases = %0d", ncases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
