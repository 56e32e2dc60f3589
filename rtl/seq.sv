// Start-up, relock and standby sequencer. Cold start: bias settles, band search by count (mux
// held at t0, divider counter in reset), fine preset from the count and the DCO gain per LSB
// measured by the search, delay-line servo from its shortest span, then phase acquisition
// through the gears (counter released on a reference edge) to tracking, which is lock. Standby
// holds the codes with the tails off; exit, and loss of lock, take the relock path: a count at
// the held codes (counter in reset), a fine preset from it (one band step where the code would
// lie within one count of a rail; a rail reached while running steps the band at once), then
// acquisition with the line re-servoed alongside. A ratio change discards the held codes and
// starts from band search; a calibration that can't succeed stops in FAIL with its cause.
module seq #(
    parameter int BIAS_CYCLES = 30,     // cold bias start, 0.3 us
    // wake from standby on the keeper before the count: the bias row of architecture.md has the
    // DCO within 100 ppm 50 ns after standby exit (the whole bias within 0.2 us, before the
    // line's re-servo reads its detector, which comes after the count)
    parameter int WAKE_CYCLES = 5,
    parameter int SERVO_SETTLE = 32,    // servo tracking, its step halving from 64 LSB toward 1
    parameter int SAR_WAIT = 2,         // cycles waited after a line step: three cycles a step
                                        // (two synchroniser flops, then the decision)
    parameter int SAR_COARSE_WAIT = 3,  // after a coarse step, which settles to 2 ps in up to
                                        // 12.2 ns (dline bench, slow): a cycle more
    parameter int MARGIN = 64,          // line fine code kept from either rail at wake
    parameter int COARSE_STEP = 512     // fine LSB of line span in one coarse step, about
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        preset_start,   // run from the preset ports at once (transistor decks)
    input  logic        standby,
    input  logic        ratio_changed,  // an accepted ratio write
    input  logic [11:0] target4,        // count target in quarter counts
    input  logic [9:0]  band_step,      // fine LSB of DCO frequency in one band step
    input  logic [5:0]  preset_band,
    input  logic [9:0]  preset_fine,
    input  logic [1:0]  preset_dlc,
    input  logic [9:0]  preset_dlf,
    input  logic        late,
    // band search
    output logic        search_start,
    output logic        search_check,
    input  logic        search_done,
    input  logic [5:0]  search_band,
    input  logic        search_fail,
    input  logic [10:0] search_count,   // two windows summed: half counts
    input  logic [11:0] count_lo,       // four windows summed: quarter counts
    input  logic [11:0] count_hi,
    // filter, lock detect, servo
    input  logic [9:0]  filter_fine,
    input  logic [2:0]  gear,
    input  logic        lost,
    input  logic        fine_rail,
    input  logic [1:0]  servo_coarse,
    input  logic [9:0]  servo_fine,
    input  logic        servo_tracking,
    input  logic        servo_error,
    output logic        loop_load,      // filter and lock detect held at the preset
    output logic        servo_load,
    output logic        servo_acquire,
    output logic        line_own,       // line codes from here (held, re-servo)
    output logic [5:0]  band,
    output logic [9:0]  fine_preset,
    output logic [1:0]  line_coarse,
    output logic [9:0]  line_fine,
    // analog controls
    output logic        power_down,
    output logic        div_reset,
    output logic        accum_en,
    output logic        locked,
    output logic        cal_error,
    output logic [1:0]  cause,
    output logic [3:0]  state_code
);

    typedef enum logic [3:0] {RESET, BIAS, SEARCH, PRESET, SERVO, ACQUIRE, LOCKED, STANDBY, WAKE,
                              CHECK, PREDICT, FAIL, STEP} state_t;
    localparam logic [1:0] NO_BAND = 2'd1, LINE_RAIL = 2'd2, FINE_RAIL = 2'd3;

    state_t     state;
    logic [9:0] timer;
    logic       held_valid;     // codes from a lock at the running ratio
    logic       presetting;     // preset mode: the legacy start from the ports
    assign state_code = state;

    // sequential divider, for the cold preset 1023 x / span and the inverse 1023 x 256 / span (x and
    // span = count_hi - count_lo in quarter counts); a relock multiplies by the inverse
    logic [23:0] quotient;
    logic [12:0] remainder;
    logic [4:0]  div_count;
    logic        dividing, negative, inverting;
    logic [17:0] inverse;           // 1023 x 256 / span: fine LSB a quarter count, x 256
    logic [11:0] span;
    logic [23:0] quotient_1, quotient_2;
    logic [12:0] remainder_1, remainder_2;
    assign span = count_hi - count_lo;

    // one restoring step; two a clock
    function automatic logic [36:0] divide_step(input logic [12:0] r, input logic [23:0] q, input logic [11:0] d);
        logic [13:0] shifted;
        shifted = {r, q[23]};
        divide_step = shifted >= {2'b00, d} ? {13'(shifted - {2'b00, d}), q[22:0], 1'b1}
                                            : {shifted[12:0], q[22:0], 1'b0};
    endfunction
    assign {remainder_1, quotient_1} = divide_step(remainder, quotient, span);
    assign {remainder_2, quotient_2} = divide_step(remainder_1, quotient_1, span);

    function automatic logic [23:0] times1023(input logic [12:0] x);
        times1023 = ({11'd0, x} << 10) - {11'd0, x};
    endfunction

    // count against the target
    logic signed [14:0] shortfall;      // target - count, quarter counts
    assign shortfall = $signed({3'b000, target4}) - $signed({2'b00, search_count, 1'b0});
    logic signed [13:0] above_lo;
    assign above_lo = $signed({2'b00, target4}) - $signed({2'b00, count_lo});

    // predicted fine code and its distance to the rails, in counts: within one count of a rail
    // where (distance x span) < 4 x 1023
    logic [13:0]        shortfall_size;
    logic [31:0]        offset_product;
    logic [14:0]        offset;
    logic signed [15:0] predicted;
    assign negative       = shortfall < 0;
    assign shortfall_size = negative ? 14'(-shortfall) : 14'(shortfall);
    assign offset_product = 32'(shortfall_size) * 32'(inverse);
    assign offset         = offset_product[31:8] > 24'd16383 ? 15'd16383 : offset_product[22:8];
    assign predicted = negative ? $signed({6'd0, fine_preset}) - $signed({1'b0, offset})
                                : $signed({6'd0, fine_preset}) + $signed({1'b0, offset});
    logic        near_low, near_high;
    logic [27:0] low_product, high_product;
    assign low_product  = predicted < 0 ? '0 : 28'(predicted) * 28'(span);
    assign high_product = predicted > 1023 ? '0 : 28'(16'sd1023 - predicted) * 28'(span);
    assign near_low  = predicted < 0 || low_product < 28'd4092;
    assign near_high = predicted > 1023 || high_product < 28'd4092;

    function automatic logic [9:0] clamp(input logic signed [15:0] code);
        clamp = code < 0 ? 10'd0 : code > 1023 ? 10'd1023 : code[9:0];
    endfunction

    // line re-servo: successive approximation on late around the held code
    logic [1:0] late_sync;
    logic [6:0] sar_step;
    logic       coarse_stepped;
    logic [10:0] sar_up, sar_down;
    assign sar_up   = {1'b0, line_fine} + {4'd0, sar_step};
    assign sar_down = {1'b0, line_fine} - {4'd0, sar_step};

    // the servo has reached tracking in this SERVO state. With the DCO held at its preset the
    // span can't leave (2/3, 4/3) of a period, so a guard restart after that means the hit was
    // the alias at two periods: a line whose shortest span lies between one and two periods,
    // which no code serves
    logic servo_hit;
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            servo_hit <= 1'b0;
        else
            servo_hit <= state == SERVO && (servo_hit || servo_tracking);
    end

    // a search or count runs once per entry to SEARCH or CHECK
    logic search_running;
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            search_running <= 1'b0;
        else if (!(state == SEARCH || state == CHECK) || search_done || ratio_changed)
            search_running <= 1'b0;
        else
            search_running <= 1'b1;
    end


    logic running_loop;
    assign running_loop = state == ACQUIRE || state == LOCKED;

    // a rail reached: the integral at a rail, or lock lost with the code at a rail
    logic at_rail;
    assign at_rail = fine_rail || (lost && (filter_fine == 10'd0 || filter_fine == 10'd1023));

    // Line re-servo after a relock's preset, alongside phase acquisition: successive approximation
    // on late around the held code, 64 LSB down to 1, three cycles a step; a result within MARGIN
    // of a rail steps the coarse range once, with the fine code preset across, and goes again.
    // Beside acquisition, not before it: the DCO is then nearer its final rate, whose period the
    // line must match, and the relock is 0.2 us shorter; the tap error it adds (under 60 ps
    // for the first steps) is small against the first gear's 42 ps steps and a wake phase of
    // up to a prescaler period.
    logic       sar_active;
    logic [1:0] sar_timer;
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            sar_active     <= 1'b0;
            sar_timer      <= '0;
            sar_step       <= '0;
            coarse_stepped <= 1'b0;
        end else if (state == PREDICT) begin
            sar_active     <= 1'b1;
            sar_timer      <= 2'(SAR_WAIT);
            sar_step       <= 7'd64;
            coarse_stepped <= 1'b0;
        end else if (!(running_loop || state == STEP)) begin
            sar_active <= 1'b0;
        end else if (sar_active && sar_timer != 0) begin
            sar_timer <= sar_timer - 1'b1;
        end else if (sar_active) begin
            sar_timer <= 2'(SAR_WAIT);
            if (sar_step != 0) begin
                sar_step <= sar_step >> 1;
            end else if (!coarse_stepped && (line_fine < 10'(MARGIN) && line_coarse != 2'd0
                                             || line_fine > 10'(1023 - MARGIN) && line_coarse != 2'd3)) begin
                coarse_stepped <= 1'b1;
                sar_step       <= 7'd64;
                sar_timer      <= 2'(SAR_COARSE_WAIT);
            end else begin
                sar_active <= 1'b0;
            end
        end
    end
    // the line codes the re-servo sets
    logic       sar_move, sar_coarse_down, sar_coarse_up;
    assign sar_move        = sar_active && sar_timer == 0 && sar_step != 0 && (running_loop || state == STEP);
    assign sar_coarse_down = sar_active && sar_timer == 0 && sar_step == 0 && !coarse_stepped
                          && line_fine < 10'(MARGIN) && line_coarse != 2'd0 && (running_loop || state == STEP);
    assign sar_coarse_up   = sar_active && sar_timer == 0 && sar_step == 0 && !coarse_stepped
                          && line_fine > 10'(1023 - MARGIN) && line_coarse != 2'd3 && (running_loop || state == STEP);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state          <= RESET;
            timer          <= '0;
            held_valid     <= 1'b0;
            presetting     <= 1'b0;
            band           <= '0;
            fine_preset    <= '0;
            line_coarse    <= '0;
            line_fine      <= '0;
            quotient       <= '0;
            remainder      <= '0;
            div_count      <= '0;
            dividing       <= 1'b0;
            inverting      <= 1'b0;
            inverse        <= '0;
            late_sync      <= '0;
            div_reset      <= 1'b1;
            cal_error      <= 1'b0;
            cause          <= '0;
        end else begin
            late_sync <= {late_sync[0], late};
            // shorter on late, longer otherwise; the step halves
            if (sar_move)
                line_fine <= late_sync[1] ? (sar_down[10] ? 10'd0 : sar_down[9:0])
                                          : (sar_up[10] ? 10'd1023 : sar_up[9:0]);
            else if (sar_coarse_down) begin
                line_coarse <= line_coarse - 1'b1;
                line_fine   <= line_fine + 10'(COARSE_STEP);
            end else if (sar_coarse_up) begin
                line_coarse <= line_coarse + 1'b1;
                line_fine   <= line_fine - 10'(COARSE_STEP);
            end
            if (dividing) begin
                quotient  <= quotient_2;
                remainder <= remainder_2;
                div_count <= div_count - 5'd2;
                if (div_count == 5'd2)
                    dividing <= 1'b0;
            end
            if (timer != 0)
                timer <= timer - 1'b1;
            if (search_start) begin
                cal_error <= 1'b0;
                cause     <= '0;
            end

            if (state == RESET) begin
                presetting  <= preset_start;
                band        <= preset_band;
                fine_preset <= preset_fine;
                line_coarse <= preset_dlc;
                line_fine   <= preset_dlf;
                if (preset_start) begin
                    state     <= ACQUIRE;
                    div_reset <= 1'b0;
                end else begin
                    state <= BIAS;
                    timer <= 10'(BIAS_CYCLES);
                end
            end else if (presetting) begin
                // the legacy run from the presets: gears and lock flag only
                if (gear == 3'd4)
                    state <= LOCKED;
                else
                    state <= ACQUIRE;
            end else if (ratio_changed && !(state == STANDBY || state == BIAS || state == WAKE)) begin
                // rate change while running: discard the codes, search again
                held_valid <= 1'b0;
                div_reset  <= 1'b1;
                state      <= SEARCH;
            end else if (ratio_changed) begin
                // in standby or while the bias settles: the wake goes to band search
                held_valid <= 1'b0;
            end else if (standby && state != STANDBY) begin
                if (running_loop) begin
                    fine_preset <= filter_fine;
                    line_coarse <= servo_coarse;
                    line_fine   <= servo_fine;
                end
                div_reset <= 1'b1;
                state     <= STANDBY;
            end else begin
                case (state)
                    BIAS:
                        if (timer == 0)
                            state <= SEARCH;
                    SEARCH:
                        // one cycle to start the search, then wait for it
                        if (search_done) begin
                            band <= search_band;
                            if (search_fail) begin
                                state     <= FAIL;
                                cal_error <= 1'b1;
                                cause     <= NO_BAND;
                            end else begin
                                state <= PRESET;
                                if (above_lo > 0) begin
                                    quotient  <= times1023(above_lo[12:0]);
                                    remainder <= '0;
                                    div_count <= 5'd24;
                                    dividing  <= 1'b1;
                                end else begin
                                    quotient <= '0;
                                end
                                inverting <= 1'b0;
                                fine_preset <= '0;
                            end
                        end
                    PRESET:
                        // the preset, then the inverse of the gain for relock predictions
                        if (!dividing && !inverting) begin
                            fine_preset <= quotient > 24'd1023 ? 10'd1023 : quotient[9:0];
                            quotient    <= 24'(1023 * 256);
                            remainder   <= '0;
                            div_count   <= 5'd24;
                            dividing    <= 1'b1;
                            inverting   <= 1'b1;
                        end else if (!dividing) begin
                            inverse <= quotient > 24'h3ffff ? 18'h3ffff : quotient[17:0];
                            state   <= SERVO;
                            timer   <= 10'(SERVO_SETTLE);
                        end
                    SERVO:
                        if (servo_error || servo_hit && !servo_tracking) begin
                            state     <= FAIL;
                            cal_error <= 1'b1;
                            cause     <= LINE_RAIL;
                        end else if (!servo_tracking) begin
                            timer <= 10'(SERVO_SETTLE);
                        end else if (timer == 0) begin
                            state     <= ACQUIRE;
                            div_reset <= 1'b0;
                        end
                    ACQUIRE, LOCKED:
                        if (servo_error) begin
                            state     <= FAIL;
                            cal_error <= 1'b1;
                            cause     <= LINE_RAIL;
                        end else if (at_rail && ((filter_fine[9] && band == 6'd63) || (!filter_fine[9] && band == 6'd0))) begin
                            state     <= FAIL;
                            cal_error <= 1'b1;
                            cause     <= FINE_RAIL;
                        end else if (at_rail) begin
                            // a rail reached: one band step toward it, the fine code preset across
                            state <= STEP;
                            if (filter_fine[9]) begin
                                band        <= band + 1'b1;
                                fine_preset <= clamp($signed({6'd0, filter_fine}) - $signed({6'd0, band_step}));
                            end else begin
                                band        <= band - 1'b1;
                                fine_preset <= clamp($signed({6'd0, filter_fine}) + $signed({6'd0, band_step}));
                            end
                        end else if (lost) begin
                            // loss of lock or a fine rail: relock from a count
                            fine_preset <= filter_fine;
                            line_coarse <= servo_coarse;
                            line_fine   <= servo_fine;
                            div_reset   <= 1'b1;
                            state       <= CHECK;
                        end else if (gear == 3'd4) begin
                            state      <= LOCKED;
                            held_valid <= 1'b1;
                        end else begin
                            state <= ACQUIRE;
                        end
                    STANDBY:
                        if (!standby) begin
                            state <= WAKE;
                            timer <= 10'(WAKE_CYCLES);
                        end
                    WAKE:
                        if (timer == 0 && held_valid)
                            state <= CHECK;
                        else if (timer == 0)
                            state <= SEARCH;
                    CHECK:
                        if (search_done)
                            state <= PREDICT;
                    PREDICT:
                        begin
                            // one band step where the code would lie within a count of a rail
                            if (near_low && band != 6'd0) begin
                                band        <= band - 1'b1;
                                fine_preset <= clamp(predicted + $signed({6'd0, band_step}));
                            end else if (near_high && band != 6'd63) begin
                                band        <= band + 1'b1;
                                fine_preset <= clamp(predicted - $signed({6'd0, band_step}));
                            end else begin
                                fine_preset <= clamp(predicted);
                            end
                            if ((near_low && band == 6'd0) || (near_high && band == 6'd63)) begin
                                state     <= FAIL;
                                cal_error <= 1'b1;
                                cause     <= FINE_RAIL;
                            end else begin
                                // a cycle to load the preset, then the counter is released
                                state <= STEP;
                            end
                        end
                    STEP: begin
                        state     <= ACQUIRE;
                        div_reset <= 1'b0;
                    end
                    FAIL: ;
                    default: state <= RESET;
                endcase
            end
        end
    end

    assign search_start  = (state == SEARCH && !search_running) && !presetting;
    assign search_check  = state == CHECK && !search_running;
    assign loop_load     = !running_loop;
    logic relocking;
    assign relocking     = state == STANDBY || state == WAKE || state == CHECK || state == PREDICT
                        || sar_active;
    // cold: held at the shortest span until SERVO; relock: held at the line codes here
    assign servo_load    = state == RESET || sar_active
                        || !(presetting || state == SERVO || running_loop || state == STEP);
    assign servo_acquire = !relocking;
    assign line_own      = !presetting && relocking;
    assign power_down    = state == STANDBY;
    assign accum_en      = running_loop || state == STEP;
    assign locked        = state == LOCKED;

endmodule
