// Loop logic, clocked by the reference. While reset is high the code outputs show the preset
// ports, so the DCO and the delay line run on the preset codes from time zero. At the first
// clock after reset the PI filter and the delay-line servo load their presets and start: the
// filter in its acquisition gear for acquire_cycles reference cycles and then in tracking,
// the servo in tracking from its preset, or in acquisition when control bit servo_acquire
// is set. Band search, lock and loss-of-lock detection, standby and the start-up sequencer
// are not built yet: the band stays at its preset and the gear changes on a count.
module pll_ctrl #(
    // DCO gain per fine LSB in parts per billion of f: 37.4 ppm at 2.975 GHz on the dco
    // bench, alike at tt, slow and fast
    parameter int LSB_PPB = 37400,
    parameter int ACQUIRE_CYCLES = 256,
    parameter bit SERVO_ACQUIRE = 1'b0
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

    // Gains from the DCO gain. One fine LSB moves the divider edge by LSB_PPB/100 fs a
    // 10 ns reference cycle (500 fs at 0.005%). Tracking: a 125 fs proportional step
    // keeps the bandwidth at or below 3 MHz for detector jitter of 0.53 ps rms or more,
    // with ki = kp/64 (zero near 250 kHz). Acquisition: a 4 ps step, with ki = kp/16.
    localparam int DRIFT_FS = LSB_PPB / 100;
    localparam int KP_TRACK = (2 * 16 * 125 / DRIFT_FS + 1) / 2;
    localparam int KP_ACQUIRE = (2 * 16 * 4000 / DRIFT_FS + 1) / 2;

    logic [11:0] kp_acquire, kp_track;
    logic [15:0] ki_acquire, ki_track, acquire_cycles;
    logic        servo_acquire;

    regs #(
        .KP_ACQUIRE(12'(KP_ACQUIRE)),
        .KP_TRACK(12'(KP_TRACK)),
        .KI_ACQUIRE(16'(KP_ACQUIRE * 256 / 16)),
        .KI_TRACK(16'(KP_TRACK * 256 / 64)),
        .ACQUIRE_CYCLES(16'(ACQUIRE_CYCLES)),
        .SERVO_ACQUIRE(SERVO_ACQUIRE)
    ) registers (
        .clk,
        .rst,
        .write(reg_write),
        .address(reg_address),
        .write_data(reg_write_data),
        .status({fine_rail, servo_error, servo_tracking, tracking}),
        .read_data(reg_read_data),
        .kp_acquire,
        .kp_track,
        .ki_acquire,
        .ki_track,
        .acquire_cycles,
        .servo_acquire
    );

    // start and gear
    logic        running;
    logic [15:0] gear_count;
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            running    <= 1'b0;
            gear_count <= '0;
            tracking   <= 1'b0;
        end else if (!running) begin
            running    <= 1'b1;
            gear_count <= '0;
            tracking   <= 1'b0;
        end else if (!tracking) begin
            gear_count <= gear_count + 1'b1;
            tracking   <= gear_count + 1'b1 >= acquire_cycles;
        end
    end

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
        .tracking,
        .early,
        .kp_acquire,
        .kp_track,
        .ki_acquire,
        .ki_track,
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
