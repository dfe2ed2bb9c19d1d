// Akeno analog input path, behavioural model of akeno_core. The ports are those of the core, so the
// model drops into any bench of the core. Parameters are fitted per corner by tools/model_bench.py.
`include "constants.vams"
`include "disciplines.vams"

module akeno_model(PAD0, PAD1, PAD2, PAD3, OUT, IBIAS, S0, S1, S2, S3, PDB, PH, AVDD, AVSS, DVDD);
    inout PAD0, PAD1, PAD2, PAD3, OUT, IBIAS, S0, S1, S2, S3, PDB, PH, AVDD, AVSS, DVDD;
    electrical PAD0, PAD1, PAD2, PAD3, OUT, IBIAS, S0, S1, S2, S3, PDB, PH, AVDD, AVSS, DVDD;
    electrical vin, noise_node, stage1, stage2, mirror, supply_gain;

    // pads and mux: clamp capacitance at each pad, then series and switch resistance into the buffer input
    parameter real cpad = 1e-12 from [0:inf);
    parameter real ron = 500 from (0:inf);
    parameter real cin = 1e-12 from [0:inf);
    parameter real select_width = 0.05 from (0:inf);

    // buffer loop: dc gain, unity-gain frequency, output pole, slew rate
    parameter real a0 = 1e4 from (1:inf);
    parameter real gbw = 5e6 from (0:inf);
    parameter real fp2 = 10e6 from (0:inf);
    parameter real slew_rate = 5e6 from (0:inf);

    // mirror doublet, a pole and a zero close together; equal values remove it
    parameter real fdoublet_pole = 1e6 from (0:inf);
    parameter real fdoublet_zero = 1e6 from (0:inf);

    // input-referred noise: white density and flicker power at 1 Hz with its exponent
    parameter real noise_white = 1e-16 from [0:inf);
    parameter real noise_flicker = 1e-12 from [0:inf);
    parameter real flicker_exponent = 1.0 from (0:3);

    // dc error, output less input: offset at vcentre and its first and second derivatives, and the
    // chopped part of the offset, which is -vos_phase with PH low and +vos_phase with PH high
    parameter real vos = 0;
    parameter real vos_slope = 0;
    parameter real vos_curve = 0;
    parameter real vcentre = 1.0;
    parameter real vos_phase = 0;

    // output against AVDD - AVSS: gain k_supply at dc, a zero and a pole
    parameter real k_supply = 1e-4 from [0:inf);
    parameter real fz_supply = 1e3 from (0:inf);
    parameter real fp_supply = 1e7 from (0:inf);
    parameter real vdd_nominal = 3.3;

    // power-down and bias pin
    parameter real rbias = 70e3 from (0:inf);
    parameter real iactive = 250e-6 from [0:inf);

    real on0, on1, on2, on3, enabled, phase_sign, offset, error, drive, tau2, tau_pole, tau_zero, ctank, supply;

    analog begin
        // selects, enable and chopper phase as smooth functions of their voltages, so no event is needed
        on0 = 0.5 * (1 + tanh((V(S0, AVSS) - 0.5 * V(DVDD, AVSS)) / select_width));
        on1 = 0.5 * (1 + tanh((V(S1, AVSS) - 0.5 * V(DVDD, AVSS)) / select_width));
        on2 = 0.5 * (1 + tanh((V(S2, AVSS) - 0.5 * V(DVDD, AVSS)) / select_width));
        on3 = 0.5 * (1 + tanh((V(S3, AVSS) - 0.5 * V(DVDD, AVSS)) / select_width));
        enabled = 0.5 * (1 + tanh((V(PDB, AVSS) - 0.5 * V(DVDD, AVSS)) / select_width));

        // PH is read as V(PH) - V(AVSS), not as the branch V(PH, AVSS); with the branch in the offset,
        // OpenVAF compiled a model that lost its white noise and settled five times slower
        phase_sign = tanh((V(PH) - V(AVSS) - 0.5 * V(DVDD, AVSS)) / select_width);

        // pads through the selected switch
        I(PAD0, AVSS) <+ cpad * ddt(V(PAD0, AVSS));
        I(PAD1, AVSS) <+ cpad * ddt(V(PAD1, AVSS));
        I(PAD2, AVSS) <+ cpad * ddt(V(PAD2, AVSS));
        I(PAD3, AVSS) <+ cpad * ddt(V(PAD3, AVSS));
        I(PAD0, vin) <+ on0 * enabled * V(PAD0, vin) / ron;
        I(PAD1, vin) <+ on1 * enabled * V(PAD1, vin) / ron;
        I(PAD2, vin) <+ on2 * enabled * V(PAD2, vin) / ron;
        I(PAD3, vin) <+ on3 * enabled * V(PAD3, vin) / ron;
        I(vin, AVSS) <+ cin * ddt(V(vin, AVSS)) + 1e-12 * V(vin, AVSS);

        // input-referred noise as a voltage on a one-ohm node
        I(noise_node) <+ V(noise_node);
        I(noise_node) <+ white_noise(noise_white, "white");
        I(noise_node) <+ flicker_noise(noise_flicker, flicker_exponent, "flicker");

        // first stage: a transconductance that slews, its mirror doublet, and an integrating node of 1 pF
        ctank = 1e-12;
        offset = vos + vos_phase * phase_sign + vos_slope * (V(vin) - vcentre)
                 + vos_curve * (V(vin) - vcentre) * (V(vin) - vcentre);
        error = V(vin) + V(noise_node) + offset - V(stage2);
        drive = tanh(2 * `M_PI * gbw * error / slew_rate);
        tau_pole = 1 / (2 * `M_PI * fdoublet_pole);
        tau_zero = 1 / (2 * `M_PI * fdoublet_zero);
        I(mirror) <+ V(mirror) + tau_pole * ddt(V(mirror)) - drive - tau_zero * ddt(drive);
        I(stage1) <+ -slew_rate * ctank * V(mirror) + ctank * ddt(V(stage1)) + V(stage1) * 2 * `M_PI * gbw * ctank / a0;

        // output pole
        tau2 = 1 / (2 * `M_PI * fp2);
        I(stage2) <+ V(stage2) - V(stage1) + tau2 * ddt(V(stage2));

        // supply gain
        supply = V(AVDD, AVSS) - vdd_nominal;
        I(supply_gain) <+ V(supply_gain) + ddt(V(supply_gain)) / (2 * `M_PI * fp_supply)
                          - k_supply * (supply + ddt(supply) / (2 * `M_PI * fz_supply));

        // output, pulled to AVSS in power-down
        V(OUT, AVSS) <+ enabled * (V(stage2) - V(AVSS) + V(supply_gain));

        // supply current and bias pin
        I(AVDD, AVSS) <+ enabled * iactive;
        I(IBIAS, AVSS) <+ V(IBIAS, AVSS) / rbias;
    end
endmodule
