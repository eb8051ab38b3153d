// ============================================================================
// hb_testctrl_tb.sv : self-checking benches for hb_testctrl
// ============================================================================

`timescale 1ns / 1ps

// ============================================================================
// Functional bench
// ============================================================================

module hb_testctrl_tb;

    // Enable vectors are {in_norm, in_test, tap_en[3:0]}
    localparam logic [5:0] NORMAL = 6'b100000;
    localparam logic [5:0] BREAK  = 6'b000000;

    localparam int HALF_PERIOD = 25;    // ns, 20 MHz tclk

    logic       tclk = 1'b0;
    logic       trst_n;
    logic       tmode;
    logic [1:0] tsel;
    logic       in_norm;
    logic       in_test;
    logic [3:0] tap_en;
    logic [5:0] enables;

    int failures        = 0;
    int checks          = 0;
    int breaks_expected = 0;
    int breaks_seen     = 0;
    int step            = 0;

    hb_testctrl dut (
        .tclk    (tclk),
        .trst_n  (trst_n),
        .tmode   (tmode),
        .tsel    (tsel),
        .in_norm (in_norm),
        .in_test (in_test),
        .tap_en  (tap_en)
    );

    assign enables = {in_norm, in_test, tap_en};

    // Clock
    // Edge times are recorded before the edge itself, so the output monitor
    // below can tell a flop update from a glitch in the same time step.
    realtime rise_time  = -1.0;
    realtime reset_time = -1.0;
    bit      started    = 1'b0;

    initial forever begin
        #(HALF_PERIOD);
        rise_time = $realtime;
        tclk      = 1'b1;
        #(HALF_PERIOD);
        tclk      = 1'b0;
    end

    // Helpers
    function automatic logic [5:0] decode(input logic mode, input logic [1:0] sel);
        return mode ? {2'b01, 4'b0001 << sel} : NORMAL;
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0t: %s (enables %b)", $realtime, what, enables);
        end
    endtask

    task automatic assert_reset;
        reset_time = $realtime;
        trst_n     = 1'b0;
    endtask

    // Offset of the next input change after a rising edge, 3 to 46 ns
    function automatic int next_offset;
        step++;
        return 3 + (step * 17) % 44;
    endfunction

    // Output monitor
    // Outputs come from flops, so they may move only at a rising tclk edge or
    // at the assertion of trst_n.
    always @(enables) if (started) begin
        check(!$isunknown(enables), "unknown output");
        check($realtime == rise_time || $realtime == reset_time,
              "output moved away from a tclk edge or a reset");
        check(!(in_norm && in_test), "in_norm and in_test together");
        check(!(in_norm && |tap_en), "tap on with in_norm");
        check(!(|tap_en && !in_test), "tap on without in_test");
        check($countones(tap_en) <= 1, "two taps on");
    end

    // Cycle monitor
    // Sampled mid-cycle. Every change passes through exactly one break cycle.
    // Cycles that saw trst_n low are exempt, since reset is immediate.
    logic [5:0] previous       = NORMAL;
    bit         reset_in_cycle = 1'b1;

    always @(negedge trst_n) reset_in_cycle = 1'b1;

    always @(negedge tclk) if (started) begin
        if (!reset_in_cycle && trst_n === 1'b1) begin
            if (enables != previous)
                check(previous == BREAK || enables == BREAK, "change without a break");
            check(!(previous == BREAK && enables == BREAK), "break longer than one cycle");
            if (enables == BREAK && previous != BREAK)
                breaks_seen++;
        end
        reset_in_cycle = (trst_n !== 1'b1);
        previous       = enables;
    end

    // Setting with its timing
    // The first two edges load the synchronisers, the third clears every
    // enable when the decoded setting changes, and the fourth applies it.
    task automatic apply(input logic mode, input logic [1:0] sel);
        logic [5:0] start_value;
        logic [5:0] end_value;

        start_value = enables;
        end_value   = decode(mode, sel);
        @(posedge tclk);
        #(next_offset());
        tmode = mode;
        tsel  = sel;

        repeat (2) begin
            @(posedge tclk);
            #1 check(enables == start_value, "setting passed the synchronisers early");
        end

        @(posedge tclk);
        if (end_value != start_value) begin
            breaks_expected++;
            #1 check(enables == BREAK, $sformatf("no break on the third edge toward %b", end_value));
        end else begin
            #1 check(enables == start_value, "break without a change of the decoded setting");
        end

        @(posedge tclk);
        #1 check(enables == end_value, $sformatf("decode of tmode %b tsel %b is not %b", mode, sel, end_value));

        repeat (3) @(posedge tclk);
        #1 check(enables == end_value, "setting did not hold");
    endtask

    // Stimulus
    logic [5:0] states [5];

    initial begin
        $timeformat(-9, 1, " ns", 0);
        tmode = 1'b0;
        tsel  = 2'b00;

        // Reset from unknown
        // Monitors start once the outputs are known.
        #5 assert_reset();
        #1 started = 1'b1;
        check(enables == NORMAL, "reset did not assert before the first tclk edge");
        repeat (2) @(posedge tclk);
        #(next_offset()) trst_n = 1'b1;
        repeat (4) @(posedge tclk);
        #1 check(enables == NORMAL, "not in normal mode after reset");

        // Decode table, every row in order
        for (int mode = 0; mode < 2; mode++)
            for (int sel = 0; sel < 4; sel++)
                apply(mode[0], sel[1:0]);

        // Every change between decoded settings
        // The normal state is entered with a different tsel each time.
        for (int from = 0; from < 5; from++)
            for (int to = 0; to < 5; to++)
                if (from != to) begin
                    apply(from != 0, from == 0 ? 2'(step) : 2'(from - 1));
                    apply(to != 0, to == 0 ? 2'(step) : 2'(to - 1));
                end

        // Second change inside the break
        // tap1 is requested and replaced by tap3 one cycle later, so the
        // enables go from tap0 through one break straight to tap3.
        apply(1'b1, 2'b00);
        @(posedge tclk);
        #(next_offset()) tsel = 2'b01;
        @(posedge tclk);
        #(next_offset()) tsel = 2'b11;
        breaks_expected++;
        @(posedge tclk);
        #1 check(enables == decode(1'b1, 2'b00), "merged change passed the synchronisers early");
        @(posedge tclk);
        #1 check(enables == BREAK, "no break for a change inside the break");
        @(posedge tclk);
        #1 check(enables == decode(1'b1, 2'b11), "latest setting not applied after the break");
        repeat (3) @(posedge tclk);
        #1 check(enables == decode(1'b1, 2'b11), "merged setting did not hold");

        // One-cycle pulse to normal mode
        // The pulse is synchronised, so it costs one break and no normal cycle.
        @(posedge tclk);
        #(next_offset()) tmode = 1'b0;
        @(posedge tclk);
        #(next_offset()) tmode = 1'b1;
        breaks_expected++;
        @(posedge tclk);
        #1 check(enables == decode(1'b1, 2'b11), "pulse passed the synchronisers early");
        @(posedge tclk);
        #1 check(enables == BREAK, "no break for a one-cycle pulse");
        @(posedge tclk);
        #1 check(enables == decode(1'b1, 2'b11), "setting not restored after a pulse");
        repeat (3) @(posedge tclk);

        // Asynchronous reset inside a test setting
        apply(1'b1, 2'b10);
        @(posedge tclk);
        #17 assert_reset();
        #1 check(enables == NORMAL, "reset did not assert between tclk edges");
        repeat (3) begin
            @(posedge tclk);
            #1 check(enables == NORMAL, "normal mode not held under reset");
        end

        // Reset release
        // Two edges for the reset synchroniser and two for the input
        // synchronisers, then the break and the held test setting.
        #(next_offset() % 40) trst_n = 1'b1;
        repeat (4) begin
            @(posedge tclk);
            #1 check(enables == NORMAL, "left normal mode early after reset");
        end
        breaks_expected++;
        @(posedge tclk);
        #1 check(enables == BREAK, "no break after reset release");
        @(posedge tclk);
        #1 check(enables == decode(1'b1, 2'b10), "test setting not applied after reset release");
        repeat (3) @(posedge tclk);

        // Back to normal and finish
        apply(1'b0, 2'b00);
        repeat (2) @(posedge tclk);

        check(breaks_seen == breaks_expected,
              $sformatf("%0d breaks seen, %0d expected", breaks_seen, breaks_expected));
        check(checks > 500, "too few checks ran");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #1ms;
        $display("error: functional bench timed out");
        $fatal(1);
    end

endmodule

// ============================================================================
// Reset test
// ============================================================================

module hb_testctrl_reset_tb;

    logic       tclk = 1'b0;
    logic       trst_n;
    logic       tmode;
    logic [1:0] tsel;
    logic       in_norm;
    logic       in_test;
    logic [3:0] tap_en;
    logic [5:0] enables;
    logic [5:0] unknown = 6'b000000;

    hb_testctrl dut (
        .tclk    (tclk),
        .trst_n  (trst_n),
        .tmode   (tmode),
        .tsel    (tsel),
        .in_norm (in_norm),
        .in_test (in_test),
        .tap_en  (tap_en)
    );

    assign enables = {in_norm, in_test, tap_en};

    always #25 tclk = ~tclk;

    // Unknown or floating output bits
    task automatic sample;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if ($isunknown(enables[bit_index]))
                unknown[bit_index] = 1'b1;
    endtask

    initial begin
        tmode  = 1'b1;
        tsel   = 2'b10;
        trst_n = 1'b1;

        // Every output must start unknown, or the test proves nothing.
        #10;
        if (enables !== 6'bxxxxxx) begin
            $display("error: outputs %b known before reset, the test is void", enables);
            $fatal(1);
        end

        // Reset held, first sample before any later tclk edge
        #30 trst_n = 1'b0;
        #1 sample();
        repeat (8) begin
            @(tclk);
            #1 sample();
        end

        // Released with the clock running
        @(posedge tclk);
        #12 trst_n = 1'b1;
        repeat (20) begin
            @(tclk);
            #1 sample();
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #1ms;
        $display("error: reset test timed out");
        $fatal(1);
    end

endmodule
