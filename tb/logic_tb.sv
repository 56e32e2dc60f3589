`timescale 1ns / 1ps

// Self-checking bench of the loop logic: pll_ctrl from its cold start, with the loop closed
// around the model's equations (tb/loop_step.svh), one step a reference cycle:
//   DCO       f = F_LOW exp(BAND_LN band + FINE_LN fine) x drift
//   divider   e += R / f - Tref (e = divider edge minus reference edge, ps; R = 2 (Ndiv + Npi/8)),
//             a code acting A = 0.2 of a cycle late; held while the counter is in reset, and
//             restarted within one prescaler period of the reference (the wake phase) on release
//   mux       the select walks Npi taps a divider cycle; tap k lies k (span - Tpre)/8 off its
//             ideal place, so a span error moves the divider edge in a sawtooth
//   pd        early = wrap(e + that tap error + jitter) < 0, seen by the logic one cycle later;
//             jitter 0.5 ps rms, the pd's share of the noise budget (architecture.md), seeded
//   fcount    prescaler edges (f/2) counted while fcount_en, from a random phase after clear
//   line      span = S0 x 1.4^coarse x (1 + 0.9 fine/1023) x drift; late = frac(span/Tpre) < 1/2
//             (t0 sampled at t8), guard = frac(0.75 span/Tpre) < 1/2 (t0 sampled at t6)
// Prints "check CASE NAME pass|fail DETAIL" for every check, "figure CASE NAME VALUE" for
// figures, and closes with "logic_tb done checks N failed M" (benches/logic.py).
module logic_tb;

    // ---------------------------------------------------------------- laws
    // DCO: the dco bench's figures (brief of the logic bench, from the dco bench runs): tt 1.026
    // to 4.599 GHz over 64 bands, overlap 37.2%, fine LSB 37.4 ppm; slow 0.883 to 3.618 GHz;
    // fast 1.224 to 5.857 GHz; the LSB taken alike at slow and fast (pll_ctrl's LSB_PPB). Bands
    // here are geometric: the top and bottom fix BAND_LN, which gives an overlap of 39% at tt.
    localparam real FINE_LN = 37.4e-6;
    // Temperature, per 30 C (hotter: slower DCO, longer line): line 2% (architecture.md,
    // "up to 2% for 30 C"); DCO 1.5%, an assumption (no bench measures its drift alone yet).
    localparam real DCO_30C = 0.015;
    localparam real LINE_30C = 0.02;
    // Line: the plan's law (architecture.md, dline: 600 to 1470 ps reached with 64 LSB margin,
    // LSB <= 0.5 ps at 672 ps and <= 1 ps at 1333 ps, coarse step <= 0.7 of the fine range). The
    // dline bench's span table is not settled (its last tt run had ranges out of order), so the
    // law is not fitted to it; the corner factors keep the plan's coverage at slow and fast.
    localparam real S0_TT = 500.0;
    localparam real A = 0.2;
    localparam real TREF = 10000.0;     // ps

    int checks = 0, failures = 0;
    string case_name = "none";
    real f_low, band_ln, line_corner;   // at the corner
    real dco_drift = 1.0, line_drift = 1.0;
    string corner;

    task automatic set_corner(input string name);
        real f_high;
        corner = name;
        if (name == "slow") begin f_low = 0.883; f_high = 3.618; line_corner = 1.12; end
        else if (name == "fast") begin f_low = 1.224; f_high = 5.857; line_corner = 0.88; end
        else begin f_low = 1.026; f_high = 4.599; line_corner = 1.0; end
        band_ln = ($ln(f_high / f_low) - 1023.0 * FINE_LN) / 63.0;
        dco_drift = 1.0;
        line_drift = 1.0;
    endtask

    // a broken DCO for the calibration that can't succeed
    real dco_scale = 1.0;

    function automatic real dco_ghz(input logic [5:0] b, input logic [9:0] f);
        dco_ghz = f_low * dco_scale * dco_drift * $exp(band_ln * b + FINE_LN * f);
    endfunction

    function automatic real span_ps(input logic [1:0] c, input logic [9:0] f);
        span_ps = S0_TT * line_corner * line_drift * (1.4 ** c) * (1.0 + 0.9 * f / 1023.0);
    endfunction

    function automatic real abs(input real x);
        abs = x < 0 ? -x : x;
    endfunction

    // ---------------------------------------------------------------- the logic
    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        early = 1'b0, late, guard;
    logic [5:0]  preset_band = 6'd32;
    logic [9:0]  preset_fine = 10'd512;
    logic [1:0]  preset_dlc = 2'd0;
    logic [9:0]  preset_dlf = 10'd0;
    logic        preset_start = 1'b0, standby = 1'b0;
    logic [9:0]  fcount = '0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = 4'd9;
    logic [15:0] reg_write_data = '0;
    logic [15:0] reg_read_data;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [1:0]  dlc;
    logic [9:0]  dlf;
    logic        tracking, servo_tracking, servo_error, fine_rail;
    logic        fcount_en, fcount_clr, div_reset, accum_en, power_down, locked, cal_error;
    logic [3:0]  ndiv;
    logic [2:0]  npi;

    pll_ctrl #(.LSB_PPB(37400)) dut (.*);

    logic ref_run = 1'b1;
    always #5 clk = ref_run ? ~clk : 1'b0;

    // ---------------------------------------------------------------- the loop
    `include "loop_step.svh"
    real    count_acc = 0.0;
    int     jitter_seed = 11;
    localparam int JITTER_FS = 500;     // rms
    int     cycle = 0, windows = 0, max_count = 0, false_lock_run = 0, worst_false_lock = 0;
    logic   was_en = 1'b0, count_while_running = 1'b0;

    function automatic real pd_jitter();
        pd_jitter = $dist_normal(jitter_seed, 0, JITTER_FS) / 1000.0;
    endfunction

    function automatic real ratio_of(input logic [3:0] n, input logic [2:0] p);
        ratio_of = 2.0 * (n + p / 8.0);
    endfunction

    always @(posedge clk) begin
        cycle++;
        ratio_now = ratio_of(ndiv, npi);
        f_now = power_down ? 0.0 : dco_ghz(band, fine);
        // frequency counter: the codes held over the last cycle
        if (fcount_clr) begin
            count_acc = $urandom % 1000 / 1000.0;
        end else if (fcount_en && !power_down) begin
            count_acc = count_acc + f_now / 2.0 * TREF / 1000.0;
            if (accum_en)
                count_while_running = 1'b1;
        end
        fcount <= 10'($rtoi($floor(count_acc)) % 1024);
        if (was_en && !fcount_en) begin
            windows++;
            if ($rtoi($floor(count_acc)) > max_count)
                max_count = $rtoi($floor(count_acc));
        end
        was_en = fcount_en;
        divider_step();
        // never a silent lock: locked with the phase off for longer than loss detection takes
        if (locked && (div_reset || abs(wrap(e + tap_error)) > 50.0 || abs(f_now / (ratio_now / 10.0) - 1.0) > 1e-3))
            false_lock_run++;
        else
            false_lock_run = 0;
        if (false_lock_run > worst_false_lock)
            worst_false_lock = false_lock_run;
    end

    // +trace: the sequencer's states as they change
    logic [3:0] last_state = 4'd0;
    always @(posedge clk) begin
        if ($test$plusargs("trace") && dut.sequencer.state != last_state)
            $display("trace %0d %s state %0d band %0d fine %0d line %0d/%0d count %0d e %0.1f gear %0d", cycle, case_name,
                     dut.sequencer.state, band, fine, dlc, dlf, fcount, wrap(e), dut.gear);
        last_state = dut.sequencer.state;
    end


    // ---------------------------------------------------------------- checks

    task automatic check(input bit ok, input string name, input string detail);
        checks++;
        if (!ok)
            failures++;
        $display("check %s %s %s %s", case_name, name, ok ? "pass" : "fail", detail);
    endtask

    task automatic figure(input string name, input real value);
        $display("figure %s %s %0.3f", case_name, name, value);
    endtask

    task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_address = address;
        reg_write_data = data;
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
        reg_address = 4'd9;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
        @(negedge clk);
        reg_address = address;
        #1 data = reg_read_data;
        reg_address = 4'd9;
    endtask

    function automatic logic [15:0] ratio_word(input real r);
        int q;
        q = $rtoi(r * 4.0 + 0.5);
        ratio_word = 16'(q);
    endfunction

    function automatic real ppm_now();
        ppm_now = 1e6 * (dco_ghz(band, fine) / (ratio_of(ndiv, npi) / 10.0) - 1.0);
    endfunction

    function automatic real line_error_ps();
        line_error_ps = span_ps(dlc, dlf) - 2000.0 / dco_ghz(band, fine);
    endfunction

    // wait for lock up to limit_us; the time in us (or -1)
    task automatic wait_locked(input real limit_us, output real t_us);
        int start, n;
        start = cycle;
        n = 0;
        while (!locked && !cal_error && n < $rtoi(limit_us * 100.0)) begin
            @(posedge clk);
            n++;
        end
        #1;
        t_us = locked ? (cycle - start) / 100.0 : -1.0;
    endtask

    // after lock: frequency, phase and line over n cycles
    task automatic hold_checks(input int n);
        real worst_ppm, worst_e, worst_line;
        bit kept;
        worst_ppm = 0.0;
        worst_e = 0.0;
        worst_line = 0.0;
        kept = 1'b1;
        repeat (n) begin
            @(posedge clk);
            #1;
            kept &= locked;
            if (abs(ppm_now()) > worst_ppm) worst_ppm = abs(ppm_now());
            if (abs(wrap(e + tap_error)) > worst_e) worst_e = abs(wrap(e + tap_error));
            if (abs(line_error_ps()) > worst_line) worst_line = abs(line_error_ps());
        end
        check(kept, "lock_kept", $sformatf("locked for %0d cycles", n));
        check(worst_ppm <= 200.0, "frequency", $sformatf("worst %0.1f ppm of the target (limit 200)", worst_ppm));
        check(worst_e <= 15.0, "phase", $sformatf("worst |e| %0.2f ps (limit 15)", worst_e));
        check(worst_line <= 3.0, "line", $sformatf("worst span error %0.2f ps (limit 3)", worst_line));
    endtask

    // cold start from reset at a ratio, on the corner's law
    task automatic cold_start(input real r, output real t_us);
        rst = 1'b1;
        standby = 1'b0;
        wake_e = $urandom % 1000 / 1000.0 * 1333.0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst = 1'b0;
        write_reg(4'd8, ratio_word(r));
        windows = 0;
        max_count = 0;
        wait_locked(20.0, t_us);
    endtask

    task automatic cold_case(input string c, input real r, input bit wide_count);
        real t;
        logic [15:0] word;
        case_name = $sformatf("cold_%s_%0.2f", c, r / 10.0);
        set_corner(c);
        cold_start(r, t);
        figure("lock_us", t);
        figure("max_count", max_count);
        check(!cal_error && t > 0.0 && t <= 10.0, "cold_lock", $sformatf("locked at %0.2f us (limit 10), cal_error %0b", t, cal_error));
        word = ratio_word(r);
        check(ndiv == word[6:3] && npi == word[2:0], "ratio_out", $sformatf("Ndiv %0d Npi %0d", ndiv, npi));
        if (wide_count)
            check(max_count > 255, "count_above_255", $sformatf("largest count %0d (S5)", max_count));
        if (locked)
            hold_checks(300);
    endtask

    bit rail_seen;      // the fine code reached a rail during a relock

    // lock, standby for a while with drifts applied, exit; relock figures
    task automatic standby_exit(input real dco_d, input real line_d, input real e_wake,
                                output real relock_us, output real lock_us, output int band_moves,
                                output int exit_windows, output bit reservoed, output int coarse_moves);
        int start, n, band_before, coarse_before, settled_at;
        bit in_range;
        rail_seen = 1'b0;
        standby = 1'b1;
        repeat (3) @(posedge clk);
        #1 check(power_down && !locked && div_reset, "standby_entry", $sformatf("power_down %0b locked %0b div_reset %0b", power_down, locked, div_reset));
        band_before = band;
        coarse_before = dlc;
        repeat (500) @(posedge clk);
        #1 check(band == band_before && dlc == coarse_before, "codes_held", "band and line held in standby");
        dco_drift = dco_drift * dco_d;
        line_drift = line_drift * line_d;
        wake_e = e_wake;
        @(negedge clk);
        standby = 1'b0;
        windows = 0;
        reservoed = 1'b0;
        start = cycle;
        settled_at = -1;
        n = 0;
        band_moves = 0;
        // frequency within 200 ppm for good, and lock
        while (n < 1000) begin
            @(posedge clk);
            #1;
            n++;
            if (dut.sequencer.sar_active)
                reservoed = 1'b1;
            if (fine_rail)
                rail_seen = 1'b1;
            in_range = !power_down && !div_reset && abs(1e6 * (f_mean / (ratio_now / 10.0) - 1.0)) <= 200.0;
            if (!in_range)
                settled_at = -1;
            else if (settled_at < 0)
                settled_at = n;
            if (locked && n > 200)
                break;
        end
        relock_us = settled_at < 0 ? -1.0 : settled_at / 100.0;
        lock_us = locked ? n / 100.0 : -1.0;
        band_moves = band > band_before ? band - band_before : band_before - band;
        coarse_moves = dlc > coarse_before ? dlc - coarse_before : coarse_before - dlc;
        exit_windows = windows;
    endtask

    task automatic standby_case(input real r, input real temp_c, input real wake_fraction);
        real t, relock, lock;
        int moves, w, cmoves;
        bit reservoed;
        case_name = $sformatf("standby_%0.2f_%0dC_wake%0d", r / 10.0, $rtoi(temp_c), $rtoi(wake_fraction * 100.0));
        set_corner("tt");
        cold_start(r, t);
        check(locked, "cold_lock", $sformatf("at %0.2f us", t));
        repeat (100) @(posedge clk);
        standby_exit(1.0 - DCO_30C * temp_c / 30.0, 1.0 + LINE_30C * temp_c / 30.0,
                     wake_fraction * 2000.0 / dco_ghz(band, fine), relock, lock, moves, w, reservoed, cmoves);
        figure("relock_us", relock);
        figure("lock_us", lock);
        check(relock > 0.0 && relock <= 2.0, "relock", $sformatf("mean of 16 cycles within 200 ppm for good at %0.2f us (limit 2)", relock));
        check(lock > 0.0 && lock <= 5.0, "relocked", $sformatf("locked at %0.2f us", lock));
        check(w == 2 && moves <= 1, "no_search", $sformatf("%0d count windows, band moved %0d", w, moves));
        check(reservoed, "line_reservo", "the line re-servoed by successive approximation");
        if (locked)
            hold_checks(300);
    endtask

    // ---------------------------------------------------------------- reset in every state
    localparam int N_STATES = 13;
    localparam int FAIL = 11;
    string state_names[N_STATES] = '{"RESET", "BIAS", "SEARCH", "PRESET", "SERVO", "ACQUIRE", "LOCKED",
                                    "STANDBY", "WAKE", "CHECK", "PREDICT", "FAIL", "STEP"};

    bit reached;

    function automatic bit all_known(input logic [95:0] bits);
        all_known = 1'b1;
        for (int k = 0; k < 96; k++)
            if (bits[k] !== 1'b0 && bits[k] !== 1'b1)
                all_known = 1'b0;
    endfunction

    task automatic reset_now(input string where);
        bit known;
        #2 rst = 1'b1;
        #1 known = all_known(96'({band, fine, dlc, dlf, locked, cal_error, div_reset, accum_en, power_down,
                                   fcount_en, fcount_clr, ndiv, npi, tracking, servo_tracking, servo_error,
                                   fine_rail, reg_read_data}));
        check(reached && known && dut.sequencer.state == 4'd0 && !locked && !cal_error && div_reset && !accum_en
              && !power_down && !fcount_en && band == preset_band && fine == preset_fine
              && dlc == preset_dlc && dlf == preset_dlf && {ndiv, npi} == 7'h77,
              $sformatf("reset_in_%s", where),
              $sformatf("reached %0b known %0b state %0d locked %0b cal_error %0b div_reset %0b ratio %0d/%0d band %0d fine %0d line %0d/%0d",
                        reached, known, dut.sequencer.state, locked, cal_error, div_reset, ndiv, npi, band, fine, dlc, dlf));
        standby = 1'b0;
        dco_scale = 1.0;
    endtask

    task automatic reach(input int s);
        int n;
        n = 0;
        while (dut.sequencer.state != 4'(s) && n < 3000) begin
            @(negedge clk);
            n++;
        end
        reached = dut.sequencer.state == 4'(s);
    endtask

    // ---------------------------------------------------------------- cases
    string corner_list[3] = '{"tt", "slow", "fast"};
    // spans at the top of a coarse range: the first hit lies in the range's top quarter
    string rail_corner[3] = '{"tt", "tt", "slow"};
    real   rail_ratio[3] = '{21.25, 15.25, 30.0};
    real t, t2;
    logic [15:0] word;
    int moves, w, cmoves, start_cycle, held_code;
    real relock, lock;
    bit reservoed, shortest_seen, search_seen;

    // loss of lock flagged within 300 cycles of an event, then lock again
    task automatic watch_relock(input string event_name);
        int lost_at, back_at;
        lost_at = -1;
        back_at = -1;
        for (int n = 0; n < 2000 && back_at < 0; n++) begin
            @(posedge clk);
            #1;
            if (!locked && lost_at < 0) lost_at = n;
            if (lost_at >= 0 && locked) back_at = n;
        end
        figure("lost_after_us", lost_at / 100.0);
        figure("relock_us", back_at / 100.0);
        check(lost_at >= 0 && lost_at <= 300, "flagged", $sformatf("lock dropped %0d cycles after the %s", lost_at, event_name));
        check(back_at >= 0, "relocked", $sformatf("locked again at cycle %0d", back_at));
    endtask

    initial begin
        int seed;
        // +seed=N: another draw of count phases and cold wake phases
        if ($value$plusargs("seed=%d", seed)) begin
            void'($urandom(seed));
            jitter_seed = seed;
        end
        set_corner("tt");

        // cold lock at both ends, every corner; the fast corner's 1.5 GHz search counts above 255
        for (int k = 0; k < 3; k++) begin
            cold_case(corner_list[k], 15.0, corner_list[k] == "fast");
            cold_case(corner_list[k], 30.0, 1'b0);
        end

        // a rate change while running (S1): codes discarded, band search and the line from its
        // shortest span, lock at the new rate
        case_name = "ratio_running";
        set_corner("tt");
        cold_start(15.0, t);
        check(locked, "cold_lock", $sformatf("at %0.2f us", t));
        repeat (100) @(posedge clk);
        write_reg(4'd8, ratio_word(30.0));
        windows = 0;
        shortest_seen = 0;
        start_cycle = cycle;
        @(posedge clk);
        #1 check(!locked, "lock_dropped", "locked falls at the write");
        while (!locked && cycle - start_cycle < 2000) begin
            @(posedge clk);
            #1;
            if (dlc == 0 && dlf == 0)
                shortest_seen = 1;
        end
        figure("lock_us", (cycle - start_cycle) / 100.0);
        check(windows >= 9, "band_search", $sformatf("%0d count windows after the write", windows));
        check(shortest_seen, "line_shortest", "the line restarted from its shortest span");
        check(locked && (cycle - start_cycle) <= 1000, "relock", $sformatf("locked at 3.0 GHz after %0.2f us", (cycle - start_cycle) / 100.0));
        if (locked)
            hold_checks(300);

        // a bad ratio is refused and flagged; the running ratio is kept, and lock with it
        case_name = "ratio_refused";
        write_reg(4'd8, ratio_word(30.25));
        read_reg(4'd9, word);
        check(word[8] && ndiv == 4'd15 && npi == 3'd0, "above_30", $sformatf("flag %0b, ratio %0d/%0d", word[8], ndiv, npi));
        write_reg(4'd8, ratio_word(14.75));
        read_reg(4'd9, word);
        check(word[8] && ndiv == 4'd15 && npi == 3'd0, "below_15", $sformatf("flag %0b, ratio %0d/%0d", word[8], ndiv, npi));
        write_reg(4'd8, 16'h0400);
        read_reg(4'd9, word);
        check(word[8] && ndiv == 4'd15, "stray_bits", $sformatf("flag %0b", word[8]));
        hold_checks(200);

        // a rate change in standby (S1): the exit searches again
        case_name = "ratio_standby";
        standby = 1'b1;
        repeat (100) @(posedge clk);
        write_reg(4'd8, ratio_word(15.0));
        read_reg(4'd9, word);
        check(!word[8], "flag_cleared", "a good write clears the refusal");
        repeat (100) @(posedge clk);
        @(negedge clk);
        standby = 1'b0;
        windows = 0;
        wait_locked(20.0, t);
        figure("lock_us", t);
        check(windows >= 9, "band_search", $sformatf("%0d count windows after the exit", windows));
        check(t > 0.0 && t <= 10.0 && ndiv == 4'd7 && npi == 3'd4, "relock", $sformatf("locked at 1.5 GHz after %0.2f us", t));
        if (locked)
            hold_checks(300);

        // standby exit after +-30 C at the worst wake phase (a prescaler period either way),
        // both ends of the range (S2, M5, R9)
        standby_case(15.0, 30.0, 0.999);
        standby_case(15.0, -30.0, -0.999);
        standby_case(15.0, 30.0, -0.999);
        standby_case(15.0, -30.0, 0.999);
        standby_case(30.0, 30.0, 0.999);
        standby_case(30.0, -30.0, -0.999);
        standby_case(29.75, 30.0, -0.999);
        standby_case(29.75, -30.0, 0.999);

        // the held fine code pushed past a rail in standby: one band step with a preset, no search
        // (R9); the drift is chosen from the held code, beyond the 30 C budget
        for (int side = 0; side < 2; side++) begin
            case_name = side ? "dco_rail_low" : "dco_rail_high";
            set_corner("tt");
            cold_start(22.5, t);
            check(locked, "cold_lock", $sformatf("at %0.2f us", t));
            repeat (50) @(posedge clk);
            held_code = fine;
            // slower DCO needs a higher code: put the need 20 LSB past the rail
            standby_exit(side ? $exp(FINE_LN * (held_code + 20)) : $exp(-FINE_LN * (1043 - held_code)),
                         1.0, 0.999 * 2000.0 / dco_ghz(band, fine), relock, lock, moves, w, reservoed, cmoves);
            figure("held_fine", held_code);
            figure("relock_us", relock);
            check(moves == 1 && w == 2 && !rail_seen, "band_step",
                  $sformatf("band moved %0d at the count check (fine rail reached %0b), %0d count windows", moves, rail_seen, w));
            check(relock > 0.0 && relock <= 2.0 && lock > 0.0, "relock", $sformatf("within 200 ppm at %0.2f us, locked at %0.2f us", relock, lock));
            if (locked)
                hold_checks(300);
        end

        // a fine rail reached while locked: a standby drift moves the code up to about 700, then a
        // slow drift of 0.08 ppm a cycle takes it to the rail; the band steps once at once, with
        // no count
        case_name = "dco_rail_running";
        set_corner("tt");
        cold_start(20.0, t);
        check(locked, "cold_lock", $sformatf("at %0.2f us", t));
        repeat (50) @(posedge clk);
        standby_exit($exp(-FINE_LN * (700 - fine)), 1.0, 0.0, relock, lock, moves, w, reservoed, cmoves);
        figure("code_after_standby", fine);
        held_code = band;
        windows = 0;
        start_cycle = cycle;
        while (cycle - start_cycle < 200000 && !(band != held_code && locked)) begin
            @(posedge clk);
            dco_drift = dco_drift * (1.0 - 0.08e-6);
        end
        #1;
        figure("band_step_after_us", (cycle - start_cycle) / 100.0);
        check(band == held_code + 1 && windows == 0, "band_step", $sformatf("band %0d from %0d, %0d count windows", band, held_code, windows));
        if (locked)
            hold_checks(200);

        // the line near each rail (S3): acquisition leaves the code away from both rails at
        // spans at the top of a range, and a +-30 C line drift while locked keeps it in range
        for (int k = 0; k < 3; k++) begin
            for (int side = 0; side < 2; side++) begin
                real step;
                case_name = $sformatf("line_%s_%0.2f_%0dC", rail_corner[k], rail_ratio[k] / 10.0, side ? -30 : 30);
                set_corner(rail_corner[k]);
                cold_start(rail_ratio[k], t);
                check(locked, "cold_lock", $sformatf("at %0.2f us", t));
                figure("line_code", dlf);
                check(dlf >= 64 && dlf <= 959, "line_margin", $sformatf("coarse %0d fine %0d", dlc, dlf));
                // the line's 30 C drift in 60 us (the DCO held: its drift is the standby cases')
                step = (side ? -1.0 : 1.0) / 6000.0;
                for (int n = 0; n < 6000; n++) begin
                    @(posedge clk);
                    line_drift = line_drift * (1.0 + LINE_30C * step);
                end
                #1 check(!servo_error && !cal_error, "no_servo_error", $sformatf("coarse %0d fine %0d after 30 C", dlc, dlf));
                hold_checks(200);
            end
        end

        // the line pushed near a rail while locked (beyond the 30 C budget), then standby and a
        // further drift: the exit's re-servo steps the coarse range once with a preset fine code
        for (int side = 0; side < 2; side++) begin
            real target_code, need;
            case_name = side ? "line_rail_low" : "line_rail_high";
            set_corner("tt");
            cold_start(side ? 23.75 : 24.0, t);
            check(locked, "cold_lock", $sformatf("at %0.2f us, line coarse %0d fine %0d", t, dlc, dlf));
            // drift the line slowly until the tracked code sits 40 LSB from the rail
            target_code = side ? 40.0 : 983.0;
            need = (1.0 + 0.9 * dlf / 1023.0) / (1.0 + 0.9 * target_code / 1023.0);
            for (int n = 0; n < 4000; n++) begin
                @(posedge clk);
                line_drift = line_drift * $pow(need, 1.0 / 4000.0);
            end
            repeat (300) @(posedge clk);
            #1 figure("tracked_code", dlf);
            standby_exit(1.0, side ? 1.01 : 0.99, 0.5 * 2000.0 / dco_ghz(band, fine), relock, lock, moves, w, reservoed, cmoves);
            figure("relock_us", relock);
            check(cmoves == 1 && dlf >= 64 && dlf <= 959, "coarse_step", $sformatf("coarse moved %0d, now %0d fine %0d", cmoves, dlc, dlf));
            check(lock > 0.0 && !cal_error, "relock", $sformatf("locked at %0.2f us", lock));
            if (locked)
                hold_checks(300);
        end

        // calibrations that can't succeed end flagged, never locked: no band brackets the target
        // (a DCO at 0.6 of its law), and the line's servo at a rail (a line three times too long)
        case_name = "cal_no_band";
        set_corner("tt");
        dco_scale = 0.6;
        worst_false_lock = 0;
        begin
            int seen_locked;
            seen_locked = 0;
            rst = 1'b1;
            repeat (3) @(posedge clk);
            @(negedge clk);
            rst = 1'b0;
            write_reg(4'd8, ratio_word(30.0));
            for (int n = 0; n < 3000; n++) begin
                @(posedge clk);
                if (locked) seen_locked++;
            end
            read_reg(4'd9, word);
            check(cal_error && seen_locked == 0 && word[5] && word[7:6] == 2'd1 && dut.sequencer.state == 4'(FAIL),
                  "flagged", $sformatf("cal_error %0b cause %0d state %0d, locked for %0d cycles", cal_error, word[7:6], dut.sequencer.state, seen_locked));
        end
        dco_scale = 1.0;
        case_name = "cal_line_rail";
        begin
            int seen_locked;
            seen_locked = 0;
            rst = 1'b1;
            repeat (3) @(posedge clk);
            line_corner = 3.0;
            @(negedge clk);
            rst = 1'b0;
            write_reg(4'd8, ratio_word(30.0));
            for (int n = 0; n < 3000; n++) begin
                @(posedge clk);
                if (locked) seen_locked++;
            end
            read_reg(4'd9, word);
            check(cal_error && seen_locked == 0 && word[7:6] == 2'd2, "flagged",
                  $sformatf("cal_error %0b cause %0d state %0d, locked for %0d cycles", cal_error, word[7:6], dut.sequencer.state, seen_locked));
        end
        set_corner("tt");

        // loss of lock: the reference stops for 5 us and comes back at another phase; a phase
        // jump of the reference. Each must be flagged and relocked.
        case_name = "ref_stopped";
        cold_start(29.75, t);
        check(locked, "cold_lock", $sformatf("at %0.2f us", t));
        repeat (100) @(posedge clk);
        #2 ref_run = 1'b0;
        #5000 e = e + 3700.0;
        ref_run = 1'b1;
        watch_relock("restart");
        if (locked)
            hold_checks(200);

        case_name = "ref_phase_jump";
        repeat (100) @(posedge clk);
        e = e + 1500.0;
        watch_relock("jump");
        if (locked)
            hold_checks(200);
        case_name = "never_silent";
        check(!count_while_running, "count_mux_held", "every count taken with the accumulator off (mux at t0)");
        check(worst_false_lock <= 300, "false_lock", $sformatf("longest run locked with the phase off: %0d cycles (limit 300, loss detection)", worst_false_lock));

        // reset in every state: outputs known, back to the start, then a cold lock from there
        case_name = "reset";
        set_corner("tt");
        for (int s = 1; s <= 6; s++) begin
            cold_start(25.0, t);
            // cold_start waits for lock; for earlier states start again and stop there
            rst = 1'b1;
            repeat (2) @(posedge clk);
            @(negedge clk);
            rst = 1'b0;
            write_reg(4'd8, ratio_word(25.0));
            reach(s);
            reset_now(state_names[s]);
        end
        for (int s = 7; s <= 12; s++) begin
            if (s == FAIL)
                continue;
            cold_start(25.0, t);
            repeat (50) @(posedge clk);
            standby = 1'b1;
            reach(7);
            if (s > 7) begin
                repeat (20) @(posedge clk);
                @(negedge clk);
                standby = 1'b0;
            end
            reach(s);
            reset_now(state_names[s]);
        end
        dco_scale = 0.6;
        rst = 1'b0;
        write_reg(4'd8, ratio_word(30.0));
        reach(FAIL);
        reset_now(state_names[FAIL]);
        set_corner("tt");
        cold_start(25.0, t);
        check(locked && t <= 10.0, "lock_after_resets", $sformatf("locked at %0.2f us", t));

        $display("logic_tb done checks %0d failed %0d", checks, failures);
        if (failures != 0 && !$test$plusargs("report"))
            $fatal(1, "logic_tb: %0d checks failed", failures);
        $finish;
    end


    // a run that hangs is cut
    initial begin
        #20ms;
        $display("logic_tb timeout at cycle %0d", cycle);
        $fatal(1, "logic_tb: timeout");
    end

endmodule
