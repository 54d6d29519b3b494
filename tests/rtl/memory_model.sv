// Behavioural ardpairsram with planted read faults for the logic testbenches.
`timescale 1ns / 1ps

package memory_model_pkg;
    typedef enum int {
        NO_FAULT,
        WRONG_BIT,        // one bit flipped in the read at FAULT_EDGE
        INVALID_BIT,      // one bit between the thresholds in that read
        WRONG_ADDRESS,    // A1 ignored, so pairs alias
        SWAPPED_PATTERN,  // paired-mode reads return the inverse
        INVALID_ALWAYS    // one bit of every read between the thresholds
    } fault_t;
endpackage

module memory_model
    import memory_model_pkg::*;
#(
    parameter int THRESHOLD = 2,  // first code whose margin reads pass; 8 for none
    parameter fault_t FAULT = NO_FAULT,
    parameter int FAULT_EDGE = 0  // edge of the faulty read
) (
    input  logic        clk,
    input  logic        pd,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic        mr,
    input  logic [2:0]  trim,
    input  logic        tie0,
    input  logic        both0,
    input  logic        tie1,
    input  logic        both1,
    output logic [15:0] qh,
    output logic [15:0] ql,
    output int          violations
);

    localparam real CLOCK_TO_Q = 6.0;

    logic [15:0] rows [16];
    int edge_index;
    logic asleep;      // PD sampled high at the last edge
    logic sampled_ce;  // CE at the last edge

    initial begin
        for (int row = 0; row < 16; row++)
            rows[row] = 16'h0000;
        edge_index = 0;
        asleep = 1'b0;
        sampled_ce = 1'b0;
        qh = 16'h0000;
        ql = 16'h0000;
        violations = 0;
    end

    function automatic logic [3:0] decode(input logic [3:0] address);
        return FAULT == WRONG_ADDRESS ? {address[3:2], 1'b0, address[0]} : address;
    endfunction

    // ACCESS
    // The edge that samples PD high and the wake edge after it carry no access.
    always @(posedge clk) begin
        logic paired;
        logic high_speed;
        logic [3:0] row;
        logic [15:0] word;
        logic [15:0] invalid;

        paired = a[3] ? tie1 : tie0;
        high_speed = paired && (a[3] ? both1 : both0);
        row = decode(a);
        invalid = 16'h0000;

        if (ce && !pd && !asleep) begin
            if (we) begin
                if (high_speed) begin
                    rows[{row[3:1], 1'b0}] = d;
                    rows[{row[3:1], 1'b1}] = d;
                end else begin
                    rows[row] = d;
                end
            end else begin
                word = rows[row];
                if (mr && int'(trim) < THRESHOLD)
                    word = 16'h0000;
                if (FAULT == SWAPPED_PATTERN && paired)
                    word = ~word;
                if (FAULT == WRONG_BIT && edge_index == FAULT_EDGE)
                    word[3] = ~word[3];
                if (FAULT == INVALID_BIT && edge_index == FAULT_EDGE)
                    invalid[5] = 1'b1;
                if (FAULT == INVALID_ALWAYS)
                    invalid[9] = 1'b1;

                // Between the thresholds qh is low and ql is high.
                qh <= #CLOCK_TO_Q word & ~invalid;
                ql <= #CLOCK_TO_Q word | invalid;
            end
        end

        asleep = pd;
        sampled_ce = ce;
        edge_index = edge_index + 1;
    end

    // MODE CHECK
    always @(tie0 or both0 or tie1 or both1) begin
        if (edge_index > 0 && sampled_ce) begin
            $display("memory_model: mode pins moved after an access edge %0d", edge_index - 1);
            violations = violations + 1;
        end
    end

endmodule
