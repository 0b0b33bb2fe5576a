// Self-checking Icarus testbench of bagra_logic
`timescale 1ns / 1ps

module tb_bagra_logic;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic        test_mode = 1'b0;
    logic        test_start = 1'bx;
    logic        scan_clk = 1'bx;
    logic        scan_en = 1'bx;
    logic [31:1] therm = 'x;
    logic [4:0]  d;
    logic        en_analog;
    logic        scan_out;

    bagra_logic dut (.*);

    always #2.5 clk = ~clk;  // 200 MHz

    int checks = 0;
    int failures = 0;
    int reset_unknowns = 0;

    // Encoder cases. Each is a thermometer word with the code it must give, built by
    // construction rather than by a copy of the encoder: clean thermometers, two neighbours
    // swapped at the top (code = number of high outputs), a lone 0 at least two places below
    // the top of the ones, or a lone 1 with at least two 0s under it (code = the thermometer
    // without the lone bit).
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

    // The cases run back to back, one a cycle, and d is checked two cycles after each was
    // applied, so the latency is checked on every cycle. Inputs change at the falling edge,
    // away from the rising edge, as the latches do.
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

    // Test mode
    // The controller takes a start at the third rising edge after test_start rises (two
    // synchroniser flops, then its own register) and raises en_analog 64 edges later, at E0.
    // d_n is the code on d in the cycle after edge E0 + n.
    localparam int LATENCY = 2;
    localparam int START_EDGES = 3;
    localparam int ENABLE_DELAY = 64;
    localparam int WINDOW = 8;
    localparam int LAST_START = 255;
    localparam int CODES_LENGTH = 300;
    localparam real SCAN_HALF = 20.0;  // 25 MHz

    int          codes [CODES_LENGTH];  // the converter's codes in the cycles after E0
    logic [13:0] held_word = '0;        // the word that the last measurement must have left
    int          scan_seed = 11;

    // converter model: latches in reset give 0 until the bench's first code reaches d
    function automatic int code_at(int n);
        return n < LATENCY ? 0 : codes[n - LATENCY];
    endfunction

    // Settle rule: the first window of eight codes that span at most one code with none of
    // them at 0 or 31. With no such window up to n = 255, the word carries the time-out flag,
    // count 255 and the code on d when that last window is complete (d_262).
    // The locals are declared at the top, because Icarus crashes on a return from inside a
    // block that declares its own variables.
    function automatic logic [13:0] settle_word();
        int low;
        int high;
        int c;
        bit clean;
        for (int n = 0; n <= LAST_START; n++) begin
            low = 31;
            high = 0;
            clean = 1'b1;
            for (int k = 0; k < WINDOW; k++) begin
                c = code_at(n + k);
                if (c == 0 || c == 31) clean = 1'b0;
                if (c < low) low = c;
                if (c > high) high = c;
            end
            if (clean && high - low <= 1) return {1'b0, 5'(code_at(n + WINDOW - 1)), 8'(n)};
        end
        return {1'b1, 5'(code_at(LAST_START + WINDOW - 1)), 8'(LAST_START)};
    endfunction

    // A tester's read of the word at 25 MHz, started at a random phase to clk. Each bit is
    // read just before a rising edge of scan_clk, which stays high for high_time.
    task automatic scan_read(output logic [13:0] bits, output bit enable_seen,
                             input real high_time);
        enable_seen = 1'b0;
        #(real'($unsigned($random(scan_seed)) % 5000) / 1000.0);
        scan_en = 1'b1;
        #(2.0 * SCAN_HALF);
        for (int i = 13; i >= 0; i--) begin
            #(2.0 * SCAN_HALF - high_time - 0.1);
            bits[i] = scan_out;
            if (en_analog !== 1'b0) enable_seen = 1'b1;
            #0.1;
            if (i > 0) begin
                scan_clk = 1'b1;
                #high_time;
                scan_clk = 1'b0;
            end
        end
        scan_en = 1'b0;
        repeat (4) @(posedge clk);
        #0.1;
    endtask

    task automatic scan_check(string name, real high_time = SCAN_HALF);
        logic [13:0] bits;
        bit enable_seen;
        scan_read(bits, enable_seen, high_time);
        for (int i = 13; i >= 0; i--)
            check(bits[i] === held_word[i],
                  $sformatf("%s: scan bit %0d = %b, expected %b (word %b, expected %b)",
                            name, i, bits[i], held_word[i], bits, held_word));
        check(!enable_seen, $sformatf("%s: en_analog high during the scan", name));
        check(scan_out === 1'b0, $sformatf("%s: scan_out = %b with scan_en low", name, scan_out));
    endtask

    // One measurement. test_start rises at falling edge 0 for four cycles, and again at the
    // falling edges first_again and second_again when they are set (a start during a
    // measurement must be ignored). The model drives the codes while en_analog is high and
    // 0 otherwise.
    task automatic measure(string name, int first_again = -1, int second_again = -1);
        int rise_edge = -1;
        int fall = -1;
        int unknown_before = 0;
        int wrong_d = 0;
        int late_enable = 0;
        logic [13:0] expect_word;
        int count;
        int n;

        expect_word = settle_word();
        count = expect_word[7:0];

        @(negedge clk);
        therm = '0;
        test_start = 1'b1;
        for (int edge_count = 1; fall < 0 && edge_count < START_EDGES + ENABLE_DELAY + CODES_LENGTH; edge_count++) begin
            @(negedge clk);
            test_start = edge_count < 4
                         || (first_again >= 0 && edge_count >= first_again && edge_count < first_again + 4)
                         || (second_again >= 0 && edge_count >= second_again && edge_count < second_again + 4);

            if (rise_edge < 0) begin
                if (en_analog === 1'b1) rise_edge = edge_count;
                else if (en_analog !== 1'b0) unknown_before++;
            end
            if (rise_edge >= 0) begin
                n = edge_count - rise_edge;
                if (d !== 5'(code_at(n))) begin
                    if (wrong_d == 0)
                        $display("%s: d_%0d = %0d, expected %0d", name, n, d, code_at(n));
                    wrong_d++;
                end
                if (en_analog === 1'b1 && n < CODES_LENGTH) begin
                    therm = thermo(codes[n]);
                end else begin
                    therm = '0;
                    fall = n;
                end
            end
        end
        test_start = 1'b0;

        check(rise_edge == START_EDGES + ENABLE_DELAY,
              $sformatf("%s: en_analog rose at edge %0d after test_start, expected %0d",
                        name, rise_edge, START_EDGES + ENABLE_DELAY));
        check(unknown_before == 0,
              $sformatf("%s: en_analog unknown in %0d cycles before the enable", name, unknown_before));
        check(wrong_d == 0, $sformatf("%s: d differed from the model's codes in %0d cycles", name, wrong_d));
        // The converter must stay enabled until the window's last code is on d, and be
        // powered down within two cycles after that.
        check(fall >= count + WINDOW && fall <= count + WINDOW + 2,
              $sformatf("%s: en_analog fell at E0 + %0d, the window ends at E0 + %0d",
                        name, fall, count + WINDOW));

        repeat (40) begin
            @(negedge clk);
            if (en_analog !== 1'b0) late_enable++;
        end
        check(late_enable == 0, $sformatf("%s: en_analog high in %0d cycles after the word was loaded",
                                          name, late_enable));

        held_word = expect_word;
        scan_check(name);
    endtask

    task automatic fill(int first, int last, int code);
        for (int j = first; j <= last && j < CODES_LENGTH; j++) codes[j] = code;
    endtask

    int gated_edges = 0;
    int test_edges = 0;
    int stray_enable = 0;
    bit gate_watch = 1'b0;
    bit test_watch = 1'b0;
    always @(posedge dut.encoder_clk or posedge dut.test_clk)
        if (gate_watch) gated_edges++;
    always @(posedge dut.test_clk)
        if (test_watch) test_edges++;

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
        test_start = 1'b0;
        scan_clk = 1'b0;
        scan_en = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        en = 1'b1;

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

        // Enable path and scan port with the controller idle.
        for (int i = 0; i < 4; i++) begin
            en = i[0];
            test_mode = i[1];
            #0.5;
            check(en_analog === (test_mode ? 1'b0 : en),
                  $sformatf("en_analog = %b with en = %b, test_mode = %b", en_analog, en, test_mode));
            check(scan_out === 1'b0, $sformatf("scan_out = %b", scan_out));
        end

        // Test-mode measurements, each read back through the scan port.
        @(negedge clk);
        en = 1'b0;
        test_mode = 1'b1;
        therm = '0;
        repeat (4) @(negedge clk);
        held_word = '0;
        scan_check("word after reset");

        fill(0, 3, 31);
        fill(4, CODES_LENGTH - 1, 29);
        measure("clean wake-up");

        fill(0, 1, 31);
        for (int j = 0; j < 12; j++) codes[2 + j] = 18 + j;
        fill(14, CODES_LENGTH - 1, 29);
        measure("drift up");

        for (int j = 0; j <= 10; j++) codes[j] = 30 - j;
        for (int j = 11; j < CODES_LENGTH; j++) codes[j] = j % 2 == 1 ? 21 : 20;
        measure("drift down, then 20 and 21 alternating");

        fill(0, 9, 0);
        fill(10, 19, 31);
        fill(20, CODES_LENGTH - 1, 29);
        measure("zeros, 31s, then 29");

        fill(0, CODES_LENGTH - 1, 29);
        measure("up before the first sample");

        for (int j = 0; j < 40; j++) codes[j] = j % 2 == 0 ? 31 : 30;
        fill(40, CODES_LENGTH - 1, 30);
        measure("30 and 31 alternating, then 30");

        for (int j = 0; j < 40; j++) codes[j] = j % 2;
        fill(40, CODES_LENGTH - 1, 1);
        measure("0 and 1 alternating, then 1");

        fill(0, 6, 30);
        codes[7] = 31;
        fill(8, CODES_LENGTH - 1, 30);
        measure("a 31 after seven 30s");

        fill(0, 6, 1);
        codes[7] = 0;
        fill(8, CODES_LENGTH - 1, 1);
        measure("a 0 after seven 1s");

        for (int j = 0; j < 60; j++) codes[j] = 29 + (j % 4 == 1 ? -1 : j % 4 == 3 ? 1 : 0);
        fill(60, CODES_LENGTH - 1, 29);
        measure("28, 29 and 30 mixed, then 29");

        for (int j = 0; j < CODES_LENGTH; j++) codes[j] = j % 2 == 0 ? 10 : 12;
        measure("time-out");
        check(held_word[13] === 1'b1 && held_word[7:0] == 8'd255, "time-out case gives no time-out");

        for (int j = 0; j < CODES_LENGTH; j++) codes[j] = j < 253 ? (j % 2 == 0 ? 10 : 12) : 14;
        measure("settles in the last window");
        check(held_word[13] === 1'b0 && held_word[7:0] == 8'd255, "last-window case is not a settle at 255");

        fill(0, 29, 31);
        fill(30, CODES_LENGTH - 1, 29);
        measure("test_start during the wait and the measurement", 30, START_EDGES + ENABLE_DELAY + 10);

        // The word stays for further reads, and a read stopped early starts again from bit 13.
        // A short low phase (12 ns, still more than two cycles of clk) would show a shift on
        // the falling edge.
        for (int i = 0; i < 6; i++) scan_check($sformatf("repeated read %0d", i));
        scan_check("read with scan_clk high 28 ns of 40", 28.0);
        scan_en = 1'b1;
        #(2.0 * SCAN_HALF);
        repeat (5) begin
            #SCAN_HALF scan_clk = 1'b1;
            #SCAN_HALF scan_clk = 1'b0;
        end
        scan_en = 1'b0;
        repeat (4) @(posedge clk);
        scan_check("read after a stopped read");

        // Clock gates: the controller's clock stops with test_mode low. With en low too no
        // gated clock edge reaches a register, and d holds while therm changes.
        @(negedge clk);
        test_mode = 1'b0;
        en = 1'b1;
        therm = thermo(17);
        @(negedge clk);
        test_watch = 1'b1;
        repeat (8) @(negedge clk);
        test_watch = 1'b0;
        check(test_edges == 0, $sformatf("%0d controller clock edges with test_mode low", test_edges));
        check(d === 5'd17, $sformatf("d = %0d with en high before gating, expected 17", d));
        en = 1'b0;
        @(negedge clk);
        gate_watch = 1'b1;
        for (int k = 0; k < 32; k++) begin
            therm = thermo((k * 7) % 32);
            test_start = k % 4 == 1;
            scan_en = k % 8 > 3;
            scan_clk = k % 2;
            @(negedge clk);
            check(d === 5'd17, $sformatf("gated: d = %0d after therm changed to %0d", d, (k * 7) % 32));
            check(en_analog === 1'b0, $sformatf("gated: en_analog = %b", en_analog));
        end
        gate_watch = 1'b0;
        test_start = 1'b0;
        scan_en = 1'b0;
        scan_clk = 1'b0;
        check(gated_edges == 0, $sformatf("%0d gated clock edges with en and test_mode low", gated_edges));
        therm = thermo(5);
        en = 1'b1;
        repeat (3) @(negedge clk);
        check(d === 5'd5, $sformatf("d = %0d three edges after en rose, expected 5", d));

        // test_start with test_mode low starts nothing, and the word outlives the gated clock.
        en = 1'b0;
        test_start = 1'b1;
        repeat (8) @(negedge clk);
        test_start = 1'b0;
        repeat (4) @(negedge clk);
        test_mode = 1'b1;
        repeat (START_EDGES + ENABLE_DELAY + 10) begin
            @(negedge clk);
            if (en_analog !== 1'b0) stray_enable++;
        end
        check(stray_enable == 0,
              $sformatf("en_analog high in %0d cycles after a start with test_mode low", stray_enable));
        scan_check("word after the gated interval");

        // A reset with both gates shut still clears every register.
        @(negedge clk);
        test_mode = 1'b0;
        therm = thermo(23);
        en = 1'b1;
        repeat (3) @(negedge clk);
        en = 1'b0;
        repeat (3) @(negedge clk);
        check(d === 5'd23, $sformatf("d = %0d before the gated reset, expected 23", d));
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        check(d === 5'd0, $sformatf("d = %0d after a reset with the clock gated", d));
        @(negedge clk);
        test_mode = 1'b1;
        therm = '0;
        repeat (4) @(negedge clk);
        held_word = '0;
        scan_check("word after a gated reset");

        $display("cases = %0d", ncases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
