// Reset test of the trim search, which counts output bits that are neither 0 nor 1.
`timescale 1ns / 1ps

module trim_search_reset_tb;

    localparam int UNKNOWN_CYCLES = 3;  // reset with q and q_valid unknown
    localparam int RANDOM_CYCLES = 3;   // reset with q and q_valid random
    localparam int RUN_CYCLES = 40;     // the whole search and its finish
    localparam int OUTPUT_BITS = 31;

    logic clk;
    logic rst_n;
    logic [15:0] q;
    logic [15:0] q_valid;

    logic ce, we, mr, done, fail;
    logic [3:0] addr;
    logic [15:0] din;
    logic [2:0] trim, fuse_code;

    bit checking;
    int seed;
    int samples;
    int unknown_outputs;

    trim_search search (
        .clk(clk),
        .rst_n(rst_n),
        .q(q),
        .q_valid(q_valid),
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

    function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] word);
        int count;
        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (word[i] !== 1'b0 && word[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic sample;
        unknown_outputs += unknown_bits({ce, we, addr, din, mr, trim, fuse_code, done, fail});
        samples++;
    endtask

    // CLOCK
    initial clk = 1'b0;
    always #10 clk = ~clk;

    // SAMPLES
    // Outputs are sampled 1 ns after reset falls and 1 ns after every clock edge.
    always @(clk)
        if (checking)
            #1 sample();

    // STIMULUS
    initial begin
        seed = 20261;
        samples = 0;
        unknown_outputs = 0;
        checking = 1'b0;
        q = 'x;
        q_valid = 'x;

        // A nonblocking fall at time 0 lands after the flip-flops wait on it.
        rst_n <= 1'b0;
        #1 sample();
        checking = 1'b1;

        repeat (UNKNOWN_CYCLES) @(negedge clk);

        repeat (RANDOM_CYCLES) begin
            q = $random(seed);
            q_valid = $random(seed);
            @(negedge clk);
        end

        // Reset is released at a falling edge, half a period from the next rise.
        q = $random(seed);
        q_valid = '1;
        rst_n = 1'b1;

        repeat (RUN_CYCLES) begin
            @(negedge clk);
            q = $random(seed);
        end

        #2;
        $display("reset test: %0d samples of %0d output bits", samples, OUTPUT_BITS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
