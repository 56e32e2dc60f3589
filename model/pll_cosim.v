// pll_ctrl for ngspice's d_cosim, on one input and one output vector (bit 31 is the first
// node of each list in the instance line). The logic starts from the preset ports (preset_start);
// the sequencer's ports, standby and the count are tied off.
module pll_cosim #(
    parameter int LSB_PPB = 37400,
    parameter bit SERVO_ACQUIRE = 1'b0,
    parameter int FIRST_GEAR = 0
) (
    input  logic [31:0] inputs,
    output logic [31:0] outputs
);

    logic       ref_clock, early, late, guard;
    logic [5:0] preset_band;
    logic [9:0] preset_fine;
    logic [1:0] preset_dlc;
    logic [9:0] preset_dlf;
    assign {ref_clock, early, late, guard, preset_band, preset_fine, preset_dlc, preset_dlf} = inputs;

    // Reset for the first three reference edges, from initial values: the deck has no pin for
    // it, and the codes show the presets meanwhile.
    logic [1:0] power_on = 2'd0;
    always_ff @(posedge ref_clock)
        if (power_on != 2'd3)
            power_on <= power_on + 2'd1;

    logic [5:0] band;
    logic [9:0] fine;
    logic [1:0] dlc;
    logic [9:0] dlf;
    logic       tracking, servo_tracking, servo_error, fine_rail;
    logic [15:0] unused_read;
    logic        unused_fcount_en, unused_fcount_clr, unused_div_reset, unused_accum_en;
    logic        unused_power_down, unused_locked, unused_cal_error;
    logic [3:0]  unused_ndiv;
    logic [2:0]  unused_npi;

    pll_ctrl #(
        .LSB_PPB(LSB_PPB),
        .SERVO_ACQUIRE(SERVO_ACQUIRE),
        .FIRST_GEAR(FIRST_GEAR)
    ) logic_core (
        .clk(ref_clock),
        .rst(power_on != 2'd3),
        .early,
        .late,
        .guard,
        .preset_band,
        .preset_fine,
        .preset_dlc,
        .preset_dlf,
        .preset_start(1'b1),
        .standby(1'b0),
        .fcount(10'd0),
        .reg_write(1'b0),
        .reg_address(4'd0),
        .reg_write_data(16'd0),
        .reg_read_data(unused_read),
        .band,
        .fine,
        .dlc,
        .dlf,
        .tracking,
        .servo_tracking,
        .servo_error,
        .fine_rail,
        .fcount_en(unused_fcount_en),
        .fcount_clr(unused_fcount_clr),
        .div_reset(unused_div_reset),
        .accum_en(unused_accum_en),
        .power_down(unused_power_down),
        .ndiv(unused_ndiv),
        .npi(unused_npi),
        .locked(unused_locked),
        .cal_error(unused_cal_error)
    );

    assign outputs = {band, fine, dlc, dlf, tracking, servo_tracking, servo_error, fine_rail};

endmodule
