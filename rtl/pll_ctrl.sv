// Loop logic, clocked by the reference. The sequencer (seq) runs start-up, band search
// (band_search), relock and standby; the PI filter takes the fine code through five gears on
// lock detect (lock_det) to tracking, and dl_servo holds the delay line's span at one prescaler
// period. With preset_start high (the transistor decks) the codes come from the preset ports:
// while reset is high the outputs show them, and at the first clock the filter and the servo
// load them and start, the filter in FIRST_GEAR (register 7), the servo in tracking or, with
// register 5 set, acquiring from its shortest span; there is then no search, relock or standby.
module pll_ctrl #(
    // DCO gain per fine LSB in parts per billion of f: 37.4 ppm at 2.975 GHz on the dco
    // bench, alike at tt, slow and fast
    parameter int LSB_PPB = 37400,
    parameter bit SERVO_ACQUIRE = 1'b0,
    // gear at the start, 0 after a count check; a later one where the codes and phase are
    // known to be close (register 7)
    parameter int FIRST_GEAR = 0,
    // DCO band step in fine LSB: (1 - overlap) x 1023 at the dco bench's 37.2% overlap (tt)
    parameter logic [9:0] BAND_STEP = 10'd642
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
    input  logic        preset_start,
    input  logic        standby,
    input  logic [9:0]  fcount,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,
    output logic [5:0]  band,
    output logic [9:0]  fine,
    output logic [1:0]  dlc,
    output logic [9:0]  dlf,
    output logic        tracking,
    output logic        servo_tracking,
    output logic        servo_error,
    output logic        fine_rail,
    output logic        fcount_en,
    output logic        fcount_clr,
    output logic        div_reset,
    output logic        accum_en,
    output logic        power_down,
    output logic [3:0]  ndiv,
    output logic [2:0]  npi,
    output logic        locked,
    output logic        cal_error
);

    // Gains from the DCO gain, sized in model/gears.py. One fine LSB moves the divider edge by
    // LSB_PPB/100 fs a 10 ns reference cycle (374 fs at 37.4 ppm). Proportional steps of 42,
    // 5.2, 2.6 and 0.65 ps, then tracking at 94 fs (0.25 LSB at 37.4 ppm), ki = kp/64 (zero
    // near 250 kHz). The plan sized it for a bandwidth at or below 3 MHz at 0.4 ps rms of detector
    // jitter or more (R8); the model bench's loop model gives 1.0 to 1.4 MHz over the corners at
    // the budget's detector jitter (1.4 to 2 ps), but 4.36 MHz at fast with 0.4 ps.
    localparam int DRIFT_FS = LSB_PPB / 100;
    function automatic logic [11:0] kp16(input int step_fs);
        kp16 = 12'((2 * 16 * step_fs / DRIFT_FS + 1) / 2);
    endfunction

    logic [4:0][15:0] gains;
    logic             servo_acquire;
    logic [2:0]       gear, first_gear;
    logic             lost;
    logic [6:0]       ratio;
    logic             ratio_changed;
    logic [9:0]       band_step;
    logic [1:0]       cause;
    logic [3:0]       state_code;
    logic [9:0]       count;
    logic [10:0]      check_sum;
    logic [11:0]      count_lo, count_hi;

    regs #(
        .GEAR0({4'd5, kp16(41888)}),
        .GEAR1({4'd3, kp16(5236)}),
        .GEAR2({4'd4, kp16(2618)}),
        .GEAR3({4'd5, kp16(654)}),
        .GEAR4({4'd6, kp16(94)}),
        .SERVO_ACQUIRE(SERVO_ACQUIRE),
        .FIRST_GEAR(3'(FIRST_GEAR)),
        .BAND_STEP(BAND_STEP)
    ) registers (
        .clk,
        .rst,
        .write(reg_write),
        .address(reg_address),
        .write_data(reg_write_data),
        .status({gear, lost, fine_rail, servo_error, servo_tracking, tracking}),
        .seq_status({cause, cal_error, locked, state_code}),
        .count,
        .read_data(reg_read_data),
        .gains,
        .servo_acquire,
        .first_gear,
        .ratio,
        .ratio_changed,
        .band_step
    );
    assign ndiv = ratio[6:3];
    assign npi  = ratio[2:0];

    // count target in quarter counts: fdco x 0.1 us = 10 x ratio = 2.5 x (8 Ndiv + Npi)
    logic [11:0] target4;
    assign target4 = 12'(({5'd0, ratio[6:3], 3'b000} + 12'(ratio[2:0])) * 12'd10);

    // running: the first clock after reset
    logic running;
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            running <= 1'b0;
        else
            running <= 1'b1;
    end

    // sequencer and band search
    logic       search_start, search_check, search_done, search_fail, search_busy;
    logic [5:0] search_band, seq_band;
    logic [9:0] search_fine, fine_preset;
    logic       loop_load, servo_load, seq_servo_acquire, line_own;
    logic [1:0] line_coarse, servo_coarse;
    logic [9:0] line_fine, servo_fine, filter_fine;

    band_search search (
        .clk,
        .rst,
        .start(search_start),
        .check(search_check),
        .target4,
        .check_band(seq_band),
        .check_fine(fine_preset),
        .fcount,
        .band(search_band),
        .fine(search_fine),
        .fcount_en,
        .fcount_clr,
        .busy(search_busy),
        .done(search_done),
        .fail(search_fail),
        .count,
        .check_sum,
        .count_lo,
        .count_hi
    );

    seq sequencer (
        .clk,
        .rst,
        .preset_start,
        .standby,
        .ratio_changed,
        .target4,
        .band_step,
        .preset_band,
        .preset_fine,
        .preset_dlc,
        .preset_dlf,
        .late,
        .search_start,
        .search_check,
        .search_done,
        .search_band,
        .search_fail,
        .search_count(check_sum),
        .count_lo,
        .count_hi,
        .filter_fine,
        .gear,
        .lost,
        .fine_rail,
        .servo_coarse,
        .servo_fine,
        .servo_tracking,
        .servo_error,
        .loop_load,
        .servo_load,
        .servo_acquire(seq_servo_acquire),
        .line_own,
        .band(seq_band),
        .fine_preset,
        .line_coarse,
        .line_fine,
        .power_down,
        .div_reset,
        .accum_en,
        .locked,
        .cal_error,
        .cause,
        .state_code
    );

    lock_det detect (
        .clk,
        .rst,
        .load(loop_load || !running),
        .first_gear(preset_start ? first_gear : 3'd0),
        .early,
        .at_rail(fine_rail),
        .gear,
        .lost
    );
    assign tracking = gear == 3'd4;

    logic [15:0] gain;
    assign gain = gear == 3'd0 ? gains[0] : gear == 3'd1 ? gains[1] : gear == 3'd2 ? gains[2]
                : gear == 3'd3 ? gains[3] : gains[4];

    pi_filter filter (
        .clk,
        .rst,
        .load(loop_load || !running),
        .preset(running ? fine_preset : preset_fine),
        .early,
        .kp(gain[11:0]),
        .ki_shift(gain[15:12]),
        .fine(filter_fine),
        .at_rail(fine_rail)
    );

    // the servo: 64 LSB steps from the shortest span, moving up a range from a hit in the top quarter
    dl_servo #(
        .ACQUIRE_STEP(64),
        .MOVE_FROM(768)
    ) servo (
        .clk,
        .rst,
        .load(servo_load || !running),
        .acquire(preset_start ? servo_acquire : seq_servo_acquire),
        .preset_coarse(line_own ? line_coarse : preset_dlc),
        .preset_fine(line_own ? line_fine : preset_dlf),
        .late,
        .guard,
        .coarse(servo_coarse),
        .fine(servo_fine),
        .tracking(servo_tracking),
        .error(servo_error)
    );

    assign band = !running ? preset_band : search_busy ? search_band : seq_band;
    assign fine = !running ? preset_fine : search_busy ? search_fine : filter_fine;
    assign dlc  = !running ? preset_dlc : line_own ? line_coarse : servo_coarse;
    assign dlf  = !running ? preset_dlf : line_own ? line_fine : servo_fine;

endmodule
