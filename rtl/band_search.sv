// DCO band search and count check by frequency count. fcount counts the CMOS mux output (the
// prescaler, fdco/2, with the mux held at t0) while fcount_en is high for GATE reference cycles
// (0.2 us), so a count is fdco x 0.1 us: 150 at 1.5 GHz, 300 at 3.0 GHz. Search: binary over the
// 64 bands at mid fine (the largest band whose count is not above the target), then the band's
// two neighbours, keeping the closest of the three, then that band at fine 0 and 1023, ENDS
// windows each (their sums give the DCO gain per LSB to about 10% at 1.5 GHz, where a band spans
// under 6 counts); the search fails when those don't bracket the target within one count.
// Check: CHECKS windows summed at the codes given (two: half the quantisation of one). Targets
// are in quarter counts (10 x the ratio in quarters).
module band_search #(
    parameter int GATE = 20,            // 0.2 us of reference
    parameter int SETTLE = 2,           // clear after a code step (DCO within 100 ppm in 50 ns)
    parameter int ENDS = 4,             // windows summed at each end of the band
    parameter int CHECKS = 2            // windows summed in a count check
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    input  logic        check,
    input  logic [11:0] target4,
    input  logic [5:0]  check_band,
    input  logic [9:0]  check_fine,
    input  logic [9:0]  fcount,
    output logic [5:0]  band,
    output logic [9:0]  fine,
    output logic        fcount_en,
    output logic        fcount_clr,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [9:0]  count,
    output logic [10:0] check_sum,
    output logic [11:0] count_lo,       // sums of ENDS windows at fine 0 and 1023
    output logic [11:0] count_hi
);

    typedef enum logic [2:0] {IDLE, BINARY, NEIGHBOUR, LOW_END, HIGH_END, CHECK} state_t;
    typedef enum logic [1:0] {CLEAR, GATED, READ} window_t;

    state_t      state;
    window_t     window;
    logic [4:0]  timer;
    logic [2:0]  bit_index;
    logic [1:0]  neighbour;
    logic [5:0]  found, best_band;
    logic [12:0] best_error;
    logic [1:0]  repeats;
    logic [12:0] found_error;   // the last kept trial's distance to the target: the found band's
    logic        found_measured;

    // the window's count against the target, in quarter counts
    logic [11:0]        count4;
    logic signed [13:0] error4;
    logic [12:0]        distance;
    assign count4   = {fcount, 2'b00};
    assign error4   = $signed({2'b00, count4}) - $signed({2'b00, target4});
    assign distance = error4 < 0 ? 13'(-error4) : 13'(error4);

    logic window_end;
    assign window_end = window == READ;

    // neighbour k = 0, 1, 2 is band - 1, band, band + 1 where it exists
    function automatic logic [5:0] neighbour_band(input logic [5:0] centre, input logic [1:0] k);
        neighbour_band = k == 2'd0 ? (centre == 6'd0 ? centre : centre - 6'd1)
                       : k == 2'd1 ? centre : (centre == 6'd63 ? centre : centre + 6'd1);
    endfunction

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state      <= IDLE;
            window     <= CLEAR;
            timer      <= '0;
            bit_index  <= '0;
            neighbour  <= '0;
            found      <= '0;
            best_band  <= '0;
            best_error <= '1;
            repeats    <= '0;
            found_error    <= '1;
            found_measured <= 1'b0;
            band       <= '0;
            fine       <= 10'd512;
            done       <= 1'b0;
            fail       <= 1'b0;
            count      <= '0;
            check_sum  <= '0;
            count_lo   <= '0;
            count_hi   <= '0;
        end else begin
            done <= 1'b0;
            // count window: clear while the codes settle, gate, then read
            if (state != IDLE) begin
                case (window)
                    CLEAR: if (timer == 5'(SETTLE - 1)) begin window <= GATED; timer <= '0; end
                           else timer <= timer + 1'b1;
                    GATED: if (timer == 5'(GATE - 1)) begin window <= READ; timer <= '0; end
                           else timer <= timer + 1'b1;
                    default: begin window <= CLEAR; timer <= '0; end
                endcase
            end
            if (start) begin
                state     <= BINARY;
                window    <= CLEAR;
                timer     <= '0;
                bit_index <= 3'd5;
                found     <= '0;
                band      <= 6'd32;
                fine      <= 10'd512;
                fail      <= 1'b0;
                found_measured <= 1'b0;
            end else if (check) begin
                state     <= CHECK;
                window    <= CLEAR;
                repeats   <= '0;
                check_sum <= '0;
                timer  <= '0;
                band   <= check_band;
                fine   <= check_fine;
            end else if (window_end) begin
                count <= fcount;
                case (state)
                    BINARY: begin
                        // keep the trial bit unless the band counts above the target
                        logic [5:0] kept;
                        kept = error4 > 0 ? band & ~(6'd1 << bit_index) : band;
                        if (error4 <= 0) begin
                            found_error    <= distance;
                            found_measured <= 1'b1;
                        end
                        if (bit_index == 3'd0) begin
                            // the found band is the last kept trial, already counted: its
                            // neighbours are counted next, and it only where no trial was kept
                            found      <= kept;
                            state      <= NEIGHBOUR;
                            neighbour  <= 2'd0;
                            best_band  <= kept;
                            best_error <= error4 <= 0 ? distance : found_measured ? found_error : '1;
                            band       <= neighbour_band(kept, 2'd0);
                        end else begin
                            bit_index <= bit_index - 1'b1;
                            band      <= kept | (6'd1 << (bit_index - 1'b1));
                        end
                    end
                    NEIGHBOUR: begin
                        logic [5:0] best;
                        best = distance < best_error ? band : best_band;
                        if (distance < best_error) begin
                            best_error <= distance;
                            best_band  <= band;
                        end
                        if (neighbour == 2'd2) begin
                            state    <= LOW_END;
                            band     <= best;
                            fine     <= 10'd0;
                            repeats  <= '0;
                            count_lo <= '0;
                            count_hi <= '0;
                        end else if (neighbour == 2'd0 && found_measured) begin
                            neighbour <= 2'd2;
                            band      <= neighbour_band(found, 2'd2);
                        end else begin
                            neighbour <= neighbour + 1'b1;
                            band      <= neighbour_band(found, neighbour + 1'b1);
                        end
                    end
                    LOW_END: begin
                        count_lo <= count_lo + 12'(fcount);
                        repeats  <= repeats + 1'b1;
                        if (repeats == 2'(ENDS - 1)) begin
                            state   <= HIGH_END;
                            fine    <= 10'd1023;
                            repeats <= '0;
                        end
                    end
                    HIGH_END: begin
                        count_hi <= count_hi + 12'(fcount);
                        repeats  <= repeats + 1'b1;
                        if (repeats == 2'(ENDS - 1)) begin
                            state <= IDLE;
                            done  <= 1'b1;
                            // the band brackets the target within one count, and the gain is positive
                            fail  <= count_hi + 12'(fcount) <= count_lo
                                  || count_lo > target4 + 12'd4
                                  || count_hi + 12'(fcount) + 12'd4 < target4;
                        end
                    end
                    CHECK: begin
                        check_sum <= check_sum + 11'(fcount);
                        repeats   <= repeats + 1'b1;
                        if (repeats == 2'(CHECKS - 1)) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end
                    end
                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign busy       = state != IDLE;
    assign fcount_clr = state == IDLE || window == CLEAR;
    assign fcount_en  = state != IDLE && window == GATED;

endmodule
