// Bang-bang servo that holds the delay line's span (t0 to t8) at one prescaler period.
// Acquisition starts from the shortest span and lengthens it until the detector reads
// (late, guard) = (1, 0), the first point past one period; only there is late unambiguous.
// Tracking then moves the code against the majority of 4 late decisions, with a step that
// starts at the acquisition step and halves at each reversal down to 1 LSB. Guard in
// tracking means the span left (2/3, 4/3) of a period, so acquisition starts over. A code
// that would pass either end of its range stops the servo with error set. A first hit at a
// fine code of MOVE_FROM or more moves once to the next coarse range and acquires there from
// its fine 0, which leaves the code further from both rails (ranges overlap by >= 30%).
// A step that changes the coarse code waits COARSE_SETTLE cycles in place of SETTLE: the line
// takes longer than a reference cycle to settle after a coarse step.
module dl_servo #(
    parameter int ACQUIRE_STEP = 16,
    parameter int SETTLE = 2,
    parameter int COARSE_SETTLE = SETTLE,
    parameter int MOVE_FROM = 1024      // 1024: never move
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       load,
    input  logic       acquire,
    input  logic [1:0] preset_coarse,
    input  logic [9:0] preset_fine,
    input  logic       late,
    input  logic       guard,
    output logic [1:0] coarse,
    output logic [9:0] fine,
    output logic       tracking,
    output logic       error
);

    typedef enum logic [1:0] {IDLE, ACQUIRE, TRACK, HALT} state_t;

    // late and guard come from the delay line's clock domain
    logic [1:0] late_sync, guard_sync;
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            late_sync  <= '0;
            guard_sync <= '0;
        end else begin
            late_sync  <= {late_sync[0], late};
            guard_sync <= {guard_sync[0], guard};
        end
    end
    logic late_now, guard_now;
    assign late_now  = late_sync[1];
    assign guard_now = guard_sync[1];

    state_t     state;
    logic [3:0] wait_count;
    logic [1:0] vote_count;
    logic [2:0] late_votes;
    logic [9:0] step;
    logic       last_longer;
    logic       moved;

    // a decision only counts once the code it follows has passed the synchroniser
    logic settled;
    assign settled = wait_count == 0;

    logic [2:0] votes;
    assign votes = late_votes + 3'(late_now);

    // tracking step: shorter on 3 or 4 late, longer on 0 or 1, hold on a tie
    logic       decide, shorten, lengthen;
    assign decide   = state == TRACK && settled && vote_count == 2'd3;
    assign shorten  = decide && votes >= 3;
    assign lengthen = decide && votes <= 1;

    logic [9:0] next_step;
    assign next_step = (shorten && last_longer) || (lengthen && !last_longer)
                     ? (step > 1 ? step >> 1 : 10'd1) : step;

    logic [10:0] fine_up, fine_down;
    assign fine_up   = {1'b0, fine} + {1'b0, next_step};
    assign fine_down = {1'b0, fine} - {1'b0, next_step};

    logic [10:0] acquire_up;
    assign acquire_up = {1'b0, fine} + 11'(ACQUIRE_STEP);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state       <= IDLE;
            coarse      <= '0;
            fine        <= '0;
            wait_count  <= '0;
            vote_count  <= '0;
            late_votes  <= '0;
            step        <= 10'd1;
            last_longer <= 1'b0;
            moved       <= 1'b0;
            error       <= 1'b0;
        end else if (load) begin
            if (acquire) begin
                state  <= ACQUIRE;
                coarse <= '0;
                fine   <= '0;
            end else begin
                state  <= TRACK;
                coarse <= preset_coarse;
                fine   <= preset_fine;
            end
            wait_count  <= (acquire ? 2'd0 : preset_coarse) != coarse ? 4'(COARSE_SETTLE) : 4'(SETTLE);
            vote_count  <= '0;
            late_votes  <= '0;
            step        <= 10'd1;
            last_longer <= 1'b0;
            moved       <= 1'b0;
            error       <= 1'b0;
        end else if (!settled) begin
            wait_count <= wait_count - 1'b1;
        end else begin
            case (state)
                ACQUIRE: begin
                    wait_count <= 4'(SETTLE);
                    if (late_now && !guard_now && !moved && {1'b0, fine} >= 11'(MOVE_FROM)
                        && coarse != 2'd3) begin
                        moved      <= 1'b1;
                        coarse     <= coarse + 1'b1;
                        fine       <= '0;
                        wait_count <= 4'(COARSE_SETTLE);
                    end else if (late_now && !guard_now) begin
                        state       <= TRACK;
                        step        <= 10'(ACQUIRE_STEP);
                        last_longer <= 1'b1;
                        vote_count  <= '0;
                        late_votes  <= '0;
                    end else if (!acquire_up[10]) begin
                        fine <= acquire_up[9:0];
                    end else if (coarse != 2'd3) begin
                        coarse     <= coarse + 1'b1;
                        fine       <= '0;
                        wait_count <= 4'(COARSE_SETTLE);
                    end else begin
                        state <= HALT;
                        error <= 1'b1;
                    end
                end
                TRACK: begin
                    if (guard_now) begin
                        state      <= ACQUIRE;
                        moved      <= 1'b0;
                        coarse     <= '0;
                        fine       <= '0;
                        wait_count <= coarse != 2'd0 ? 4'(COARSE_SETTLE) : 4'(SETTLE);
                    end else if (!decide) begin
                        vote_count <= vote_count + 1'b1;
                        late_votes <= votes;
                    end else begin
                        vote_count <= '0;
                        late_votes <= '0;
                        if (shorten || lengthen) begin
                            step        <= next_step;
                            last_longer <= lengthen;
                            wait_count  <= 4'(SETTLE);
                            if (shorten && fine_down[10]) begin
                                state <= HALT;
                                error <= 1'b1;
                            end else if (lengthen && fine_up[10]) begin
                                state <= HALT;
                                error <= 1'b1;
                            end else begin
                                fine <= shorten ? fine_down[9:0] : fine_up[9:0];
                            end
                        end
                    end
                end
                default: ;
            endcase
        end
    end

    assign tracking = state == TRACK;

endmodule
