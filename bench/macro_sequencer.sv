// Macro bench sequencer that runs the trim search and counts good reads.
`timescale 1ns / 1ps

module macro_sequencer (
    input  logic        clk,
    input  logic [15:0] qh,          // Q above 70% of the supply
    input  logic [15:0] ql,          // Q above 30% of the supply
    output logic        pd,
    output logic        ce,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic        mr,
    output logic [2:0]  trim,
    output logic        tie0,
    output logic        both0,
    output logic        tie1,
    output logic        both1,
    output logic        done,
    output logic        fail,
    output logic [2:0]  fuse_code,
    output logic [4:0]  good_reads
);

    localparam logic [15:0] P = 16'h5555;
    localparam logic [15:0] N = 16'hAAAA;
    localparam int SEARCH_FIRST = 2;
    localparam int SEARCH_LAST = 25;
    localparam int CHECK_EDGE = 26;

    typedef enum logic [1:0] {IDLE, WRITE, READ, PRIME} access_t;

    typedef struct packed {
        access_t     access;
        logic [3:0]  address;
        logic [15:0] word;
    } step_t;

    // SCHEDULE
    function automatic step_t schedule(input int edge_index);
        case (edge_index)
            // block 0, normal
            26: return '{WRITE, 4'd4, P};
            27: return '{WRITE, 4'd5, N};
            28: return '{WRITE, 4'd6, P};
            29: return '{WRITE, 4'd7, N};
            30: return '{PRIME, 4'd5, N};
            31: return '{READ, 4'd4, P};
            32: return '{READ, 4'd5, N};
            33: return '{READ, 4'd6, P};
            34: return '{READ, 4'd7, N};
            35: return '{WRITE, 4'd4, N};
            36: return '{WRITE, 4'd5, P};
            37: return '{WRITE, 4'd6, N};
            38: return '{WRITE, 4'd7, P};
            39: return '{READ, 4'd5, P};
            40: return '{READ, 4'd4, N};
            41: return '{READ, 4'd7, P};
            42: return '{READ, 4'd6, N};

            // block 1, high-speed
            43: return '{WRITE, 4'd8, P};
            44: return '{WRITE, 4'd10, N};
            45: return '{WRITE, 4'd12, P};
            46: return '{WRITE, 4'd14, N};
            47: return '{READ, 4'd8, P};
            48: return '{READ, 4'd10, N};
            49: return '{READ, 4'd12, P};
            50: return '{READ, 4'd14, N};
            51: return '{WRITE, 4'd8, N};
            52: return '{WRITE, 4'd10, P};
            53: return '{WRITE, 4'd12, N};
            54: return '{WRITE, 4'd14, P};
            55: return '{READ, 4'd10, P};
            56: return '{READ, 4'd8, N};
            57: return '{READ, 4'd14, P};
            58: return '{READ, 4'd12, N};
            59: return '{WRITE, 4'd8, P};
            60: return '{WRITE, 4'd10, N};
            61: return '{WRITE, 4'd12, P};
            62: return '{WRITE, 4'd14, N};

            // block 1, dependable
            64: return '{READ, 4'd8, P};
            65: return '{READ, 4'd11, N};
            66: return '{READ, 4'd12, P};
            67: return '{READ, 4'd15, N};

            // block 1, high-speed write, dependable read
            69: return '{WRITE, 4'd8, N};
            70: return '{WRITE, 4'd10, P};
            71: return '{WRITE, 4'd12, N};
            72: return '{WRITE, 4'd14, P};
            74: return '{READ, 4'd11, P};
            75: return '{READ, 4'd8, N};
            76: return '{READ, 4'd15, P};
            77: return '{READ, 4'd12, N};

            default: return '{IDLE, 4'd0, 16'h0000};
        endcase
    endfunction

    // STATE
    int edge_index;  // the next CLK rise
    logic search_reset_n;
    logic settled;
    logic own_ce;
    logic own_we;
    logic [3:0] own_a;
    logic [15:0] own_d;
    logic [2:0] own_trim;

    logic search_ce;
    logic search_we;
    logic [3:0] search_a;
    logic [15:0] search_d;
    logic search_mr;
    logic [2:0] search_trim;

    initial begin
        edge_index = 0;
        search_reset_n = 1'b0;
        settled = 1'b0;
        own_ce = 1'b0;
        own_we = 1'b0;
        own_a = 4'd0;
        own_d = 16'h0000;
        own_trim = 3'd0;
        pd = 1'b1;
        both1 = 1'b1;
        good_reads = 5'd0;
    end

    assign tie0 = 1'b0;
    assign both0 = 1'b0;
    assign tie1 = 1'b1;

    // TRIM SEARCH
    trim_search search (
        .clk(clk),
        .rst_n(search_reset_n),
        .q(qh),
        .q_valid(~(qh ^ ql)),
        .ce(search_ce),
        .we(search_we),
        .addr(search_a),
        .din(search_d),
        .mr(search_mr),
        .trim(search_trim),
        .fuse_code(fuse_code),
        .done(done),
        .fail(fail)
    );

    // SEQUENCE
    always @(posedge clk) begin
        step_t upcoming;
        step_t answered;  // the read whose Q this edge samples

        upcoming = schedule(edge_index + 1);
        answered = schedule(edge_index - 1);

        edge_index <= edge_index + 1;
        pd <= 1'b0;
        search_reset_n <= edge_index >= 1;

        own_ce <= upcoming.access != IDLE;
        own_we <= upcoming.access == WRITE;
        if (upcoming.access != IDLE)
            own_a <= upcoming.address;
        if (upcoming.access == WRITE)
            own_d <= upcoming.word;
        own_trim <= fuse_code;

        // Mode changes follow idle edges only.
        case (edge_index)
            63, 73: both1 <= 1'b0;
            68: both1 <= 1'b1;
            default: ;
        endcase

        // Reads count only after a settled search.
        if (edge_index == CHECK_EDGE)
            settled <= done && !fail && search_trim == fuse_code;

        if (settled && answered.access == READ && qh == ql && qh == answered.word)
            good_reads <= good_reads + 5'd1;
    end

    // OUTPUTS
    logic searching;
    assign searching = edge_index >= SEARCH_FIRST && edge_index <= SEARCH_LAST;

    assign ce = searching ? search_ce : own_ce;
    assign we = searching ? search_we : own_we;
    assign a = searching ? search_a : own_a;
    assign d = searching ? search_d : own_d;
    assign mr = searching ? search_mr : 1'b0;
    assign trim = searching ? search_trim : own_trim;

endmodule
