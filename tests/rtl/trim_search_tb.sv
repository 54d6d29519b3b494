// Self-checking testbench of the trim search against the behavioural memory.
`timescale 1ns / 1ps

module trim_search_tb;
    import memory_model_pkg::*;

    localparam int CASES = 10;
    localparam int CYCLES = 24;
    localparam int DECISION_LIMIT = 20;
    localparam int NONE = 8;

    // CASES
    localparam int THRESHOLDS [CASES] = '{0, 1, 2, 3, 4, 5, 6, 7, NONE, 0};
    localparam fault_t FAULTS [CASES] = '{
        NO_FAULT, NO_FAULT, NO_FAULT, NO_FAULT, NO_FAULT,
        NO_FAULT, NO_FAULT, NO_FAULT, NO_FAULT, INVALID_ALWAYS
    };

    logic clk;
    logic rst_n;
    int cycle;  // cycle of the access presented to the coming edge
    int errors [CASES];

    initial begin
        clk = 1'b0;
        rst_n = 1'b0;
        cycle = -1;
    end

    always #10 clk = ~clk;

    // Reset is released after the first edge, so cycle 0 is the second.
    always @(posedge clk) begin
        rst_n <= 1'b1;
        cycle <= cycle + 1;
    end

    for (genvar i = 0; i < CASES; i++) begin : cases
        localparam int PASS_CODE = FAULTS[i] == INVALID_ALWAYS ? NONE : THRESHOLDS[i];
        localparam bit PASSES = PASS_CODE <= 6;
        localparam int FUSE = PASSES ? PASS_CODE + 1 : 7;
        localparam int SHOWN = PASSES ? 5 + 2 * PASS_CODE : 19;  // first cycle with the result

        logic ce, we, mr, done, fail;
        logic [3:0] addr;
        logic [15:0] din, qh, ql;
        logic [2:0] trim, fuse_code;
        int violations;

        trim_search search (
            .clk(clk),
            .rst_n(rst_n),
            .q(qh),
            .q_valid(~(qh ^ ql)),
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

        memory_model #(
            .THRESHOLD(THRESHOLDS[i]),
            .FAULT(FAULTS[i])
        ) memory (
            .clk(clk),
            .pd(1'b0),
            .ce(ce),
            .we(we),
            .a(addr),
            .d(din),
            .mr(mr),
            .trim(trim),
            .tie0(1'b0),
            .both0(1'b0),
            .tie1(1'b0),
            .both1(1'b0),
            .qh(qh),
            .ql(ql),
            .violations(violations)
        );

        task automatic expect_value(input string name, input int seen, input int wanted);
            if (seen != wanted) begin
                $display("case %0d cycle %0d: %s is %0d, expected %0d", i, cycle, name, seen, wanted);
                errors[i] = errors[i] + 1;
            end
        endtask

        initial errors[i] = 0;

        // ACCESS CHECK
        always @(posedge clk) begin
            if (cycle < 0)
                expect_value("ce in reset", int'(ce), 0);

            if (cycle >= 0 && cycle < CYCLES) begin
                if (cycle < SHOWN) begin
                    expect_value("done", int'(done), 0);
                    expect_value("fail", int'(fail), 0);
                end

                if (cycle < 2) begin
                    expect_value("ce", int'(ce), 1);
                    expect_value("we", int'(we), 1);
                    expect_value("mr", int'(mr), 1);
                    expect_value("addr", int'(addr), cycle);
                    expect_value("din", int'(din), cycle == 0 ? 'h5555 : 'hAAAA);
                end else if (cycle < SHOWN && cycle < 18) begin
                    expect_value("ce", int'(ce), 1);
                    expect_value("we", int'(we), 0);
                    expect_value("mr", int'(mr), 1);
                    expect_value("addr", int'(addr), cycle % 2);
                    expect_value("trim", int'(trim), (cycle - 2) / 2);
                end else if (cycle < SHOWN) begin
                    expect_value("ce", int'(ce), 0);
                    expect_value("trim", int'(trim), 7);
                end else begin
                    expect_value("done", int'(done), int'(PASSES));
                    expect_value("fail", int'(fail), int'(!PASSES));
                    expect_value("fuse_code", int'(fuse_code), FUSE);
                    expect_value("trim", int'(trim), FUSE);
                    expect_value("ce", int'(ce), 0);
                    expect_value("mr", int'(mr), 0);
                end
            end
        end

        initial begin
            if (SHOWN > DECISION_LIMIT)
                $fatal(1, "case %0d: the result would show at cycle %0d", i, SHOWN);
        end
    end

    // SUMMARY
    initial begin
        int total;

        wait (cycle == CYCLES);
        total = 0;
        for (int i = 0; i < CASES; i++) begin
            $display("trim_search case %0d threshold %0d: %0d errors", i, THRESHOLDS[i], errors[i]);
            total += errors[i];
        end
        if (total != 0)
            $fatal(1, "trim_search: %0d errors", total);
        $display("trim_search: all %0d cases passed", CASES);
        $finish;
    end

endmodule
