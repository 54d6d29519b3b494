// Margin-read search for the sense-enable delay code of ardpairsram.
module trim_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] q,
    input  logic [15:0] q_valid,
    output logic        ce,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] din,
    output logic        mr,
    output logic [2:0]  trim,
    output logic [2:0]  fuse_code,
    output logic        done,
    output logic        fail
);

    localparam logic [15:0] PATTERN_ZERO = 16'h5555;  // address 0
    localparam logic [15:0] PATTERN_ONE = 16'hAAAA;   // address 1
    localparam logic [2:0] LAST_CODE = 3'd7;

    typedef enum logic [2:0] {
        WRITE_ZERO,
        WRITE_ONE,
        READ_ZERO,
        READ_ONE,
        DRAIN,
        FINISHED
    } state_t;

    state_t state;
    logic access;       // CE of the presented access
    logic first_right;  // address 0 read at the code under test
    logic zero_right;
    logic one_right;

    // An invalid bit never counts as right.
    assign zero_right = (&q_valid) && (q == PATTERN_ZERO);
    assign one_right = (&q_valid) && (q == PATTERN_ONE);

    // Reset holds CE low while its state already presents the first write,
    // so the first edge after release carries that write.
    assign ce = access && rst_n;

    // SEARCH
    // The state names the access presented to the next edge, and the Q
    // sampled at that edge answers the read before it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WRITE_ZERO;
            first_right <= 1'b0;
            access <= 1'b1;
            we <= 1'b1;
            addr <= 4'd0;
            din <= PATTERN_ZERO;
            mr <= 1'b1;
            trim <= 3'd0;
            fuse_code <= 3'd0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            case (state)
                WRITE_ZERO: begin
                    state <= WRITE_ONE;
                    addr <= 4'd1;
                    din <= PATTERN_ONE;
                end

                WRITE_ONE: begin
                    state <= READ_ZERO;
                    we <= 1'b0;
                    addr <= 4'd0;
                end

                // Q holds the address 1 read of the previous code.
                READ_ZERO: begin
                    if (trim != 3'd0 && first_right && one_right) begin
                        state <= FINISHED;
                        access <= 1'b0;
                        mr <= 1'b0;
                        fuse_code <= trim;
                        done <= 1'b1;
                    end else begin
                        state <= READ_ONE;
                        addr <= 4'd1;
                    end
                end

                // Q holds the address 0 read of this code.
                READ_ONE: begin
                    first_right <= zero_right;
                    addr <= 4'd0;
                    if (trim == LAST_CODE) begin
                        state <= DRAIN;
                        access <= 1'b0;
                    end else begin
                        state <= READ_ZERO;
                        trim <= trim + 3'd1;
                    end
                end

                // A pass at the last code has no guard step, so it fails too.
                DRAIN: begin
                    state <= FINISHED;
                    mr <= 1'b0;
                    fuse_code <= LAST_CODE;
                    fail <= 1'b1;
                end

                default: ;
            endcase
        end
    end

endmodule
