// Phase model of the DCO, on the dco block's ports.
`include "constants.vams"
`include "disciplines.vams"

module dco_phase(vcc, vddl, vss, pd, ib, band0, band1, band2, band3, band4, band5,
                 fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8, fine9,
                 outp, outn);
    inout vcc, vddl, vss, pd, ib, band0, band1, band2, band3, band4, band5;
    inout fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8, fine9, outp, outn;
    electrical vcc, vddl, vss, pd, ib, band0, band1, band2, band3, band4, band5;
    electrical fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8, fine9, outp, outn;
    electrical phase;

    // tuning law: f = f_mid band_ratio^(band - band_mid) (1 + fine_step (fine - 512))
    parameter real f_mid = 2.974e9 from (0:inf);
    parameter real band_mid = 48;
    parameter real band_ratio = 1.0219 from (1:inf);
    parameter real fine_step = 5e-5 from (0:inf);

    parameter real phase0 = 0.25;
    parameter real swing = 0.3 from (0:inf);
    parameter real sharpness = 4 from (0:inf);
    parameter real rbias = 7e3 from (0:inf);

    // a cycle of phase is 1 V on a 1 pF node
    parameter real cphase = 1e-12;

    // fine steps across each rising edge, so that the adc_bridge finds it within step_edge
    parameter real step_edge = 0.2e-12 from (0:inf);
    parameter real step_cycle = 20e-12 from (0:inf);
    parameter real edge_window = 0.03 from (0:0.5);

    real level, band, fine, frequency, amplitude, fraction, remaining;

    analog begin
        // codes from the bridges' levels, as a current DAC would see them
        level = max(V(vddl, vss), 0.1);
        band = (V(band0, vss) + 2 * V(band1, vss) + 4 * V(band2, vss) + 8 * V(band3, vss)
                + 16 * V(band4, vss) + 32 * V(band5, vss)) / level;
        fine = (V(fine0, vss) + 2 * V(fine1, vss) + 4 * V(fine2, vss) + 8 * V(fine3, vss)
                + 16 * V(fine4, vss) + 32 * V(fine5, vss) + 64 * V(fine6, vss)
                + 128 * V(fine7, vss) + 256 * V(fine8, vss) + 512 * V(fine9, vss)) / level;
        frequency = f_mid * pow(band_ratio, band - band_mid) * (1 + fine_step * (fine - 512));

        // phase: held at phase0 in the operating point, integrated from then on
        I(phase, vss) <+ ddt(cphase * V(phase, vss));
        if ($abstime > 0)
            I(phase, vss) <+ -cphase * frequency;
        else
            I(phase, vss) <+ V(phase, vss) - phase0;

        // CML output, rising where the phase passes a whole cycle
        amplitude = min(max(1 - V(pd, vss) / level, 0), 1) * tanh(sharpness * sin(2 * `M_PI * V(phase, vss)));
        V(outp, vcc) <+ -0.5 * swing * (1 - amplitude);
        V(outn, vcc) <+ -0.5 * swing * (1 + amplitude);
        I(ib, vss) <+ V(ib, vss) / rbias;

        fraction = V(phase, vss) - floor(V(phase, vss));
        remaining = (1 - fraction) / frequency;
        if (remaining < edge_window / frequency)
            $bound_step(max(step_edge, 0.5 * remaining));
        else
            $bound_step(min(step_cycle, 0.5 * remaining - 0.5 * edge_window / frequency + step_edge));
    end
endmodule
