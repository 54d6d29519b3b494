// Bench sequencer that runs the trim search, then a fixed schedule of accesses, and counts good reads.
`timescale 1ns / 1ps

module macro_sequencer #(
    parameter bit SUPPLY_RUN = 1'b0  // writes and reads alternating: one row, an address walk, code 7, busy pairs
) (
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
    output logic        started,     // rises at the edge of step 0
    output logic        finished,    // 1 ns after the edge that sampled the last read
    output logic        done,
    output logic        fail,
    output logic [2:0]  fuse_code,
    output logic [4:0]  good_reads
);

    localparam logic [15:0] P = 16'h5555;
    localparam logic [15:0] N = 16'hAAAA;
    localparam int SEARCH_FIRST = 2;
    localparam int SEARCH_LAST = 23;   // the schedule starts here at the latest
    localparam int SUPPLY_PAIRS = 8;        // write and read pairs of one row at the searched code
    localparam int WALK_PAIRS = 8;          // then pairs that walk the address, at the searched code
    localparam int SUPPLY_PAIRS_CODE7 = 4;  // then pairs of one row at code 7
    localparam int BUSY_PAIRS = 8;          // then busy pairs, at the searched code
    localparam int SUPPLY_ROWS = 3;
    localparam int WALK_FIRST_STEP = 2 * SUPPLY_PAIRS + 1;
    localparam int SUPPLY_CODE7_STEP = WALK_FIRST_STEP + 2 * WALK_PAIRS;
    localparam int BUSY_FIRST_STEP = SUPPLY_CODE7_STEP + 2 * SUPPLY_PAIRS_CODE7;
    localparam int LAST_STEP = SUPPLY_RUN ? 2 * (SUPPLY_PAIRS + WALK_PAIRS + SUPPLY_PAIRS_CODE7 + BUSY_PAIRS) : 44;
    localparam real FINISH_DELAY = 1.0;
    localparam int NEVER = 1000;

    typedef enum logic [1:0] {IDLE, WRITE, READ} access_t;

    typedef struct packed {
        access_t     access;
        logic [3:0]  address;
        logic [15:0] word;
    } step_t;

    // MACRO SCHEDULE
    // The search leaves P on Q, so the first read of each group returns N.
    function automatic step_t macro_step(input int step);
        case (step)
            // block 0, normal
            0: return '{WRITE, 4'd4, P};
            1: return '{WRITE, 4'd5, N};
            2: return '{WRITE, 4'd6, P};
            3: return '{WRITE, 4'd7, N};
            4: return '{READ, 4'd5, N};
            5: return '{READ, 4'd4, P};
            6: return '{READ, 4'd7, N};
            7: return '{READ, 4'd6, P};
            8: return '{WRITE, 4'd4, N};
            9: return '{WRITE, 4'd5, P};
            10: return '{WRITE, 4'd6, N};
            11: return '{WRITE, 4'd7, P};
            12: return '{READ, 4'd4, N};
            13: return '{READ, 4'd5, P};
            14: return '{READ, 4'd6, N};
            15: return '{READ, 4'd7, P};

            // block 1, high-speed
            16: return '{WRITE, 4'd8, P};
            17: return '{WRITE, 4'd10, N};
            18: return '{WRITE, 4'd12, P};
            19: return '{WRITE, 4'd14, N};
            20: return '{READ, 4'd10, N};
            21: return '{READ, 4'd8, P};
            22: return '{READ, 4'd14, N};
            23: return '{READ, 4'd12, P};
            24: return '{WRITE, 4'd8, N};
            25: return '{WRITE, 4'd10, P};
            26: return '{WRITE, 4'd12, N};
            27: return '{WRITE, 4'd14, P};
            28: return '{READ, 4'd8, N};
            29: return '{READ, 4'd10, P};
            30: return '{READ, 4'd12, N};
            31: return '{READ, 4'd14, P};

            // block 1, high-speed write, idle step 36, dependable reads of both rows of each pair
            32: return '{WRITE, 4'd8, P};
            33: return '{WRITE, 4'd10, N};
            34: return '{WRITE, 4'd12, P};
            35: return '{WRITE, 4'd14, N};
            37: return '{READ, 4'd11, N};
            38: return '{READ, 4'd8, P};
            39: return '{READ, 4'd15, N};
            40: return '{READ, 4'd12, P};
            41: return '{READ, 4'd10, N};
            42: return '{READ, 4'd9, P};
            43: return '{READ, 4'd14, N};
            44: return '{READ, 4'd13, P};

            default: return '{IDLE, 4'd0, 16'h0000};
        endcase
    endfunction

    // SUPPLY SCHEDULE
    // Row pairs: pair k writes row k mod 3 and reads it back, with N for even k and P for odd k.
    // The row count is odd, so every write flips all sixteen cells of its row and every read flips
    // all of Q. The search leaves P in row 0 and on Q and N in row 1, and step 0 writes P to row 2.
    // Walk pairs, between the row pairs at the searched code and those at code 7: walk pair j
    // writes WALK_ROWS[j mod 3] and reads WALK_ROWS[(j + 2) mod 3], which pair j - 1 wrote, with P
    // for even j and N for odd j. The address runs 15, 0, 3, 15, ...: every access changes it, by
    // eight bits in three accesses, across both blocks. Row 0 holds N from the row pairs, so every
    // read flips Q; the writes of the first two walk pairs find rows 15 and 3 as the search left
    // them, and every later write flips its row.
    // Busy pairs, after those at code 7: busy pair 0 writes N to row 14 and reads it; then odd
    // busy pairs write P to row 0 and read row 15 (P since the walk), even ones write N to row 0
    // and read row 14. The address runs 0, 15, 0, 14, ...: 3.5 bits an access, with A1, A2 and
    // the block changing on every access, and D holds the word that Q returns. Every read flips
    // Q, and every write from busy pair 2 on flips row 0; busy pair 1's finds row 0 as code 7
    // left it.
    localparam logic [3:0] WALK_ROWS [SUPPLY_ROWS] = '{4'd15, 4'd3, 4'd0};

    function automatic step_t busy_step(input int busy, input bit write);
        if (busy == 0)
            return '{write ? WRITE : READ, 4'd14, N};
        if (write)
            return '{WRITE, 4'd0, busy % 2 == 1 ? P : N};
        return busy % 2 == 1 ? '{READ, 4'd15, P} : '{READ, 4'd14, N};
    endfunction

    function automatic step_t supply_step(input int step);
        int pair;
        int walk;

        if (step == 0)
            return '{WRITE, 4'd2, P};
        if (step < 0 || step > LAST_STEP)
            return '{IDLE, 4'd0, 16'h0000};
        if (step >= BUSY_FIRST_STEP)
            return busy_step((step - BUSY_FIRST_STEP) / 2, step % 2 == 1);
        if (step >= WALK_FIRST_STEP && step < SUPPLY_CODE7_STEP) begin
            walk = (step - WALK_FIRST_STEP) / 2;
            return step % 2 == 1
                ? '{WRITE, WALK_ROWS[walk % SUPPLY_ROWS], walk % 2 == 0 ? P : N}
                : '{READ, WALK_ROWS[(walk + 2) % SUPPLY_ROWS], walk % 2 == 0 ? N : P};
        end
        pair = (step - 1) / 2 - (step >= SUPPLY_CODE7_STEP ? WALK_PAIRS : 0);
        return '{step % 2 == 1 ? WRITE : READ, 4'(pair % SUPPLY_ROWS), pair % 2 == 0 ? N : P};
    endfunction

    function automatic step_t schedule(input int step);
        return SUPPLY_RUN ? supply_step(step) : macro_step(step);
    endfunction

    // Mode changes follow idle edges only.
    function automatic logic both1_after(input int step, input logic now);
        return !SUPPLY_RUN && step == 36 ? 1'b0 : now;
    endfunction

    // STATE
    int edge_index;  // the next CLK rise
    int first_edge;  // the edge of step 0
    logic search_reset_n;
    logic settled;
    logic [3:0] held_a;
    logic [15:0] held_d;

    logic search_ce;
    logic search_we;
    logic [3:0] search_a;
    logic [15:0] search_d;
    logic search_mr;
    logic [2:0] search_trim;

    initial begin
        edge_index = 0;
        first_edge = NEVER;
        search_reset_n = 1'b0;
        settled = 1'b0;
        started = 1'b0;
        finished = 1'b0;
        held_a = 4'd0;
        held_d = 16'h0000;
        pd = 1'b1;
        both1 = !SUPPLY_RUN;  // the supply run holds both blocks in normal mode
        good_reads = 5'd0;
    end

    assign tie0 = 1'b0;
    assign both0 = 1'b0;
    assign tie1 = !SUPPLY_RUN;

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
    // Step 0 goes to the edge after the search's last access, or to SEARCH_LAST.
    logic launching;
    int step;          // the step presented to the next edge
    step_t upcoming;

    assign launching = !started && edge_index >= SEARCH_FIRST && (done || fail || edge_index == SEARCH_LAST);
    assign step = started ? edge_index - first_edge : launching ? 0 : -1;
    assign upcoming = schedule(step);

    always @(posedge clk) begin
        step_t answered;  // the read whose Q this edge samples

        answered = schedule(step - 1);

        edge_index <= edge_index + 1;
        pd <= 1'b0;
        search_reset_n <= edge_index >= 1;

        if (launching) begin
            started <= 1'b1;
            first_edge <= edge_index;
            settled <= done && !fail && search_trim == fuse_code;
        end

        if (upcoming.access != IDLE)
            held_a <= upcoming.address;
        if (upcoming.access == WRITE)
            held_d <= upcoming.word;

        if (started || launching)
            both1 <= both1_after(step, both1);

        // Reads count only after a settled search.
        if (settled && answered.access == READ && qh == ql && qh == answered.word)
            good_reads <= good_reads + 5'd1;
    end

    // The run stops on finished, so it rises once good_reads has settled on the pins.
    always @(posedge clk)
        if (started && step == LAST_STEP + 1)
            finished <= #FINISH_DELAY 1'b1;

    // OUTPUTS
    logic searching;
    assign searching = edge_index >= SEARCH_FIRST && !started && !launching;

    assign ce = searching ? search_ce : upcoming.access != IDLE;
    assign we = searching ? search_we : upcoming.access == WRITE;
    assign a = searching ? search_a : upcoming.access != IDLE ? upcoming.address : held_a;
    assign d = searching ? search_d : upcoming.access == WRITE ? upcoming.word : held_d;
    assign mr = searching ? search_mr : 1'b0;
    assign trim = searching ? search_trim
                : SUPPLY_RUN && step >= SUPPLY_CODE7_STEP && step < BUSY_FIRST_STEP ? 3'd7 : fuse_code;

endmodule
