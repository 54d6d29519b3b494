// The trim search around the read-path model at one corner, then normal reads at the fused code.
`timescale 1ns / 1ps

module model_search;
    `include "read_path_parameters.svh"  // one corner's block figures, written by bench/model.py

    localparam int CYCLE_LIMIT = 40;

    logic clk;
    logic rst_n;
    logic search_ce, search_we, search_mr, done, fail;
    logic [3:0] search_addr;
    logic [15:0] search_din, q;
    logic [2:0] search_trim, fuse_code;
    real split_mv, access_ns;

    // pins of the reads that follow the search
    logic own;
    logic own_ce;
    logic [3:0] own_addr;

    trim_search search (
        .clk(clk),
        .rst_n(rst_n),
        .q(q),
        .q_valid(16'hffff),
        .ce(search_ce),
        .we(search_we),
        .addr(search_addr),
        .din(search_din),
        .mr(search_mr),
        .trim(search_trim),
        .fuse_code(fuse_code),
        .done(done),
        .fail(fail)
    );

    read_path #(
        .T_DECODE_NS(T_DECODE_NS),
        .PULSE_NS(PULSE_NS),
        .ONSET_NS(ONSET_NS),
        .SLOPE_NORMAL_MV_NS(SLOPE_NORMAL_MV_NS),
        .SLOPE_FAST_MV_NS(SLOPE_FAST_MV_NS),
        .SLOPE_DEPENDABLE_MV_NS(SLOPE_DEPENDABLE_MV_NS),
        .T_SAE_NS(T_SAE_NS),
        .RESOLVE_NS(RESOLVE_NS),
        .RESOLVE_TAU_NS(RESOLVE_TAU_NS),
        .SPLIT_REF_MV(SPLIT_REF_MV),
        .T_OUTPUT_NS(T_OUTPUT_NS),
        .MR_OFFSET_MV(MR_OFFSET_MV),
        .LATCH_OFFSET_MV(LATCH_OFFSET_MV)
    ) model (
        .clk(clk),
        .ce(own ? own_ce : search_ce),
        .we(own ? 1'b0 : search_we),
        .a(own ? own_addr : search_addr),
        .d(search_din),
        .mr(own ? 1'b0 : search_mr),
        .trim(own ? fuse_code : search_trim),
        .tie(1'b0),
        .both(1'b0),
        .q(q),
        .split_mv(split_mv),
        .access_ns(access_ns)
    );

    initial clk = 1'b0;
    always #10 clk = ~clk;

    // SEARCH, THEN TWO READS
    // Rows 0 and 1 hold the search's own checkerboard, so both reads toggle every Q bit.
    initial begin
        int cycles;
        int errors;
        real worst_ns;

        rst_n = 1'b0;
        own = 1'b0;
        own_ce = 1'b0;
        own_addr = 4'd0;
        @(posedge clk);
        #1 rst_n = 1'b1;
        cycles = 0;
        while (!done && !fail && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        if (!done && !fail) begin
            $display("model: the search did not finish in %0d cycles", CYCLE_LIMIT);
            $fatal(1);
        end
        $display("search_cycles = %0d", cycles);
        $display("code = %0d", fuse_code);
        $display("search_fail = %0d", fail);

        errors = 0;
        worst_ns = 0.0;
        @(negedge clk);
        own = 1'b1;
        for (int read = 0; read < 3; read++) begin
            own_ce = 1'b1;
            own_addr = read % 2 == 0 ? 4'd1 : 4'd0;
            @(posedge clk);
            #1;
            if (read > 0 && access_ns > worst_ns)
                worst_ns = access_ns;
            $display("read %0d: split %0.1f mV, access %0.3f ns", read, split_mv, access_ns);
            @(negedge clk);
            own_ce = 1'b0;
            @(posedge clk);
            if (q !== (read % 2 == 0 ? 16'hAAAA : 16'h5555))
                errors++;
            @(negedge clk);
        end
        $display("split_mv = %0.3f", split_mv);
        $display("t_read_ns = %0.4f", worst_ns);
        $display("read_errors = %0d", errors);
        $finish;
    end

endmodule
