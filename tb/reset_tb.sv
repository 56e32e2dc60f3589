`timescale 1ns / 1ps

// Reset test of pll_ctrl: the detector inputs are unknown until the analog side wakes, the presets
// are tie-offs and the register port is idle. Every output bit must be known in reset before any
// clock, after clocks in reset, and while running. Prints one line a check point for
// benches/logic.py: "reset_check NAME unknown N of M", then "reset_tb done"; fails on an unknown
// bit unless run with +report (the bench judges the figure itself).
module reset_tb;

    logic        clk = 1'b0;
    logic        rst = 1'b0;
    logic        early = 1'bx, late = 1'bx, guard = 1'bx;
    logic [5:0]  preset_band = 6'd48;
    logic [9:0]  preset_fine = 10'd512;
    logic [1:0]  preset_dlc = 2'd1;
    logic [9:0]  preset_dlf = 10'd560;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_address = 3'd6;
    logic [15:0] reg_write_data = '0;
    logic [15:0] reg_read_data;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [1:0]  dlc;
    logic [9:0]  dlf;
    logic        tracking, servo_tracking, servo_error, fine_rail;

    pll_ctrl dut (.*);

    always #5 clk = ~clk;

    logic [47:0] outputs;
    assign outputs = {band, fine, dlc, dlf, tracking, servo_tracking, servo_error, fine_rail, reg_read_data};

    function automatic int unknown_bits(input logic [47:0] bits);
        unknown_bits = 0;
        for (int k = 0; k < 48; k++)
            if ($isunknown(bits[k]))
                unknown_bits++;
    endfunction

    int worst = 0;

    task automatic report(input string name);
        int unknown = unknown_bits(outputs);
        if (unknown > worst)
            worst = unknown;
        $display("reset_check %s unknown %0d of 48", name, unknown);
    endtask

    int seed = 3;

    initial begin
        #2 rst = 1'b1;
        #1 report("reset_no_clock");
        repeat (2) @(posedge clk);
        #1 report("reset_clocked");
        // every register address reads known data in reset
        for (int a = 0; a < 8; a++) begin
            reg_address = 3'(a);
            #1 report($sformatf("reset_address_%0d", a));
        end
        reg_address = 3'd6;
        @(negedge clk);
        rst = 1'b0;
        #1 report("released");
        @(posedge clk);
        #1 report("first_clock_unknown_detector");
        // the detectors wake
        for (int n = 0; n < 300; n++) begin
            @(negedge clk);
            early = $random(seed);
            late = $random(seed);
            guard = 1'b0;
            if (n == 0 || n == 9 || n == 299)
                report($sformatf("running_%0d", n + 1));
        end
        $display("reset_tb done");
        if (worst != 0 && !$test$plusargs("report"))
            $fatal(1, "reset_tb: %0d output bits unknown", worst);
        $finish;
    end

endmodule
