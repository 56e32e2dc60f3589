`timescale 1ns / 1ps

module lock_det_tb;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic       load = 1'b0;
    logic       early = 1'b0;
    logic [2:0] first_gear = 3'd0;
    logic       at_rail = 1'b0;
    logic [2:0] gear;
    logic       lost;

    lock_det dut (.*);

    always #5 clk = ~clk;

    `include "check.svh"

    task automatic start();
        load = 1'b1;
        @(posedge clk);
        #1 load = 1'b0;
    endtask

    // one decision, registered at the next clock
    task automatic decide(input bit value);
        early = value;
        @(posedge clk);
        #1;
    endtask

    // n decisions of one sign
    task automatic run_of(input int n, input bit value);
        repeat (n) decide(value);
    endtask

    // period-4 limit cycle (two early, two late), n decisions
    task automatic cycle4(input int n);
        for (int k = 0; k < n; k++)
            decide(k % 4 < 2);
    endtask

    int cycles;
    int seed = 11;

    initial begin
        repeat (2) @(posedge clk);
        #1 rst = 1'b0;

        // gear 0: one sign alone never settles
        start();
        run_of(300, 1'b1);
        check(gear == 0, $sformatf("a constant sign keeps gear 0, gear %0d", gear));

        // gear 0: a change ending a run of more than 4 does not count
        start();
        run_of(5, 1'b1);
        run_of(2, 1'b0);
        check(gear == 0, $sformatf("a change after a run of 5 keeps gear 0, gear %0d", gear));

        // gear 0 leaves at a change ending a run of at most 4, HOLD = 2 decisions into the new run
        start();
        run_of(4, 1'b1);
        decide(1'b0);
        check(gear == 0, "one decision after the change: still gear 0");
        decide(1'b0);
        check(gear == 1, $sformatf("two decisions after the change: gear 1, gear %0d", gear));

        // gear 1: two changes ending runs of at most 6, then HOLD
        run_of(2, 1'b0);              // run of 4 late
        decide(1'b1);                 // change 1
        decide(1'b1);
        decide(1'b0);                 // change 2, run 1
        check(gear == 1, "gear 1 until HOLD after the second change");
        decide(1'b0);
        check(gear == 2, $sformatf("gear 2 after two changes and HOLD, gear %0d", gear));

        // gear 2: a run of 5 clears the count; a balanced window of 16 then settles
        start();
        run_of(3, 1'b1); run_of(2, 1'b0);                          // gear 1
        run_of(2, 1'b1); run_of(2, 1'b0);                          // gear 2
        check(gear == 2, $sformatf("back in gear 2, gear %0d", gear));
        // an unbalanced limit cycle (three late, one early) never settles gear 2
        for (int k = 0; k < 64; k++)
            decide(k % 4 == 0);
        check(gear == 2, $sformatf("late 3 of 4 keeps gear 2 (balance 8 of 16), gear %0d", gear));
        // balanced: settles at the end of a window, shifts HOLD into a run
        cycles = 0;
        while (gear == 2 && cycles < 40) begin
            decide(cycles % 4 < 2);
            cycles++;
        end
        check(gear == 3 && cycles <= 18, $sformatf("balanced cycle leaves gear 2 in %0d decisions", cycles));

        // gear 3: window of 32, balance within 2
        cycles = 0;
        while (gear == 3 && cycles < 80) begin
            decide(cycles % 4 < 2);
            cycles++;
        end
        check(gear == 4 && cycles >= 32 && cycles <= 34, $sformatf("gear 3 leaves after one window: %0d decisions", cycles));
        check(!lost, "not lost on reaching tracking");

        // tracking: random decisions never leave it
        for (int k = 0; k < 2000; k++)
            decide($random(seed) % 2 != 0);
        check(gear == 4 && !lost, $sformatf("random decisions stay in tracking, gear %0d", gear));

        // loss of lock: a run of 255 steps back to gear 3 and flags lost
        decide(1'b0);
        run_of(254, 1'b1);
        check(gear == 4, "a run of 254 stays in tracking");
        decide(1'b1);
        check(gear == 3 && lost, $sformatf("a run of 255 leaves tracking: gear %0d lost %0b", gear, lost));

        // up in gear 2 on a run of 16, in gear 1 on 16; the run restarts at each step up
        start();
        run_of(3, 1'b1); run_of(2, 1'b0);
        run_of(2, 1'b1); run_of(2, 1'b0);
        check(gear == 2, "gear 2 again");
        run_of(13, 1'b0);             // run of 15
        check(gear == 2, "a run of 15 stays in gear 2");
        decide(1'b0);
        check(gear == 1, $sformatf("a run of 16 steps up to gear 1, gear %0d", gear));
        run_of(15, 1'b0);
        check(gear == 1, "then 15 more stay in gear 1");
        decide(1'b0);
        check(gear == 0, $sformatf("16 more step up to gear 0, gear %0d", gear));
        check(!lost, "stepping up below tracking is not loss of lock");

        // load returns to gear 0
        run_of(3, 1'b1); run_of(2, 1'b0);
        check(gear == 1, "gear 1 before load");
        start();
        check(gear == 0 && !lost, "load restarts gear 0");

        // the integral at a rail is loss of lock too, held until load
        run_of(3, 1'b1); run_of(2, 1'b0);
        at_rail = 1'b1;
        decide(1'b0);
        at_rail = 1'b0;
        decide(1'b1);
        check(lost && gear == 1, $sformatf("a rail flags lost and leaves the gear: lost %0b gear %0d", lost, gear));
        start();
        check(!lost, "load clears lost");

        // a later first gear: gear 2 at load, and its own rules from there
        first_gear = 3'd2;
        start();
        check(gear == 2, $sformatf("load with first gear 2 gives gear %0d", gear));
        run_of(15, 1'b1);
        check(gear == 2, "a run of 15 stays in gear 2");
        decide(1'b1);
        check(gear == 1, $sformatf("a run of 16 steps up to gear 1, gear %0d", gear));
        first_gear = 3'd0;

        $display("lock_det_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "lock_det_tb failed");
        $finish;
    end

endmodule
