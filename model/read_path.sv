// Real-number model of an ardpairsram access, clock to Q, from its block figures.
`timescale 1ns / 1ps

module read_path #(
    parameter real T_DECODE_NS = 1.0,            // CLK 50% to the far word line's 50% rise
    parameter real PULSE_NS [8] = '{0.0, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9},  // word-line width a code
    parameter real ONSET_NS = 0.05,              // part of the pulse before the split grows
    parameter real SLOPE_NORMAL_MV_NS = 1000.0,  // bitline split slope, one cell
    parameter real SLOPE_FAST_MV_NS = 1700.0,    // two cells and the ties
    parameter real SLOPE_DEPENDABLE_MV_NS = 1000.0,
    parameter real T_SAE_NS = 0.3,               // word line's 50% fall to SAE's 50% rise
    parameter real RESOLVE_NS = 0.2,             // SAE to the latch output at SPLIT_REF_MV
    parameter real RESOLVE_TAU_NS = 0.05,        // latch time constant
    parameter real SPLIT_REF_MV = 200.0,
    parameter real T_OUTPUT_NS = 0.3,            // latch output to Q into 20 fF
    parameter real MR_OFFSET_MV = 70.0,          // margin-read offset against a 1
    parameter real LATCH_OFFSET_MV [16] = '{16{0.0}}  // each column's own offset against a 1
) (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic        mr,
    input  logic [2:0]  trim,
    input  logic        tie,
    input  logic        both,
    output logic [15:0] q,
    output real         split_mv,   // bitline split at SAE of the last read
    output real         access_ns   // clock to the last Q bit of the last read
);

    localparam real SMALLEST_INPUT_MV = 0.01;  // keeps the resolve time finite

    logic [15:0] rows [16];
    logic [15:0] word;
    real resolve_ns;

    initial begin
        for (int row = 0; row < 16; row++)
            rows[row] = 16'h0000;
        q = 16'h0000;
        split_mv = 0.0;
        access_ns = 0.0;
    end

    // BITLINE
    function automatic real slope_mv_ns(input logic tie_on, input logic both_on);
        if (!tie_on)
            return SLOPE_NORMAL_MV_NS;
        return both_on ? SLOPE_FAST_MV_NS : SLOPE_DEPENDABLE_MV_NS;
    endfunction

    function automatic real split_at_sae(input logic [2:0] code, input logic tie_on, input logic both_on);
        real width;
        width = PULSE_NS[code] - ONSET_NS;
        return width > 0.0 ? slope_mv_ns(tie_on, both_on) * width : 0.0;
    endfunction

    // LATCH
    // Signed input in favour of a 1: the split's sign follows the stored bit.
    function automatic real latch_input_mv(input logic stored, input real split, input logic mr_on,
                                           input int column);
        return (stored ? split : -split) - (mr_on ? MR_OFFSET_MV : 0.0) - LATCH_OFFSET_MV[column];
    endfunction

    function automatic real resolve_time_ns(input real input_mv);
        real size;
        size = input_mv < 0.0 ? -input_mv : input_mv;
        if (size < SMALLEST_INPUT_MV)
            size = SMALLEST_INPUT_MV;
        return RESOLVE_NS + RESOLVE_TAU_NS * $ln(SPLIT_REF_MV / size);
    endfunction

    // ACCESS
    // A write in high-speed mode stores both rows of the pair. Q changes once the last
    // bit has resolved, and holds until the next read.
    always @(posedge clk) begin
        if (ce && we) begin
            if (tie && both) begin
                rows[{a[3:1], 1'b0}] <= d;
                rows[{a[3:1], 1'b1}] <= d;
            end else
                rows[a] <= d;
        end else if (ce) begin
            split_mv = split_at_sae(trim, tie, both);
            resolve_ns = 0.0;
            for (int column = 0; column < 16; column++) begin
                real input_mv;
                input_mv = latch_input_mv(rows[a][column], split_mv, mr, column);
                word[column] = input_mv > 0.0;
                if (resolve_time_ns(input_mv) > resolve_ns)
                    resolve_ns = resolve_time_ns(input_mv);
            end
            access_ns = T_DECODE_NS + PULSE_NS[trim] + T_SAE_NS + resolve_ns + T_OUTPUT_NS;
            q <= #(access_ns) word;
        end
    end

endmodule
