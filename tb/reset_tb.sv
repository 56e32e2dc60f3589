`timescale 1ns / 1ps

// Reset test of pll_ctrl: the detector inputs and the count are unknown until the analog side
// wakes, the presets are tie-offs and the register port is idle. Every output bit must be known in
// reset before any clock, after clocks in reset, and while running, from the preset ports and
// then on the sequencer's cold start. Prints one line a check point for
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
    logic [3:0]  reg_address = 4'd6;
    logic [15:0] reg_write_data = '0;
    logic [15:0] reg_read_data;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [1:0]  dlc;
    logic [9:0]  dlf;
    logic        tracking, servo_tracking, servo_error, fine_rail;
    logic        preset_start = 1'b1, standby = 1'b0;
    logic [9:0]  fcount = 'x;
    logic        fcount_en, fcount_clr, div_reset, accum_en, power_down, locked, cal_error;
    logic [3:0]  ndiv;
    logic [2:0]  npi;

    pll_ctrl dut (.*);

    always #5 clk = ~clk;

    localparam int BITS = 62;
    logic [BITS-1:0] outputs;
    assign outputs = {band, fine, dlc, dlf, tracking, servo_tracking, servo_error, fine_rail, reg_read_data,
                      fcount_en, fcount_clr, div_reset, accum_en, power_down, ndiv, npi, locked, cal_error};

    function automatic int unknown_bits(input logic [BITS-1:0] bits);
        unknown_bits = 0;
        for (int k = 0; k < BITS; k++)
            if ($isunknown(bits[k]))
                unknown_bits++;
    endfunction

    int worst = 0;

    task automatic report(input string name);
        int unknown = unknown_bits(outputs);
        if (unknown > worst)
            worst = unknown;
        $display("reset_check %s unknown %0d of %0d", name, unknown, BITS);
    endtask

    int seed = 3;

    task automatic pass(input string mode);
        early = 1'bx;
        late = 1'bx;
        guard = 1'bx;
        fcount = 'x;
        #2 rst = 1'b1;
        #1 report({mode, "_reset_no_clock"});
        repeat (2) @(posedge clk);
        #1 report({mode, "_reset_clocked"});
        // every register address reads known data in reset
        for (int a = 0; a < 16; a++) begin
            reg_address = 4'(a);
            #1 report($sformatf("%s_reset_address_%0d", mode, a));
        end
        reg_address = 4'd6;
        @(negedge clk);
        rst = 1'b0;
        #1 report({mode, "_released"});
        @(posedge clk);
        #1 report({mode, "_first_clock_unknown_detector"});
        // the detectors and the counter wake
        for (int n = 0; n < 300; n++) begin
            @(negedge clk);
            early = $random(seed);
            late = $random(seed);
            guard = 1'b0;
            fcount = 10'($urandom(seed) % 400);
            if (n == 0 || n == 9 || n == 299)
                report($sformatf("%s_running_%0d", mode, n + 1));
        end
    endtask

    initial begin
        preset_start = 1'b1;
        pass("preset");
        preset_start = 1'b0;
        pass("cold");
        $display("reset_tb done");
        if (worst != 0 && !$test$plusargs("report"))
            $fatal(1, "reset_tb: %0d output bits unknown", worst);
        $finish;
    end

endmodule
