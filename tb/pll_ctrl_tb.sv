`timescale 1ns / 1ps

module pll_ctrl_tb;

    logic        clk = 1'b0;
    logic        rst = 1'b0;
    logic        early = 1'bx, late = 1'bx, guard = 1'bx;
    logic [5:0]  preset_band = 6'd48;
    logic [9:0]  preset_fine = 10'd512;
    logic [1:0]  preset_dlc = 2'd0;
    logic [9:0]  preset_dlf = 10'd561;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [15:0] reg_write_data = '0;
    logic [15:0] reg_read_data;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [1:0]  dlc;
    logic [9:0]  dlf;
    logic        tracking, servo_tracking, servo_error, fine_rail;
    logic        preset_start = 1'b1, standby = 1'b0;
    logic [9:0]  fcount = '0;
    logic        fcount_en, fcount_clr, div_reset, accum_en, power_down, locked, cal_error;
    logic [3:0]  ndiv;
    logic [2:0]  npi;

    // 37.4 ppm of f a fine LSB: the gears of model/gears.py
    pll_ctrl #(.LSB_PPB(37400)) dut (.*);

    always #5 clk = ~clk;

    `include "check.svh"

    logic known;
    assign known = !$isunknown({band, fine, dlc, dlf, tracking, servo_tracking, servo_error, fine_rail, reg_read_data});

    int seed = 7;
    // gear gains at 37.4 ppm: ki shift, kp in 1/16 LSB
    logic [15:0] GAINS[5] = '{16'h5700, 16'h30e0, 16'h4070, 16'h501c, 16'h6004};
    bit all_known;

    initial begin
        // reset alone makes every output known, before any clock
        #2 rst = 1'b1;
        #1 check(known, "outputs known in reset");
        check(band == 48 && fine == 512 && dlc == 0 && dlf == 561, "outputs show the presets in reset");

        repeat (3) @(posedge clk);
        #1 rst = 1'b0;

        // run on random detector bits
        all_known = 1'b1;
        for (int n = 0; n < 200; n++) begin
            @(negedge clk);
            early = $random(seed);
            late = $random(seed);
            guard = 1'b0;
            all_known &= known;
        end
        check(all_known, "outputs known while running");
        check(band == 48, "band held at its preset");
        check(tracking, "random decisions reach the tracking gear");

        // registers: reset values of the gears, write and read back
        for (int g = 0; g < 5; g++) begin
            @(negedge clk);
            reg_address = 4'(g);
            #1 check(reg_read_data == GAINS[g], $sformatf("gear %0d gains reset to %h, read %h", g, GAINS[g], reg_read_data));
        end
        @(negedge clk);
        reg_address = 4'd4;
        reg_write_data = 16'h6009;
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
        check(reg_read_data == 16'h6009, $sformatf("gear 4 written 6009, reads %h", reg_read_data));
        reg_address = 4'd7;
        #1 check(reg_read_data == 16'd0, $sformatf("first gear resets to 0, reads %0d", reg_read_data));
        reg_write_data = 16'd7;
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
        check(reg_read_data == 16'd4, $sformatf("first gear written 7 holds the last gear 4, reads %0d", reg_read_data));
        reg_address = 4'd6;
        #1 check(reg_read_data[0] == tracking && reg_read_data[1] == servo_tracking
                 && reg_read_data[7:5] == dut.gear, "status reads the gear and the servo state");

        // a second reset returns to the presets at once
        rst = 1'b1;
        #1 check(known && fine == 512 && dlf == 561 && !tracking,
                 $sformatf("reset again shows the presets: fine %0d dlf %0d tracking %0b", fine, dlf, tracking));

        $display("pll_ctrl_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pll_ctrl_tb failed");
        $finish;
    end

endmodule
