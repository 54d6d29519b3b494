// d_cosim wrapper of the macro bench sequencer.
`timescale 1ns / 1ps

// The co-simulation shim addresses at most 32 bits a port, and the generated
// library lists ports by width class (8, 16, 32 bits). Ports are split where
// they must be and declared in that order, which the build checks.
module macro_cosim #(
    parameter bit SUPPLY_RUN = 1'b0
) (
    input  wire        clk,
    input  wire [31:0] q_levels,  // {qh, ql}
    output wire [11:0] status,    // {finished, started, done, fail, fuse_code, good_reads}
    output wire [30:0] pins       // {pd, ce, we, a, d, mr, trim, tie0, both0, tie1, both1}
);

    wire        pd;
    wire        ce;
    wire        we;
    wire [3:0]  a;
    wire [15:0] d;
    wire        mr;
    wire [2:0]  trim;
    wire        tie0;
    wire        both0;
    wire        tie1;
    wire        both1;
    wire        started;
    wire        finished;
    wire        done;
    wire        fail;
    wire [2:0]  fuse_code;
    wire [4:0]  good_reads;

    macro_sequencer #(.SUPPLY_RUN(SUPPLY_RUN)) sequencer (
        .clk(clk),
        .qh(q_levels[31:16]),
        .ql(q_levels[15:0]),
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

    // The host register's clock-to-output delay is the d_cosim model's delay in the decks. A delay
    // here would end each clock edge's time step past the output's change, and ngspice would redo it.
    assign status = {finished, started, done, fail, fuse_code, good_reads};
    assign pins = {pd, ce, we, a, d, mr, trim, tie0, both0, tie1, both1};

endmodule
