`timescale 1ns / 1ps

module pi_filter_tb;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        load = 1'b0;
    logic [9:0]  preset = 10'd512;
    logic        tracking = 1'b0;
    logic        early = 1'b0;
    logic [11:0] kp_acquire = '0, kp_track = '0;
    logic [15:0] ki_acquire = '0, ki_track = '0;
    logic [9:0]  fine;
    logic        at_rail;

    pi_filter dut (.*);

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

    task automatic start(input logic [9:0] code);
        preset = code;
        load = 1'b1;
        @(posedge clk);
        #1 load = 1'b0;
    endtask

    // mean of the fine code over n cycles, in 1/16 LSB
    task automatic mean16(input int n, output longint sum16);
        longint sum = 0;
        repeat (n) begin
            @(posedge clk);
            #1 sum += fine;
        end
        sum16 = sum * 16 / n;
    endtask

    longint mean, expected;
    int     code;
    bit     follows;

    initial begin
        repeat (2) @(posedge clk);
        #1 rst = 1'b0;

        // dsm average equals the fractional code, for every fraction
        tracking = 1'b1;
        start(10'd500);
        for (int fraction = 0; fraction < 16; fraction++) begin
            ki_track = 16'd256;
            early = 1'b0;
            if (fraction > 0) begin
                @(posedge clk);
                #1;
            end
            ki_track = '0;
            mean16(64, mean);
            check(mean == 500 * 16 + fraction,
                  $sformatf("dsm mean %0d/16, expected %0d/16", mean, 500 * 16 + fraction));
        end

        // proportional step adds to the mean, with the sign of early
        kp_track = 12'd4;
        early = 1'b1;
        mean16(64, mean);
        check(mean == 500 * 16 + 15 - 4, $sformatf("early: mean %0d/16, expected %0d/16", mean, 500 * 16 + 11));
        early = 1'b0;
        mean16(64, mean);
        check(mean == 500 * 16 + 15 + 4, $sformatf("late: mean %0d/16, expected %0d/16", mean, 500 * 16 + 19));

        // acquisition gear, constant early: kp 8 LSB at once, then ki 0.5 LSB a cycle down
        tracking = 1'b0;
        kp_acquire = 12'd128;
        ki_acquire = 16'd2048;
        start(10'd512);
        early = 1'b1;
        follows = 1'b1;
        for (int n = 1; n <= 40; n++) begin
            @(posedge clk);
            #1 code = fine;
            expected = 512 * 2 - n - 16;
            if (2 * code < expected - 2 || 2 * code > expected + 2) begin
                follows = 1'b0;
                $display("acquire early: cycle %0d code %0d, expected %0.1f", n, code, expected / 2.0);
            end
        end
        check(follows, "acquisition gear follows 512 - 8 - n/2 with early");

        start(10'd512);
        early = 1'b0;
        follows = 1'b1;
        for (int n = 1; n <= 40; n++) begin
            @(posedge clk);
            #1 code = fine;
            expected = 512 * 2 + n + 16;
            if (2 * code < expected - 2 || 2 * code > expected + 2) begin
                follows = 1'b0;
                $display("acquire late: cycle %0d code %0d, expected %0.1f", n, code, expected / 2.0);
            end
        end
        check(follows, "acquisition gear follows 512 + 8 + n/2 when late");

        // tracking gear: ki 16/4096 LSB a cycle, so 1024 cycles move 4 LSB
        tracking = 1'b1;
        kp_track = 12'd4;
        ki_track = 16'd16;
        start(10'd512);
        early = 1'b1;
        repeat (1024) @(posedge clk);
        #1 mean16(256, mean);
        // integral 512 - 4 - (0..255)*16/4096 averages 507.97, minus kp 0.25
        expected = (512 * 16 - 64 - 8 - 4);
        check(mean >= expected - 1 && mean <= expected + 1,
              $sformatf("tracking early: mean %0d/16, expected %0d/16", mean, expected));
        start(10'd512);
        early = 1'b0;
        repeat (1024) @(posedge clk);
        #1 mean16(256, mean);
        expected = (512 * 16 + 64 + 8 + 4);
        check(mean >= expected - 1 && mean <= expected + 1,
              $sformatf("tracking late: mean %0d/16, expected %0d/16", mean, expected));

        // rails hold and flag, never wrap
        tracking = 1'b0;
        start(10'd20);
        check(!at_rail, "no rail after load");
        early = 1'b1;
        repeat (100) @(posedge clk);
        #1 check(fine == 0 && at_rail, $sformatf("low rail: code %0d, flag %0b", fine, at_rail));
        start(10'd1000);
        early = 1'b0;
        repeat (100) @(posedge clk);
        #1 check(fine == 1023 && at_rail, $sformatf("high rail: code %0d, flag %0b", fine, at_rail));

        $display("pi_filter_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pi_filter_tb failed");
        $finish;
    end

endmodule
