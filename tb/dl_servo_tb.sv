`timescale 1ns / 1ps

module dl_servo_tb;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic       load = 1'b0;
    logic       acquire = 1'b0;
    logic [1:0] preset_coarse = '0;
    logic [9:0] preset_fine = '0;
    logic       late, guard;
    logic [1:0] coarse;
    logic [9:0] fine;
    logic       tracking, error;

    dl_servo dut (.*);

    always #5 clk = ~clk;

    // delay line and detector: span in ps, linear in the codes
    localparam real SPAN_SHORTEST = 420.0;
    localparam real COARSE_STEP = 350.0;
    localparam real FINE_STEP = 0.45;

    real period = 672.27;

    function automatic real span_of(input logic [1:0] c, input logic [9:0] f);
        return SPAN_SHORTEST + COARSE_STEP * c + FINE_STEP * f;
    endfunction

    // t0 is high for the first half of each period; samples at t8 and t6
    function automatic logic high_at(input real t);
        real phase;
        phase = t / period;
        return phase - $floor(phase) < 0.5;
    endfunction

    logic forced = 1'b0, forced_late = 1'b0, forced_guard = 1'b0;
    logic model_late, model_guard;
    always @(coarse, fine, period) begin
        // the detector answers some ns after a code change, out of step with clk
        #3.3;
        model_late = high_at(span_of(coarse, fine));
        model_guard = high_at(0.75 * span_of(coarse, fine));
    end
    assign late = forced ? forced_late : model_late;
    assign guard = forced ? forced_guard : model_guard;

    `include "check.svh"

    task automatic start(input bit from_shortest, input logic [1:0] c, input logic [9:0] f);
        acquire = from_shortest;
        preset_coarse = c;
        preset_fine = f;
        load = 1'b1;
        @(posedge clk);
        #1 load = 1'b0;
    endtask

    // first code of the acquisition scan at which (late, guard) = (1, 0); step divides 1024
    function automatic int first_stop(input int step);
        int found;
        found = -1;
        for (int code = 0; code < 4096 && found < 0; code += step) begin
            if (high_at(span_of(2'(code / 1024), 10'(code % 1024))) && !high_at(0.75 * span_of(2'(code / 1024), 10'(code % 1024))))
                found = code;
        end
        return found;
    endfunction

    // the code just past one period in the coarse range that tracking holds
    function automatic int lock_code(input logic [1:0] c);
        return c * 1024 + int'($ceil((period - SPAN_SHORTEST - COARSE_STEP * c) / FINE_STEP));
    endfunction

    int code, stop_code, entry_code, low, high, steps;

    task automatic acquire_case(input real p, input string name);
        period = p;
        start(1'b1, 2'd0, 10'd0);
        check(coarse == 0 && fine == 0 && !tracking, {name, ": starts at the shortest span"});
        stop_code = first_stop(16);
        entry_code = -1;
        for (int n = 0; n < 2000 && entry_code < 0; n++) begin
            @(posedge clk);
            #1 if (tracking) entry_code = coarse * 1024 + fine;
        end
        check(entry_code == stop_code,
              $sformatf("%s: tracking begins at code %0d, first (1, 0) of the scan is %0d", name, entry_code, stop_code));

        // settled: the code dithers by at most 1 LSB around one period
        repeat (400) @(posedge clk);
        low = 4096;
        high = 0;
        for (int n = 0; n < 400; n++) begin
            @(posedge clk);
            #1 code = coarse * 1024 + fine;
            if (code < low) low = code;
            if (code > high) high = code;
        end
        check(high - low <= 1 && !error, $sformatf("%s: settled codes %0d..%0d, dither %0d LSB", name, low, high, high - low));
        check(low >= lock_code(coarse) - 1 && high <= lock_code(coarse),
              $sformatf("%s: settled codes %0d..%0d, one period at %0d", name, low, high, lock_code(coarse)));
    endtask

    initial begin
        repeat (2) @(posedge clk);
        #1 rst = 1'b0;

        // acquisition from the shortest span, at both ends of the range
        acquire_case(672.27, "2.975 GHz");
        acquire_case(1333.33, "1.5 GHz");

        // tracking from a preset beyond 4/3 of a period: guard restarts acquisition
        period = 672.27;
        start(1'b0, 2'd1, 10'd600);
        check(span_of(1, 600) > 4.0 / 3.0 * period, "preset span beyond 4/3 of a period");
        check(tracking, "starts in tracking from the preset");
        repeat (6) @(posedge clk);
        #1 check(!tracking && coarse == 0 && fine < 64, $sformatf("guard restarts acquisition: tracking %0b code %0d/%0d", tracking, coarse, fine));
        repeat (800) @(posedge clk);
        #1 code = coarse * 1024 + fine;
        check(tracking && (code == lock_code(0) || code == lock_code(0) - 1),
              $sformatf("relocked after guard at %0d, one period at %0d", code, lock_code(0)));

        // tracking majority: 1 of 4 lengthens, 2 of 4 holds, 3 of 4 shortens
        forced = 1'b1;
        forced_guard = 1'b0;
        start(1'b0, 2'd0, 10'd500);
        fork
            forever begin
                forced_late = 1'b1;
                repeat (3) begin
                    @(posedge clk);
                    #2 forced_late = 1'b0;
                end
                @(posedge clk);
                #2;
            end
            begin
                repeat (120) @(posedge clk);
            end
        join_any
        disable fork;
        #1 check(fine > 500 && fine <= 500 + 120 / 6, $sformatf("1 late in 4 lengthens: code %0d from 500", fine));

        start(1'b0, 2'd0, 10'd500);
        fork
            forever begin
                forced_late = 1'b1;
                @(posedge clk);
                #2;
                @(posedge clk);
                #2 forced_late = 1'b0;
                @(posedge clk);
                #2;
                @(posedge clk);
                #2;
            end
            begin
                repeat (120) @(posedge clk);
            end
        join_any
        disable fork;
        #1 check(fine == 500, $sformatf("2 late in 4 holds: code %0d from 500", fine));

        start(1'b0, 2'd0, 10'd500);
        fork
            forever begin
                forced_late = 1'b0;
                @(posedge clk);
                #2 forced_late = 1'b1;
                repeat (3) begin
                    @(posedge clk);
                    #2;
                end
            end
            begin
                repeat (120) @(posedge clk);
            end
        join_any
        disable fork;
        #1 check(fine < 500 && fine >= 500 - 120 / 6, $sformatf("3 late in 4 shortens: code %0d from 500", fine));

        // one wrong decision in four never moves a locked code the wrong way
        start(1'b0, 2'd0, 10'd500);
        forced_late = 1'b0;
        steps = 0;
        for (int n = 0; n < 200; n++) begin
            forced_late = (n % 4 == 0);
            @(posedge clk);
            #2 if (fine < 500) steps++;
        end
        check(steps == 0, "a single late in four never shortens");
        forced = 1'b0;

        // a rail is an error, never a lock
        period = 3000.0;
        start(1'b1, 2'd0, 10'd0);
        repeat (1000) @(posedge clk);
        #1 check(error && !tracking && coarse == 3, $sformatf("acquisition past the longest span: error %0b tracking %0b", error, tracking));
        period = 672.27;
        start(1'b0, 2'd0, 10'd1023);
        forced = 1'b1;
        forced_late = 1'b0;
        forced_guard = 1'b0;
        repeat (20) @(posedge clk);
        #1 check(error && !tracking && fine == 1023, $sformatf("tracking at the long rail: error %0b code %0d", error, fine));
        start(1'b0, 2'd0, 10'd0);
        forced_late = 1'b1;
        repeat (20) @(posedge clk);
        #1 check(error && !tracking && fine == 0, $sformatf("tracking at the short rail: error %0b code %0d", error, fine));
        forced = 1'b0;
        start(1'b0, 2'd0, 10'd560);
        check(!error, "a new start clears the error");

        $display("dl_servo_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "dl_servo_tb failed");
        $finish;
    end

endmodule
