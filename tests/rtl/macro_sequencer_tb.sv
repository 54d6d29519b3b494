// Self-checking testbench of the macro bench sequencer and its read count.
`timescale 1ns / 1ps

module macro_sequencer_tb;
    import memory_model_pkg::*;

    localparam int CASES = 12;
    localparam int LAST_EDGE = 72;
    localparam int NONE = 8;
    localparam int SUPPLY_LAST_STEP = 56;  // a write to row 2, then 28 write and read pairs
    localparam int WALK_FIRST_STEP = 17;   // eight pairs that walk the address
    localparam int SUPPLY_CODE7_STEP = 33;
    localparam int BUSY_FIRST_STEP = 41;   // eight busy pairs at the searched code
    localparam int WALK_ADDRESSES [3] = '{15, 0, 3};
    localparam int BUSY_ADDRESSES [4] = '{0, 15, 0, 14};  // from busy pair 1 on

    // CASES
    // The schedule's step 0 is on edge 7 + 2 * THRESHOLD once the search is done, and on
    // edge 21 once it has failed. The last case is the supply run.
    localparam int THRESHOLDS [CASES] = '{2, 0, 6, 2, 2, 2, 2, 7, NONE, 2, 2, 2};
    localparam fault_t FAULTS [CASES] = '{
        NO_FAULT, NO_FAULT, NO_FAULT, WRONG_BIT, WRONG_BIT, WRONG_BIT, INVALID_BIT,
        NO_FAULT, NO_FAULT, WRONG_ADDRESS, SWAPPED_PATTERN, NO_FAULT
    };
    localparam int FAULT_EDGES [CASES] = '{0, 0, 0, 33, 10, 55, 52, 0, 0, 0, 0, 0};
    localparam int GOOD_READS [CASES] = '{24, 24, 24, 23, 24, 23, 23, 0, 0, 16, 8, 28};
    localparam int FUSE_CODES [CASES] = '{3, 1, 7, 3, 3, 3, 3, 7, 7, 3, 3, 3};
    localparam bit FAILS [CASES] = '{0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0};
    localparam int FIRST_EDGES [CASES] = '{11, 7, 19, 11, 11, 11, 11, 21, 21, 11, 11, 11};
    localparam bit SUPPLY_RUNS [CASES] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1};

    logic clk;
    int edge_index;  // the coming CLK rise
    int errors [CASES];

    initial begin
        clk = 1'b0;
        edge_index = 0;
    end

    // CLK rises at 10 ns + 20 ns * k.
    always #10 clk = ~clk;

    always @(posedge clk)
        edge_index <= edge_index + 1;

    for (genvar i = 0; i < CASES; i++) begin : cases
        logic pd, ce, we, mr, tie0, both0, tie1, both1, started, finished, done, fail;
        logic [3:0] a;
        logic [15:0] d, qh, ql;
        logic [2:0] trim, fuse_code;
        logic [4:0] good_reads;
        int violations;
        logic [15:0] written [16];  // what the sequencer has written to each row
        logic [15:0] last_read;

        macro_sequencer #(.SUPPLY_RUN(SUPPLY_RUNS[i])) sequencer (
            .clk(clk),
            .qh(qh),
            .ql(ql),
            .pd(pd),
            .ce(ce),
            .we(we),
            .a(a),
            .d(d),
            .mr(mr),
            .trim(trim),
            .tie0(tie0),
            .both0(both0),
            .tie1(tie1),
            .both1(both1),
            .started(started),
            .finished(finished),
            .done(done),
            .fail(fail),
            .fuse_code(fuse_code),
            .good_reads(good_reads)
        );

        memory_model #(
            .THRESHOLD(THRESHOLDS[i]),
            .FAULT(FAULTS[i]),
            .FAULT_EDGE(FAULT_EDGES[i])
        ) memory (
            .clk(clk),
            .pd(pd),
            .ce(ce),
            .we(we),
            .a(a),
            .d(d),
            .mr(mr),
            .trim(trim),
            .tie0(tie0),
            .both0(both0),
            .tie1(tie1),
            .both1(both1),
            .qh(qh),
            .ql(ql),
            .violations(violations)
        );

        task automatic expect_value(input string name, input int seen, input int wanted);
            if (seen != wanted) begin
                $display("case %0d edge %0d: %s is %0d, expected %0d", i, edge_index, name, seen, wanted);
                errors[i] = errors[i] + 1;
            end
        endtask

        initial begin
            errors[i] = 0;
            for (int row = 0; row < 16; row++)
                written[row] = 16'h0000;
        end

        // PIN CHECK
        always @(posedge clk) begin
            int e;
            int step;
            logic [15:0] kept;

            e = edge_index;
            step = e - FIRST_EDGES[i];
            expect_value("pd", int'(pd), e == 0 ? 1 : 0);
            expect_value("tie0", int'(tie0), 0);
            expect_value("both0", int'(both0), 0);
            expect_value("tie1", int'(tie1), int'(!SUPPLY_RUNS[i]));
            expect_value("started", int'(started), int'(step >= 1));
            expect_value("finished", int'(finished), int'(step >= (SUPPLY_RUNS[i] ? SUPPLY_LAST_STEP + 1 : 45) + 1));
            if (SUPPLY_RUNS[i]) begin
                expect_value("both1", int'(both1), 0);
                if (e < 2 || step > SUPPLY_LAST_STEP)
                    expect_value("ce", int'(ce), 0);
                if (step == 0) begin
                    expect_value("ce", int'(ce), 1);
                    expect_value("we", int'(we), 1);
                    expect_value("address", int'(a), 2);
                end
                if (step >= 1 && step <= SUPPLY_LAST_STEP) begin
                    expect_value("ce", int'(ce), 1);
                    expect_value("we", int'(we), int'(step % 2 == 1));
                    if (step >= BUSY_FIRST_STEP + 2)
                        expect_value("address", int'(a), BUSY_ADDRESSES[(step - BUSY_FIRST_STEP - 2) % 4]);
                    else if (step >= BUSY_FIRST_STEP)
                        expect_value("address", int'(a), 14);
                    else if (step >= WALK_FIRST_STEP && step < SUPPLY_CODE7_STEP)
                        expect_value("address", int'(a), WALK_ADDRESSES[(step - WALK_FIRST_STEP) % 3]);
                    else if (step >= SUPPLY_CODE7_STEP)
                        expect_value("address", int'(a), ((step - 1) / 2 - 8) % 3);
                    else
                        expect_value("address", int'(a), (step - 1) / 2 % 3);
                    // each write flips its whole row and each read all of Q, but for the first
                    // writes of rows 15 and 3, which the search left as they were, and the first
                    // two writes of the busy pairs
                    kept = we ? d ~^ written[a] : written[a] ~^ last_read;
                    if (!(we && (step == WALK_FIRST_STEP || step == WALK_FIRST_STEP + 2
                                 || step == BUSY_FIRST_STEP || step == BUSY_FIRST_STEP + 2)))
                        expect_value(we ? "bits kept by the write" : "bits kept on Q", int'(kept), 0);
                end
            end else begin
                expect_value("both1", int'(both1), int'(step <= 36));
                if (e < 2 || step == 36 || step >= 45)
                    expect_value("ce", int'(ce), 0);
            end
            if (step >= 0) begin
                expect_value("mr", int'(mr), 0);
                expect_value("trim", int'(trim),
                             SUPPLY_RUNS[i] && step >= SUPPLY_CODE7_STEP && step < BUSY_FIRST_STEP ? 7 : FUSE_CODES[i]);
                expect_value("done", int'(done), int'(!FAILS[i]));
                expect_value("fail", int'(fail), int'(FAILS[i]));
                expect_value("fuse_code", int'(fuse_code), FUSE_CODES[i]);
            end
            if (step <= (SUPPLY_RUNS[i] ? 1 : 5))
                expect_value("good_reads", int'(good_reads), 0);
            if (e == LAST_EDGE) begin
                expect_value("good_reads", int'(good_reads), GOOD_READS[i]);
                expect_value("mode violations", violations, 0);
            end

            if (ce && we)
                written[a] = d;
            else if (ce && !pd)
                last_read = written[a];
        end
    end

    // SUMMARY
    initial begin
        int total;

        wait (edge_index == LAST_EDGE + 1);
        total = 0;
        for (int i = 0; i < CASES; i++) begin
            $display("macro_sequencer case %0d threshold %0d fault %0d: %0d errors",
                     i, THRESHOLDS[i], FAULTS[i], errors[i]);
            total += errors[i];
        end
        if (total != 0)
            $fatal(1, "macro_sequencer: %0d errors", total);
        $display("macro_sequencer: all %0d cases passed", CASES);
        $finish;
    end

endmodule
