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
    logic [2:0]  reg_address = '0;
    logic [15:0] reg_write_data = '0;
    logic [15:0] reg_read_data;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [1:0]  dlc;
    logic [9:0]  dlf;
    logic        tracking, servo_tracking, servo_error, fine_rail;

    // 0.005% of f a fine LSB: a 125 fs tracking step is 4/16 LSB
    pll_ctrl #(.LSB_PPB(50000), .ACQUIRE_CYCLES(20)) dut (.*);

    always #5 clk = ~clk;

    int passed = 0, failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    logic known;
    assign known = !$isunknown({band, fine, dlc, dlf, tracking, servo_tracking, servo_error, fine_rail, reg_read_data});

    int seed = 7;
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
        check(tracking, "tracking gear after the acquisition count");

        // registers: write, read back, reset value
        @(negedge clk);
        reg_address = 3'd1;
        #1 check(reg_read_data == 16'd4, $sformatf("kp_track resets to 4, reads %0d", reg_read_data));
        reg_write_data = 16'd9;
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
        check(reg_read_data == 16'd9, $sformatf("kp_track written 9, reads %0d", reg_read_data));
        reg_address = 3'd6;
        #1 check(reg_read_data[0] == tracking && reg_read_data[1] == servo_tracking, "status reads the gear and the servo state");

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
