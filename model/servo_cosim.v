// dl_servo alone for ngspice's d_cosim, on one input and one output vector (bit 15 of the
// inputs and bit 13 of the outputs are the first node of each list in the instance line).
// The taps bench closes the delay-line servo on the transistor line and detector with it.
module servo_cosim #(
    parameter int ACQUIRE_STEP = 16,
    parameter int SETTLE = 2
) (
    input  logic [15:0] inputs,
    output logic [13:0] outputs
);

    logic       ref_clock, late, guard, load;
    logic [1:0] preset_coarse;
    logic [9:0] preset_fine;
    assign {ref_clock, late, guard, load, preset_coarse, preset_fine} = inputs;

    // reset for the first two reference edges, from initial values; the deck has no pin for it.
    // load presets the codes while high (the sequencer's !running), and the servo tracks from them.
    logic [1:0] power_on = 2'd0;
    always_ff @(posedge ref_clock)
        if (power_on != 2'd3)
            power_on <= power_on + 2'd1;

    logic [1:0] coarse;
    logic [9:0] fine;
    logic       tracking, error;

    dl_servo #(
        .ACQUIRE_STEP(ACQUIRE_STEP),
        .SETTLE(SETTLE)
    ) servo (
        .clk(ref_clock),
        .rst(power_on != 2'd3),
        .load,
        .acquire(1'b0),
        .preset_coarse,
        .preset_fine,
        .late,
        .guard,
        .coarse,
        .fine,
        .tracking,
        .error
    );

    assign outputs = {coarse, fine, tracking, error};

endmodule
