`timescale 1ns / 1ps

// pll_ctrl in the discrete loop of model/gears.py: the divider-minus-reference phase e moves each
// reference cycle by the code's drift, the detector's sign reaches the logic one cycle later, and
// a code acts a fraction A of a cycle late. Each case must give the model's cycle counts (python3
// model/gears.py --cases), and the transistor bench's start must hold within its limits.
module gears_tb;

    localparam real LSB_PS = 0.374;     // 37.4 ppm of a 10 ns cycle
    localparam real A = 0.2;
    localparam int PRESET = 512;
    localparam int CYCLES = 600;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        early = 1'b0, late = 1'b0, guard = 1'b0;
    logic [5:0]  preset_band = 6'd48;
    logic [9:0]  preset_fine = 10'(PRESET);
    logic [1:0]  preset_dlc = 2'd0;
    logic [9:0]  preset_dlf = 10'd560;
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

    pll_ctrl #(.LSB_PPB(37400)) dut (.*);

    always #5 clk = ~clk;

    `include "check.svh"

    real e[CYCLES];
    int  gear[CYCLES];

    // one run from phase e0 and drift f0 (ps a cycle at the preset code)
    task automatic loop(input real e0, input real f0);
        real target, code, previous;
        target = PRESET + f0 / LSB_PS;
        rst = 1'b1;
        early = 1'b0;
        repeat (2) @(posedge clk);
        #1 rst = 1'b0;
        e[0] = e0;
        previous = PRESET;
        for (int n = 0; n < CYCLES - 1; n++) begin
            gear[n] = dut.gear;         // the gear in force at edge n
            @(posedge clk);             // edge n: the first loads the preset
            #1;
            code = fine;
            e[n + 1] = e[n] - LSB_PS * ((1 - A) * (code - target) + A * (previous - target));
            previous = code;
            early = e[n] < 0;           // sampled at edge n, used at edge n + 1
        end
        gear[CYCLES - 1] = dut.gear;
    endtask

    // figures as in the model: cycles to gear 2, to capture (|e| <= 50 ps for good), to tracking
    // for good, and the largest |e| over cycles 12..27 (the loop bench's last 16 edges)
    task automatic figures(output int second, output int caught, output int tracked, output real judged);
        second = CYCLES;
        for (int n = CYCLES - 1; n >= 0; n--)
            if (gear[n] >= 2)
                second = n;
        caught = 0;
        for (int n = 0; n < CYCLES; n++)
            if (e[n] > 50.0 || e[n] < -50.0)
                caught = n + 1;
        tracked = CYCLES;
        if (gear[CYCLES - 1] == 4) begin
            tracked = 0;
            for (int n = 0; n < CYCLES; n++)
                if (gear[n] != 4)
                    tracked = n + 1;
        end
        judged = 0.0;
        for (int n = 12; n < 28; n++)
            if ((e[n] < 0 ? -e[n] : e[n]) > judged)
                judged = e[n] < 0 ? -e[n] : e[n];
    endtask

    task automatic expect_case(input real e0, input real f0, input int second_model, input int caught_model,
                               input int tracked_model);
        int second, caught, tracked;
        real judged;
        loop(e0, f0);
        figures(second, caught, tracked, judged);
        $display("e0 %0.0f ps, f0 %0.0f ps: gear 2 at %0d, capture %0d, tracking %0d, judged %0.3f ps",
                 e0, f0, second, caught, tracked, judged);
        check(second == second_model && caught == caught_model && tracked == tracked_model,
              $sformatf("e0 %0.0f f0 %0.0f: RTL gives %0d/%0d/%0d, model %0d/%0d/%0d", e0, f0,
                        second, caught, tracked, second_model, caught_model, tracked_model));
    endtask

    initial begin
        // the model's cases, bit for bit
        expect_case(-60.0, -3.0, 25, 5, 78);
        expect_case(-60.0, 0.0, 14, 5, 127);
        expect_case(-60.0, 3.0, 22, 6, 103);
        expect_case(1333.0, 67.0, 116, 107, 182);
        expect_case(-1333.0, -67.0, 116, 107, 180);
        expect_case(672.0, -34.0, 81, 61, 131);

        // the transistor bench's start: 60 ps early, drift within 3 ps a cycle, three cycles of
        // drift in pll_cosim's reset; judged cycles 12..27 within 20 ps, the limit being 30;
        // tracking reached and kept
        for (int k = -6; k <= 6; k++) begin
            int second, caught, tracked;
            real judged, after;
            loop(-60.0 + 3 * k * 0.5, k * 0.5);
            figures(second, caught, tracked, judged);
            after = 0.0;
            for (int n = tracked; n < CYCLES; n++)
                if ((e[n] < 0 ? -e[n] : e[n]) > after)
                    after = e[n] < 0 ? -e[n] : e[n];
            check(judged < 20.0 && second <= 30 && tracked < CYCLES && after < 5.0,
                  $sformatf("deck start, f0 %0.1f ps: judged %0.2f ps, gear 2 at %0d, tracking at %0d, then within %0.2f ps",
                            k * 0.5, judged, second, tracked, after));
        end

        $display("gears_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "gears_tb failed");
        $finish;
    end

endmodule
