// d_cosim wrapper of the trim search.
`timescale 1ns / 1ps

// The co-simulation shim addresses at most 32 bits a port, and the generated
// library lists ports by width class (8, 16, 32 bits). Ports are split where
// they must be and declared in that order, which the build checks.
module trim_search_cosim (
    input  wire [1:0]  control,    // {clk, rst_n}
    input  wire [31:0] read_word,  // {q, q_valid}
    output wire [30:0] pins        // {ce, we, addr, din, mr, trim, fuse_code, done, fail}
);

    // Host register clock to output, less half of the 100 ps bridge ramp.
    localparam real OUTPUT_DELAY = 0.25;

    wire        ce;
    wire        we;
    wire [3:0]  addr;
    wire [15:0] din;
    wire        mr;
    wire [2:0]  trim;
    wire [2:0]  fuse_code;
    wire        done;
    wire        fail;

    trim_search search (
        .clk(control[1]),
        .rst_n(control[0]),
        .q(read_word[31:16]),
        .q_valid(read_word[15:0]),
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

    assign #OUTPUT_DELAY pins = {ce, we, addr, din, mr, trim, fuse_code, done, fail};

endmodule
