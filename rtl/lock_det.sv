// Lock detection and gear selection for the PI filter, from the phase detector's early bit.
// A gear settles once enough sign changes of the decision have come, each ending a run of one
// sign no longer than the gear's limit, and, in gears with a window, a window of decisions ends
// with its late and early counts close (the integral has converged). The shift down then comes
// HOLD decisions into a run, so that the old step, reversed for a cycle, has taken back most of
// the crossing's overshoot; a run beyond the limit clears the changes counted (and, in gears
// without a window, the gear's progress). A run as long as the gear's up limit steps back one
// gear; in the last gear, tracking, that is loss of lock, as is the PI filter's integral at a
// rail (flag lost, held until load). Gears are bit-true to LockDetect in model/gears.py.
module lock_det #(
    parameter int HOLD = 2
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       load,
    input  logic [2:0] first_gear,
    input  logic       early,
    input  logic       at_rail,
    output logic [2:0] gear,
    output logic       lost
);

    // rule of the gear in force: changes needed, longest run, window (0: none), balance, up
    logic [3:0] need;
    logic [7:0] limit, up;
    logic [5:0] window;
    logic [5:0] balance_limit;
    always_comb begin
        case (gear)
            3'd0:    begin need = 4'd1; limit = 8'd4;   window = 6'd0;  balance_limit = 6'd0; up = 8'd255; end
            3'd1:    begin need = 4'd2; limit = 8'd6;   window = 6'd0;  balance_limit = 6'd0; up = 8'd16;  end
            3'd2:    begin need = 4'd2; limit = 8'd4;   window = 6'd16; balance_limit = 6'd4; up = 8'd16;  end
            3'd3:    begin need = 4'd2; limit = 8'd4;   window = 6'd32; balance_limit = 6'd2; up = 8'd255; end
            default: begin need = 4'd0; limit = 8'd0;   window = 6'd0;  balance_limit = 6'd0; up = 8'd255; end
        endcase
    end

    logic              primed, last, settled;
    logic [7:0]        run;
    logic [3:0]        changes;
    logic [5:0]        count;
    logic signed [6:0] balance;

    // this decision's counts
    logic              change;
    logic [7:0]        run_next;
    logic [3:0]        changes_next;
    logic [5:0]        count_next;
    logic signed [6:0] balance_next;
    logic [5:0]        imbalance;
    assign change       = primed && early != last;
    assign run_next     = change ? 8'd1 : run == 8'd255 ? run : run + 8'd1;
    // a change counts only where it ends a run within the limit
    assign changes_next = !change ? changes : run > limit ? 4'd0 : changes == 4'd15 ? changes : changes + 4'd1;
    assign count_next   = count == 6'd63 ? count : count + 6'd1;
    assign balance_next = early ? balance - 7'sd1 : balance + 7'sd1;
    assign imbalance    = balance_next < 0 ? 6'(-balance_next) : 6'(balance_next);

    logic tracking_gear, step_up, fail, window_end, settled_next;
    assign tracking_gear = gear == 3'd4;
    assign step_up       = gear != 3'd0 && run_next >= up;
    assign fail          = !tracking_gear && run_next > limit;
    assign window_end    = window != 6'd0 && count_next >= window;
    assign settled_next  = window == 6'd0 ? settled || changes_next >= need
                         : window_end ? settled || (changes_next >= need && imbalance <= balance_limit)
                         : settled;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            gear    <= '0;
            lost    <= 1'b0;
            primed  <= 1'b0;
            last    <= 1'b0;
            run     <= '0;
            changes <= '0;
            count   <= '0;
            balance <= '0;
            settled <= 1'b0;
        end else if (load) begin
            gear    <= first_gear;
            lost    <= 1'b0;
            primed  <= 1'b0;
            last    <= 1'b0;
            run     <= '0;
            changes <= '0;
            count   <= '0;
            balance <= '0;
            settled <= 1'b0;
        end else begin
            primed <= 1'b1;
            last   <= early;
            if (at_rail)
                lost <= 1'b1;
            if (step_up) begin
                gear    <= gear - 3'd1;
                lost    <= lost | tracking_gear;
                run     <= '0;
                changes <= '0;
                count   <= '0;
                balance <= '0;
                settled <= 1'b0;
            end else if (tracking_gear) begin
                run <= run_next;
            end else if (fail && window != 6'd0 && !window_end) begin
                // a window runs on through a long run, which only clears the changes: under
                // detector noise a window free of runs over the limit is rare, and gear 3 waited
                // microseconds for one
                run     <= run_next;
                changes <= '0;
                count   <= count_next;
                balance <= balance_next;
            end else if (fail) begin
                run     <= run_next;
                changes <= '0;
                count   <= '0;
                balance <= '0;
                settled <= 1'b0;
            end else if (settled_next && run_next == 8'(HOLD)) begin
                gear    <= gear + 3'd1;
                run     <= run_next;
                changes <= '0;
                count   <= '0;
                balance <= '0;
                settled <= 1'b0;
            end else if (window_end) begin
                run     <= run_next;
                changes <= '0;
                count   <= '0;
                balance <= '0;
                settled <= settled_next;
            end else begin
                run     <= run_next;
                changes <= changes_next;
                count   <= count_next;
                balance <= balance_next;
                settled <= settled_next;
            end
        end
    end

endmodule
