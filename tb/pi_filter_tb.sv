`timescale 1ns / 1ps

module pi_filter_tb;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        load = 1'b0;
    logic [9:0]  preset = 10'd512;
    logic        early = 1'b0;
    logic [11:0] kp = '0;
    logic [3:0]  ki_shift = '0;
    logic [9:0]  fine;
    logic        at_rail;

    pi_filter dut (.*);

    always #5 clk = ~clk;

    int passed = 0, failed = 0;

    // gears of pll_ctrl at 37.4 ppm a fine LSB
    function automatic logic [15:0] gear_gain(input int gear);
        case (gear)
            0: gear_gain = {4'd5, 12'd1792};
            1: gear_gain = {4'd3, 12'd224};
            2: gear_gain = {4'd4, 12'd112};
            3: gear_gain = {4'd5, 12'd28};
            default: gear_gain = {4'd6, 12'd4};
        endcase
    endfunction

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

        // dsm average equals the fractional code, for every fraction: kp 0 leaves the code on
        // the integral; a late step of kp 16/16 with shift 4 adds 1/16 LSB to it
        start(10'd500);
        for (int fraction = 0; fraction < 16; fraction++) begin
            early = 1'b0;
            if (fraction > 0) begin
                kp = 12'd16;
                ki_shift = 4'd4;
                @(posedge clk);
                #1;
            end
            kp = '0;
            mean16(64, mean);
            check(mean == 500 * 16 + fraction,
                  $sformatf("dsm mean %0d/16, expected %0d/16", mean, 500 * 16 + fraction));
        end

        // proportional step adds to the mean, with the sign of early (ki 0 with shift 15)
        kp = 12'd4;
        ki_shift = 4'd15;
        early = 1'b1;
        mean16(64, mean);
        check(mean == 500 * 16 + 15 - 4, $sformatf("early: mean %0d/16, expected %0d/16", mean, 500 * 16 + 11));
        early = 1'b0;
        mean16(64, mean);
        check(mean == 500 * 16 + 15 + 4, $sformatf("late: mean %0d/16, expected %0d/16", mean, 500 * 16 + 19));

        // every gear of the product (pll_ctrl at 37.4 ppm), constant early and then late:
        // the code is 512 -+ kp -+ n ki after n cycles, to the dsm's one LSB
        for (int gear = 0; gear < 5; gear++) begin
            {ki_shift, kp} = gear_gain(gear);
            for (int sign = -1; sign <= 1; sign += 2) begin
                start(10'd512);
                early = sign < 0;
                follows = 1'b1;
                for (int n = 1; n <= 40; n++) begin
                    @(posedge clk);
                    #1 code = fine;
                    // expected code in 1/4096 LSB
                    expected = 512 * 4096 + sign * (longint'(kp) * 256 + n * ((longint'(kp) * 256) >> ki_shift));
                    if (code * 4096 < expected - 4096 - 1 || code * 4096 > expected + 4096 + 1) begin
                        follows = 1'b0;
                        $display("gear %0d sign %0d: cycle %0d code %0d, expected %0.3f", gear, sign, n, code,
                                 expected / 4096.0);
                    end
                end
                check(follows, $sformatf("gear %0d follows 512 %s kp %0d/16 and ki kp/2^%0d a cycle", gear,
                                         sign < 0 ? "-" : "+", kp, ki_shift));
            end
        end

        // tracking gear: ki 16/4096 LSB a cycle, so 1024 cycles move 4 LSB
        kp = 12'd4;
        ki_shift = 4'd6;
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
        kp = 12'd1792;
        ki_shift = 4'd5;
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
