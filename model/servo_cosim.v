// dl_servo for ngspice's d_cosim, behind a search for its start, on one input and one output
// vector (bit 15 of the inputs and bit 13 of the outputs are the first node of each list in the
// instance line). The taps bench closes the delay-line servo on the transistor line and detector
// with it, at each of its clocks in turn.
//
// The search stands in for the product's start (dl_servo's acquisition from the shortest span in
// 64 LSB steps, which would take the bench some hundred cycles) and lands where it does:
//   range: from the coarse preset up, the first range whose fine 768 (pll_ctrl's MOVE_FROM)
//          is over the period: late and not guard, or guard once a range before it read short
//          (neither): ranges step by x1.37 in span, so from a span in (2/3, 1) of the period
//          the next is under 4/3 or just over it, never under 2/3. Guard with no short read
//          before it is taken as short, so the first range must not be over 4/3 at 768; where
//          it is, the search runs out of ranges and sets error;
//   fine:  successive approximation on late from 512, the step halving from 256 to 1 (shorter
//          on late, longer otherwise), as rtl/seq.sv's line re-servo does from 64.
// The search reads late and guard as they stand at the clock edge that ends a step (a stand-in
// has no use for the synchroniser's two cycles a step). A step holds its code for its cycles
// before the decision, more for a larger move: the line settles as exp(-t/tau) after a delay,
// and a decision within the residual of the step's own move ends that far off. dl_servo, with
// its synchroniser, then holds the result (its load) and tracks from it, one LSB a decision.
module servo_cosim #(
    parameter int SETTLE = 2,           // dl_servo's, as in pll_ctrl
    // cycles from a move to its decision, by the move: 256 and 128, 64 to 16, 8 to 2, 1; and a
    // range step. At taps.py's 2 ns clock the line (tt, 1 ps a 64 LSB step after a 1.7 ns delay,
    // then tau 1.1 ns) is left within an LSB of each move: 8, 6, 4 and 2 ns.
    parameter int WAIT_LARGE = 4,
    parameter int WAIT_MID = 3,
    parameter int WAIT_SMALL = 2,
    parameter int WAIT_LEAST = 1,
    // a range is read far from its flip: 6 ns leaves a 250 ps coarse step some ps off
    parameter int RANGE_WAIT = 3,
    parameter int MOVE_FROM = 768
) (
    input  logic [15:0] inputs,
    output logic [13:0] outputs
);

    logic       ref_clock, late, guard, load;
    logic [1:0] preset_coarse;
    logic [9:0] preset_fine;
    assign {ref_clock, late, guard, load, preset_coarse, preset_fine} = inputs;

    // reset for the first two reference edges, from initial values; the deck has no pin for it
    logic [1:0] power_on = 2'd0;
    always_ff @(posedge ref_clock)
        if (power_on != 2'd3)
            power_on <= power_on + 2'd1;
    logic rst;
    assign rst = power_on != 2'd3;

    // the timer's load: a step's cycles less the decision's own
    function automatic logic [3:0] wait_for(input logic [9:0] move);
        wait_for = (move >= 10'd128 ? 4'(WAIT_LARGE) : move >= 10'd16 ? 4'(WAIT_MID)
                  : move >= 10'd2 ? 4'(WAIT_SMALL) : 4'(WAIT_LEAST)) - 4'd1;
    endfunction

    typedef enum logic [1:0] {HOLD, RANGE, FINE, SERVO} phase_t;
    phase_t      phase;
    logic [1:0]  search_coarse;
    logic [9:0]  search_fine, step;
    logic [3:0]  timer;
    logic        failed;
    logic        seen_short;     // a range read short and unguarded: guard now means long
    logic [10:0] up, down;
    assign up   = {1'b0, search_fine} + {1'b0, step};
    assign down = {1'b0, search_fine} - {1'b0, step};

    always_ff @(posedge ref_clock or posedge rst) begin
        if (rst) begin
            phase         <= HOLD;
            search_coarse <= '0;
            search_fine   <= '0;
            step          <= '0;
            timer         <= '0;
            failed        <= 1'b0;
            seen_short    <= 1'b0;
        end else begin
            if (load) begin
                phase         <= RANGE;
                search_coarse <= preset_coarse;
                search_fine   <= 10'(MOVE_FROM);
                timer         <= 4'(RANGE_WAIT - 1);
                failed        <= 1'b0;
                seen_short    <= 1'b0;
            end else if (phase != HOLD && phase != SERVO && timer != 0) begin
                timer <= timer - 1'b1;
            end else if (phase == RANGE) begin
                if (late && !guard || guard && seen_short) begin
                    phase       <= FINE;
                    search_fine <= 10'd512;
                    step        <= 10'd256;
                    timer       <= wait_for(10'd256);
                end else if (search_coarse != 2'd3) begin
                    seen_short    <= seen_short || !guard;
                    search_coarse <= search_coarse + 1'b1;
                    timer         <= 4'(RANGE_WAIT - 1);
                end else begin
                    phase  <= HOLD;
                    failed <= 1'b1;
                end
            end else if (phase == FINE) begin
                if (step == 0) begin
                    phase <= SERVO;
                end else begin
                    search_fine <= late ? (down[10] ? 10'd0 : down[9:0])
                                                : (up[10] ? 10'd1023 : up[9:0]);
                    step        <= step >> 1;
                    // after the last move, one cycle: dl_servo loads the code on the next edge
                    timer       <= wait_for(step);
                end
            end
        end
    end

    logic [1:0] coarse;
    logic [9:0] fine;
    logic       tracking, error;

    dl_servo #(
        .ACQUIRE_STEP(64),
        .SETTLE(SETTLE),
        .MOVE_FROM(MOVE_FROM)
    ) servo (
        .clk(ref_clock),
        .rst,
        .load(phase != SERVO),
        .acquire(1'b0),
        .preset_coarse(search_coarse),
        .preset_fine(search_fine),
        .late,
        .guard,
        .coarse,
        .fine,
        .tracking,
        .error
    );

    // The line takes the search's codes at once (through dl_servo's register a step would lose
    // a cycle of settling), then the servo's: dl_servo loads the last code on the edge that ends
    // the search, so the handover holds the code. tracking is high once the servo runs; error
    // is the servo's, or a search that found no range.
    logic [1:0] line_coarse;
    logic [9:0] line_fine;
    assign line_coarse = phase == SERVO ? coarse : search_coarse;
    assign line_fine   = phase == SERVO ? fine : search_fine;
    assign outputs = {line_coarse, line_fine, phase == SERVO && tracking, error || failed};

endmodule
