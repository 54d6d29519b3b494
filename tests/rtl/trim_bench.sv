// Self-checking testbench of the trim search around the real-number read model.
`timescale 1ns / 1ps

module trim_bench;

    localparam int CASES = 13;           // cases run; the figure counts their distinct first passes
    localparam int NONE = 8;             // no code passes
    localparam int RESET_CYCLES = 2;
    localparam int LAST_CYCLE = 24;      // CLK rises checked after reset
    localparam int DECISION_LIMIT = 20;
    localparam real ONSET_NS = 0.05;
    localparam real MR_OFFSET_MV = 70.0;

    // PULSE TABLES
    // At the typical corner code 0 gives no pulse and the first step is the larger one. The
    // cold chain is slower, so code 0 leaves a pulse there.
    localparam real PULSE_TYPICAL_NS [8] = '{0.0, 0.20, 0.28, 0.36, 0.44, 0.52, 0.60, 0.68};
    localparam real PULSE_COLD_NS [8] = '{0.14, 0.24, 0.34, 0.44, 0.54, 0.64, 0.74, 0.84};

    // SLOW CORNER DELAYS
    localparam real SLOW_SAE_NS = 0.6;
    localparam real SLOW_RESOLVE_NS = 0.6;
    localparam real SLOW_RESOLVE_TAU_NS = 0.15;
    localparam real SLOW_OUTPUT_NS = 1.5;

    // CASES
    // With MR on, a stored 1 reads right only when the split at SAE, slope x (pulse - 0.05 ns),
    // is over 70 mV plus its column's own offset. A stored 0 always reads right, because MR and
    // every offset here work against the 1. The first pass is the lowest code at which every 1
    // of both words reads right, so each slope below is given with its splits at the code
    // before the first pass and at it.
    localparam string NAME [CASES] = '{
        "first_pass_0", "first_pass_1", "first_pass_2", "first_pass_3", "first_pass_4",
        "first_pass_5", "first_pass_6", "first_pass_7", "no_pass", "word_aaaa_late",
        "word_5555_late", "slow_access", "access_near_cycle"
    };

    localparam int FIRST_PASS [CASES] = '{0, 1, 2, 3, 4, 5, 6, 7, NONE, 3, 3, 2, 4};

    localparam real SLOPE_MV_NS [CASES] = '{
        1200.0,  // cold chain, 108 mV at code 0
        1600.0,  // no pulse at code 0, 240 mV at code 1
        400.0,   // 60 and 92 mV
        260.0,   // 59.8 and 80.6 mV
        200.0,   // 62 and 78 mV
        165.0,   // 64.35 and 77.55 mV
        138.0,   // 64.86 and 75.9 mV
        118.0,   // 64.9 and 74.34 mV
        100.0,   // 63 mV at code 7
        400.0,   // column 1 needs 100 mV: 92 and 124 mV, while 0x5555 passes at code 2
        400.0,   // the same on column 14, while 0xAAAA passes at code 2
        300.0,   // cold chain, 57 and 87 mV
        160.0    // cold chain, 62.4 and 78.4 mV
    };

    localparam bit COLD_CHAIN [CASES] = '{1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1};
    localparam int WEAK_COLUMN [CASES] = '{-1, -1, -1, -1, -1, -1, -1, -1, -1, 1, 14, -1, -1};
    localparam real WEAK_OFFSET_MV [CASES] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
                                               30.0, 30.0, 0.0, 0.0};

    // The last two run at the slow corner's delays. A decode of 3.5 ns gives reads of about 7 ns,
    // and one stretched to 16.1 ns puts the longest sampled read at 19.82 ns (code 4, 8.4 mV into
    // the latch), just inside the 20 ns cycle.
    localparam bit SLOW_CORNER [CASES] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1};
    localparam real DECODE_NS [CASES] = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0,
                                          3.5, 16.1};

    function automatic real latch_offset_mv(input int index, input int column);
        return WEAK_COLUMN[index] == column ? WEAK_OFFSET_MV[index] : 0.0;
    endfunction

    // EXPECTED OUTCOME
    // Two writes, then the reads of code c at cycles 3 + 2c and 4 + 2c, decided at 5 + 2c.
    // After code 7 the drain at cycle 19 raises fail.
    function automatic bit expect_done(input int pass);
        return pass <= 6;
    endfunction

    function automatic int expect_fuse(input int pass);
        return pass <= 6 ? pass + 1 : 7;
    endfunction

    function automatic int expect_cycle(input int pass);
        return pass <= 6 ? 5 + 2 * pass : 19;
    endfunction

    logic clk;
    logic rst_n;
    int cycle;  // CLK rises since reset was released

    int errors [CASES];
    logic [7:0] zero_right [CASES];  // codes at which the model read 0x5555 right
    logic [7:0] one_right [CASES];   // and 0xAAAA
    int result_cycle [CASES];  // first cycle with done or fail
    logic result_done [CASES];
    logic result_fail [CASES];
    int result_fuse [CASES];
    real longest_access_ns [CASES];

    // CLOCK AND RESET
    initial begin
        clk = 1'b0;
        rst_n = 1'b0;
        cycle = 0;
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
    end

    always #10 clk = ~clk;

    always @(posedge clk)
        if (rst_n)
            cycle <= cycle + 1;

    for (genvar i = 0; i < CASES; i++) begin : cases
        localparam bit EXPECT_DONE = expect_done(FIRST_PASS[i]);
        localparam int EXPECT_FUSE = expect_fuse(FIRST_PASS[i]);
        localparam int EXPECT_CYCLE = expect_cycle(FIRST_PASS[i]);

        logic ce, we, mr, done, fail;
        logic [3:0] addr;
        logic [15:0] din, q;
        logic [2:0] trim, fuse_code;
        real split_mv, access_ns;

        trim_search search (
            .clk(clk),
            .rst_n(rst_n),
            .q(q),
            .q_valid(16'hFFFF),
            .ce(ce),
            .we(we),
            .addr(addr),
            .din(din),
            .mr(mr),
            .trim(trim),
            .fuse_code(fuse_code),
            .done(done),
            .fail(fail)
        );

        read_path #(
            .T_DECODE_NS(DECODE_NS[i]),
            .PULSE_NS(COLD_CHAIN[i] ? PULSE_COLD_NS : PULSE_TYPICAL_NS),
            .ONSET_NS(ONSET_NS),
            .SLOPE_NORMAL_MV_NS(SLOPE_MV_NS[i]),
            .T_SAE_NS(SLOW_CORNER[i] ? SLOW_SAE_NS : 0.3),
            .RESOLVE_NS(SLOW_CORNER[i] ? SLOW_RESOLVE_NS : 0.2),
            .RESOLVE_TAU_NS(SLOW_CORNER[i] ? SLOW_RESOLVE_TAU_NS : 0.05),
            .SPLIT_REF_MV(200.0),
            .T_OUTPUT_NS(SLOW_CORNER[i] ? SLOW_OUTPUT_NS : 0.3),
            .MR_OFFSET_MV(MR_OFFSET_MV),
            .LATCH_OFFSET_MV('{
                latch_offset_mv(i, 0), latch_offset_mv(i, 1), latch_offset_mv(i, 2),
                latch_offset_mv(i, 3), latch_offset_mv(i, 4), latch_offset_mv(i, 5),
                latch_offset_mv(i, 6), latch_offset_mv(i, 7), latch_offset_mv(i, 8),
                latch_offset_mv(i, 9), latch_offset_mv(i, 10), latch_offset_mv(i, 11),
                latch_offset_mv(i, 12), latch_offset_mv(i, 13), latch_offset_mv(i, 14),
                latch_offset_mv(i, 15)
            })
        ) memory (
            .clk(clk),
            .ce(ce),
            .we(we),
            .a(addr),
            .d(din),
            .mr(mr),
            .trim(trim),
            .tie(1'b0),
            .both(1'b0),
            .q(q),
            .split_mv(split_mv),
            .access_ns(access_ns)
        );

        // FIRST PASS SEEN
        // Each edge's Q answers the read of the edge before, as the search samples it.
        logic read_pending;
        logic [3:0] read_addr;
        logic [2:0] read_code;

        initial begin
            read_pending = 1'b0;
            zero_right[i] = '0;
            one_right[i] = '0;
        end

        always @(posedge clk) begin
            if (read_pending && read_addr == 4'd0 && q === 16'h5555)
                zero_right[i][read_code] <= 1'b1;
            if (read_pending && read_addr == 4'd1 && q === 16'hAAAA)
                one_right[i][read_code] <= 1'b1;
            read_pending <= rst_n && ce && !we;
            read_addr <= addr;
            read_code <= trim;
        end

        task automatic expect_value(input string name, input int seen, input int wanted);
            if (seen != wanted) begin
                if (errors[i] == 0)
                    $display("check %s cycle %0d: %s is %0d, expected %0d", NAME[i], cycle, name,
                             seen, wanted);
                errors[i]++;
            end
        endtask

        initial begin
            errors[i] = 0;
            result_cycle[i] = 0;
            result_done[i] = 1'b0;
            result_fail[i] = 1'b0;
            result_fuse[i] = 0;
            longest_access_ns[i] = 0.0;
            if (EXPECT_CYCLE > DECISION_LIMIT)
                $fatal(1, "case %s: the result is expected at cycle %0d", NAME[i], EXPECT_CYCLE);
        end

        // CHECKS
        // Outputs are read mid-cycle, once the edge's assignments have settled.
        always @(negedge clk) begin
            if (!rst_n) begin
                expect_value("ce in reset", int'(ce), 0);
                expect_value("done in reset", int'(done), 0);
                expect_value("fail in reset", int'(fail), 0);
            end else if (cycle <= LAST_CYCLE) begin
                if (result_cycle[i] == 0 && (done || fail)) begin
                    result_cycle[i] = cycle;
                    result_done[i] = done;
                    result_fail[i] = fail;
                    result_fuse[i] = int'(fuse_code);
                end

                // reads issued up to the decision, whose Q the search samples
                if (!done && !fail && access_ns > longest_access_ns[i])
                    longest_access_ns[i] = access_ns;

                if (cycle < EXPECT_CYCLE) begin
                    expect_value("done", int'(done), 0);
                    expect_value("fail", int'(fail), 0);
                end else begin
                    expect_value("done", int'(done), int'(EXPECT_DONE));
                    expect_value("fail", int'(fail), int'(!EXPECT_DONE));
                    expect_value("fuse_code", int'(fuse_code), EXPECT_FUSE);
                    expect_value("trim", int'(trim), EXPECT_FUSE);
                    expect_value("ce", int'(ce), 0);
                    expect_value("mr", int'(mr), 0);
                end
            end
        end
    end

    // SUMMARY
    function automatic string outcome(input logic done, input logic fail, input int at_cycle,
                                      input int fuse);
        string flags;
        if (at_cycle == 0)
            return $sformatf("no result by cycle %0d", LAST_CYCLE);
        flags = done && fail ? "done and fail" : done ? "done" : "fail";
        return $sformatf("%s at cycle %0d with fuse_code %0d", flags, at_cycle, fuse);
    endfunction

    function automatic int measured_pass(input int index);
        for (int code = 0; code < 8; code++)
            if (zero_right[index][code] && one_right[index][code])
                return code;
        return NONE;
    endfunction

    function automatic string first_pass_text(input int pass);
        return pass == NONE ? "no code passes" : $sformatf("first pass at code %0d", pass);
    endfunction

    initial begin
        int failures;
        logic [NONE:0] outcomes;  // first passes seen, codes 0 to 7 and none
        string expected;
        string seen;

        wait (cycle == LAST_CYCLE + 1);
        failures = 0;
        outcomes = '0;
        for (int i = 0; i < CASES; i++) begin
            outcomes[measured_pass(i)] = 1'b1;
            if (measured_pass(i) != FIRST_PASS[i]) begin
                $display("check %s: the model's reads first pass at %0d, the case expects %0d", NAME[i],
                         measured_pass(i), FIRST_PASS[i]);
                errors[i]++;
            end
            expected = outcome(expect_done(FIRST_PASS[i]), !expect_done(FIRST_PASS[i]),
                               expect_cycle(FIRST_PASS[i]), expect_fuse(FIRST_PASS[i]));
            if (errors[i] == 0)
                $display("case %s: pass, %s, %s, longest access %.3f ns", NAME[i],
                         first_pass_text(measured_pass(i)), expected, longest_access_ns[i]);
            else begin
                failures++;
                seen = outcome(result_done[i], result_fail[i], result_cycle[i], result_fuse[i]);
                $display("case %s: MISS, %s, expected %s, seen %s, %0d wrong checks, %s", NAME[i],
                         first_pass_text(measured_pass(i)), expected, seen, errors[i],
                         $sformatf("longest access %.3f ns", longest_access_ns[i]));
            end
        end
        $display("cases = %0d", $countones(outcomes));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
