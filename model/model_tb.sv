`timescale 1ns / 1ps

// The loop model of the model bench (benches/model.py): pll_ctrl closed around the loop's
// equations, one step a reference cycle, on the laws the bench fits to its transistor runs at
// the corner (law.svh in the run folder, found through -I), the loop's equations those of the
// logic bench (tb/loop_step.svh):
//   DCO       ln f = piecewise linear in fine between LN_F[band][0, 512, 1023], x drift
//   divider   e += R / f - Tref, a code acting A = 0.2 of a cycle late; held while the counter
//             is in reset and restarted at the wake phase on release
//   mux       the select walks Npi taps a divider cycle; tap k lies k (span - Tpre)/8 off
//   pd        early = wrap(e + tap error + jitter) < 0, seen one cycle later; jitter seeded
//   fcount    prescaler edges (f/2) counted while fcount_en, from a random phase after clear
//   line      span piecewise linear in fine between SPAN[coarse][0, 512, 1023], x drift, of
//             the codes shown line_settle_ns after a coarse step (a fine step alone at once);
//             late = frac(span/Tpre) < 1/2, guard = frac(0.75 span/Tpre) < 1/2
// One case a run, chosen by +mode=cold|relock|track with +ratio4 (the ratio in quarters),
// +wake (wake phase in prescaler periods), +drift_sign (relock: 1 to the other temperature,
// -1 back from it), +sigma_fs, +seed, +cycles, +trace (file of one line a cycle), and
// +line_settle_ns, the line's settling after a coarse step as the bench measured it at the
// corner (tb/loop_step.svh): required, since 0 would show a coarse step's codes at once.
module model_tb;

    localparam real A = 0.2;
    localparam real TREF = 10000.0;     // ps
    localparam int HOLD = 300;          // cycles lock must hold once declared

    real LN_F[0:191];                   // ln GHz at band x 3 + knot
    real SPAN[0:23];                    // ps at (end x 4 + coarse) x 3 + knot
    real DCO_DRIFT[0:5];                // end x 3 + knot: f at the other temperature over f here
    real LINE_DRIFT[0:1];               // end: span there over span here

    // ---------------------------------------------------------------- laws
    real dco_drift = 1.0, line_drift = 1.0;
    int  line_end = 0;

    function automatic real knots(input real k0, input real k1, input real k2, input real code);
        knots = code <= 512.0 ? k0 + (k1 - k0) * code / 512.0 : k1 + (k2 - k1) * (code - 512.0) / 511.0;
    endfunction

    function automatic real dco_ghz(input logic [5:0] b, input logic [9:0] f);
        dco_ghz = dco_drift * $exp(knots(LN_F[3 * b], LN_F[3 * b + 1], LN_F[3 * b + 2], f));
    endfunction

    function automatic real span_ps(input logic [1:0] c, input logic [9:0] f);
        int base;
        base = 3 * (4 * line_end + c);
        span_ps = line_drift * knots(SPAN[base], SPAN[base + 1], SPAN[base + 2], f);
    endfunction

    // ---------------------------------------------------------------- the logic
    `include "loop_ports.svh"

    pll_ctrl dut (.*);

    always #5 clk = ~clk;

    // ---------------------------------------------------------------- the loop
    `include "loop_step.svh"
    real    count_acc = 0.0, noise = 0.0;
    int     cycle = 0, sigma_fs = 500, seed = 1;

    function automatic real pd_jitter();
        pd_jitter = noise;
    endfunction

    always @(posedge clk) begin
        cycle++;
        ratio_now = 2.0 * (ndiv + npi / 8.0);
        f_now = power_down ? 0.0 : dco_ghz(band, fine);
        if (fcount_clr)
            count_acc = $urandom % 1000 / 1000.0;
        else if (fcount_en && !power_down)
            count_acc = count_acc + f_now / 2.0 * TREF / 1000.0;
        fcount <= 10'($rtoi($floor(count_acc)) % 1024);
        noise = $dist_normal(seed, 0, sigma_fs) / 1000.0;
        divider_step();
    end


    // ---------------------------------------------------------------- trace
    int  trace = 0;
    bit  tracing = 1'b0;
    int  since = 0;

    always @(posedge clk) begin
        #1;
        if (tracing) begin
            $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0.4f %0.3f %0.4f",
                      since, dut.sequencer.state, locked, cal_error, power_down || div_reset, dut.gear,
                      band, fine, dlc, dlf, wrap(e), ratio_now > 0.0 ? 1e6 * (f_mean / (ratio_now / 10.0) - 1.0) : -1e6, noise);
            since++;
        end
    end

    task automatic write_ratio(input int ratio4);
        @(negedge clk);
        reg_address = 4'd8;
        reg_write_data = 16'(ratio4);
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
        reg_address = 4'd9;
    endtask

    // until locked for HOLD cycles or cycles have passed
    task automatic run_until_held(input int cycles);
        int held;
        held = 0;
        for (int n = 0; n < cycles && held < HOLD; n++) begin
            @(posedge clk);
            #2 held = locked ? held + 1 : 0;
        end
    endtask

    task automatic cold_start(input int ratio4, input int cycles);
        rst = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst = 1'b0;
        write_ratio(ratio4);
        run_until_held(cycles);
    endtask

    initial begin
        string mode, name;
        int ratio4, cycles, sign;
        real wake;
        `include "law.svh"
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("ratio4=%d", ratio4)
            || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("trace=%s", name)
            || !$value$plusargs("line_settle_ns=%f", line_settle_ns))
            $fatal(1, "model_tb: +mode, +ratio4, +cycles, +trace and +line_settle_ns are needed");
        if (line_settle_ns <= 0.0)
            $fatal(1, "model_tb: +line_settle_ns must be positive, not %0.3f", line_settle_ns);
        if (!$value$plusargs("wake=%f", wake)) wake = 0.0;
        if (!$value$plusargs("drift_sign=%d", sign)) sign = 1;
        void'($value$plusargs("sigma_fs=%d", sigma_fs));
        if ($value$plusargs("seed=%d", seed))
            void'($urandom(seed));
        line_end = ratio4 > 90 ? 1 : 0;
        trace = $fopen(name, "w");
        if (trace == 0)
            $fatal(1, "model_tb: can't write %s", name);
        wake_e = wake * 2000.0 / (ratio4 / 4.0 * 0.1);
        if (mode == "cold") begin
            tracing = 1'b1;
            cold_start(ratio4, cycles);
        end else if (mode == "relock") begin
            int held_fine, end_;
            cold_start(ratio4, 2000);
            if (!locked)
                $fatal(1, "model_tb: no lock before standby");
            repeat (100) @(posedge clk);
            standby = 1'b1;
            repeat (500) @(posedge clk);
            end_ = line_end;
            held_fine = fine;
            dco_drift = knots(DCO_DRIFT[3 * end_], DCO_DRIFT[3 * end_ + 1], DCO_DRIFT[3 * end_ + 2], held_fine);
            line_drift = LINE_DRIFT[end_];
            if (sign < 0) begin
                dco_drift = 1.0 / dco_drift;
                line_drift = 1.0 / line_drift;
            end
            $display("model_tb drift dco %0.6f line %0.6f held band %0d fine %0d", dco_drift, line_drift, band, held_fine);
            @(negedge clk);
            standby = 1'b0;
            tracing = 1'b1;
            run_until_held(cycles);
        end else if (mode == "track") begin
            cold_start(ratio4, 2000);
            if (!locked)
                $fatal(1, "model_tb: no lock before the tracking run");
            repeat (HOLD) @(posedge clk);
            tracing = 1'b1;
            repeat (cycles) @(posedge clk);
        end else begin
            $fatal(1, "model_tb: no mode %s", mode);
        end
        @(posedge clk);
        #3 $fclose(trace);
        $display("model_tb done %s", mode);
        $finish;
    end

endmodule
