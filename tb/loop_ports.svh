// pll_ctrl's ports as the loop benches drive them (tb/logic_tb.sv, model/model_tb.sv): held in
// reset, cold start (no preset), ratio and registers written by the bench.
    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        early = 1'b0, late, guard;
    logic [5:0]  preset_band = 6'd32;
    logic [9:0]  preset_fine = 10'd512;
    logic [1:0]  preset_dlc = 2'd0;
    logic [9:0]  preset_dlf = 10'd0;
    logic        preset_start = 1'b0, standby = 1'b0;
    logic [9:0]  fcount = '0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = 4'd9;
    logic [15:0] reg_write_data = '0;
    logic [15:0] reg_read_data;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [1:0]  dlc;
    logic [9:0]  dlf;
    logic        tracking, servo_tracking, servo_error, fine_rail;
    logic        fcount_en, fcount_clr, div_reset, accum_en, power_down, locked, cal_error;
    logic [3:0]  ndiv;
    logic [2:0]  npi;
