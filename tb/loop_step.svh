// The loop's equations of one reference cycle, shared by the logic bench (tb/logic_tb.sv) and the
// model bench's loop model (model/model_tb.sv). The including module declares pll_ctrl's ports,
// A, TREF, dco_ghz(band, fine), span_ps(dlc, dlf) and pd_jitter() (ps), sets f_now and
// ratio_now, and calls divider_step() once a reference cycle:
//   divider   e += R / f - Tref (e = divider edge minus reference edge, ps; R = 2 (Ndiv + Npi/8)),
//             a code acting A of a cycle late; held while the counter is in reset, and restarted
//             at wake_e on release
//   mux       the select walks Npi taps a divider cycle; tap k lies k (span - Tpre)/8 off its
//             ideal place, so a span error moves the divider edge in a sawtooth
//   pd        early = wrap(e + that tap error + pd_jitter()) < 0, seen by the logic one cycle later
//   line      late = frac(span/Tpre) < 1/2 (t0 sampled at t8), guard = frac(0.75 span/Tpre) < 1/2
//             (t0 sampled at t6), from the codes at once (the line settles within a cycle)

    real    e = 0.0, wake_e = 0.0, f_prev = 1.5, tap_error = 0.0;
    real    f_now, ratio_now, t_pre;
    real    f_history[16];
    real    f_mean = 0.0;           // over the last 16 cycles, as a counter would read it
    int     select = 0;
    logic   was_reset = 1'b1;

    function automatic real frac(input real x);
        frac = x - $floor(x);
    endfunction

    function automatic real wrap(input real x);
        wrap = x - TREF * $floor(x / TREF + 0.5);
    endfunction

    task automatic divider_step();
        if (div_reset || power_down) begin
            early <= $urandom % 2;
            was_reset = 1'b1;
            select = 0;
        end else begin
            if (was_reset)
                e = wake_e;
            else
                e = e + (1.0 - A) * (1000.0 * ratio_now / f_now - TREF) + A * (1000.0 * ratio_now / f_prev - TREF);
            was_reset = 1'b0;
            select = (select + npi) % 8;
            tap_error = select * (span_ps(dlc, dlf) - 2000.0 / f_now) / 8.0;
            early <= wrap(e + tap_error + pd_jitter()) < 0.0;
        end
        f_prev = f_now > 0.0 ? f_now : 1.0;
        f_mean = 0.0;
        for (int k = 15; k > 0; k--) begin
            f_history[k] = f_history[k - 1];
            f_mean += f_history[k] / 16.0;
        end
        f_history[0] = f_now;
        f_mean += f_now / 16.0;
    endtask

    always @* begin
        if (power_down || band === 'x) begin
            late = 1'b0;
            guard = 1'b0;
        end else begin
            t_pre = 2000.0 / dco_ghz(band, fine);
            late = frac(span_ps(dlc, dlf) / t_pre) < 0.5;
            guard = frac(0.75 * span_ps(dlc, dlf) / t_pre) < 0.5;
        end
    end
