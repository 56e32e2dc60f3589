// Loop logic, clocked by the reference. While reset is high the code outputs show the preset
// ports, so the DCO and the delay line run on the preset codes from time zero. At the first
// clock after reset the PI filter and the delay-line servo load their presets and start: the
// filter in its first gear (0, or FIRST_GEAR and register 7), stepping down through five gears
// on lock detect (lock_det) to tracking; the servo in tracking from its preset, or in
// acquisition when control bit servo_acquire is set. Band search, standby and the start-up
// sequencer are not built yet: the band stays at its preset, and loss of lock is flagged
// (status register) and steps the gears back up.
module pll_ctrl #(
    // DCO gain per fine LSB in parts per billion of f: 37.4 ppm at 2.975 GHz on the dco
    // bench, alike at tt, slow and fast
    parameter int LSB_PPB = 37400,
    parameter bit SERVO_ACQUIRE = 1'b0,
    // gear at the start, 0 after a count check; a later one where the codes and phase are
    // known to be close (register 7)
    parameter int FIRST_GEAR = 0
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        early,
    input  logic        late,
    input  logic        guard,
    input  logic [5:0]  preset_band,
    input  logic [9:0]  preset_fine,
    input  logic [1:0]  preset_dlc,
    input  logic [9:0]  preset_dlf,
    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,
    output logic [5:0]  band,
    output logic [9:0]  fine,
    output logic [1:0]  dlc,
    output logic [9:0]  dlf,
    output logic        tracking,
    output logic        servo_tracking,
    output logic        servo_error,
    output logic        fine_rail
);

    // Gains from the DCO gain, sized in model/gears.py. One fine LSB moves the divider edge by
    // LSB_PPB/100 fs a 10 ns reference cycle (374 fs at 37.4 ppm). Proportional steps of 42,
    // 5.2, 2.6 and 0.65 ps, then tracking at 94 fs (0.25 LSB at 37.4 ppm): that keeps the
    // bandwidth at or below 3 MHz for detector jitter of 0.4 ps rms or more (R8), with
    // ki = kp/64 (zero near 250 kHz).
    localparam int DRIFT_FS = LSB_PPB / 100;
    function automatic logic [11:0] kp16(input int step_fs);
        kp16 = 12'((2 * 16 * step_fs / DRIFT_FS + 1) / 2);
    endfunction

    logic [4:0][15:0] gains;
    logic             servo_acquire;
    logic [2:0]       gear, first_gear;
    logic             lost;

    regs #(
        .GEAR0({4'd5, kp16(41888)}),
        .GEAR1({4'd3, kp16(5236)}),
        .GEAR2({4'd4, kp16(2618)}),
        .GEAR3({4'd5, kp16(654)}),
        .GEAR4({4'd6, kp16(94)}),
        .SERVO_ACQUIRE(SERVO_ACQUIRE),
        .FIRST_GEAR(3'(FIRST_GEAR))
    ) registers (
        .clk,
        .rst,
        .write(reg_write),
        .address(reg_address),
        .write_data(reg_write_data),
        .status({gear, lost, fine_rail, servo_error, servo_tracking, tracking}),
        .read_data(reg_read_data),
        .gains,
        .servo_acquire,
        .first_gear
    );

    // start
    logic running;
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            running <= 1'b0;
        else
            running <= 1'b1;
    end

    lock_det detect (
        .clk,
        .rst,
        .load(!running),
        .first_gear,
        .early,
        .at_rail(fine_rail),
        .gear,
        .lost
    );
    assign tracking = gear == 3'd4;

    logic [15:0] gain;
    assign gain = gear == 3'd0 ? gains[0] : gear == 3'd1 ? gains[1] : gear == 3'd2 ? gains[2]
                : gear == 3'd3 ? gains[3] : gains[4];

    logic [5:0] band_held;
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            band_held <= '0;
        else if (!running)
            band_held <= preset_band;
    end

    logic [9:0] filter_fine;
    pi_filter filter (
        .clk,
        .rst,
        .load(!running),
        .preset(preset_fine),
        .early,
        .kp(gain[11:0]),
        .ki_shift(gain[15:12]),
        .fine(filter_fine),
        .at_rail(fine_rail)
    );

    logic [1:0] servo_coarse;
    logic [9:0] servo_fine;
    dl_servo servo (
        .clk,
        .rst,
        .load(!running),
        .acquire(servo_acquire),
        .preset_coarse(preset_dlc),
        .preset_fine(preset_dlf),
        .late,
        .guard,
        .coarse(servo_coarse),
        .fine(servo_fine),
        .tracking(servo_tracking),
        .error(servo_error)
    );

    assign band = running ? band_held : preset_band;
    assign fine = running ? filter_fine : preset_fine;
    assign dlc  = running ? servo_coarse : preset_dlc;
    assign dlf  = running ? servo_fine : preset_dlf;

endmodule
