// dB-linear VGA behavioural model

`include "disciplines.vams"
`include "constants.vams"

module vga(inp, inn, outp, outn, vctrl, en, fast, bias_ok, vdd, vss);
    inout inp, inn, outp, outn, vctrl, en, fast, bias_ok, vdd, vss;
    electrical inp, inn, outp, outn, vctrl, en, fast, bias_ok, vdd, vss;

    // generator and replica
    electrical vcn, vcp;
    // stage outputs, degeneration lag nodes and the loads' common modes
    electrical s1, s2, s3, lag1, lag2, lag3, cm2, cm3;
    // offset-loop integrator
    electrical fb;
    // noise input
    electrical noise;

    // generator law, I_N = I_0 (exp(m (r_hi - vctrl/vdd)) - 1) + I_floor
    parameter real gen_i0 = 2e-6 from (0:inf);
    parameter real gen_slope = 4.0 from (0:inf);
    parameter real gen_ratio_hi = 0.75;
    parameter real gen_round = 2e-3 from (0:inf);
    parameter real gen_floor = 0 from [0:inf);
    parameter real vcm_ratio = 0.654 from (0:1);
    parameter real replica_tail = 110e-6 from (0:inf);

    // NMOS follower load, EKV
    parameter real load_ispec = 100e-6 from (0:inf);
    parameter real load_vt = 0.4;
    parameter real load_n = 1.3 from (0:inf);
    parameter real load_u = 0.026 from (0:inf);

    // R_L and the PMOS load of one side
    parameter real rl_g = 70e-6 from [0:inf);
    parameter real pmos_beta = 1e-3 from (0:inf);
    parameter real pmos_vt = 0.35;
    parameter real pmos_lambda = 0.0;
    parameter real tail = 110e-6 from (0:inf);


    // stages: gain with the loads off, R_par, output pole at p0 (1 + G), degeneration zero, input limit
    parameter real s1_gain = 2.0 from (0:inf);
    parameter real s1_rpar = 1800 from (0:inf);
    parameter real s1_ispec = 100e-6 from (0:inf);
    parameter real s1_pole = 1e9 from (0:inf);
    parameter real s1_zero = 400e6 from (0:inf);
    parameter real s1_ratio = 1.5 from [1:inf);
    parameter real s1_vlim = 0.2 from (0:inf);
    parameter real s2_gain = 2.0 from (0:inf);
    parameter real s2_rpar = 1800 from (0:inf);
    parameter real s2_ispec = 100e-6 from (0:inf);
    parameter real s2_pole = 1e9 from (0:inf);
    parameter real s2_zero = 400e6 from (0:inf);
    parameter real s2_ratio = 1.5 from [1:inf);
    parameter real s2_vlim = 0.2 from (0:inf);
    parameter real s3_gain = 2.0 from (0:inf);
    parameter real s3_rpar = 1800 from (0:inf);
    parameter real s3_ispec = 100e-6 from (0:inf);
    parameter real s3_pole = 1e9 from (0:inf);
    parameter real s3_zero = 400e6 from (0:inf);
    parameter real s3_ratio = 1.5 from [1:inf);
    parameter real s3_vlim = 0.2 from (0:inf);

    // offset loop: corner at maximum gain when released, fast-mode ratio, integrator DC gain
    parameter real dcoc_corner = 0.5e6 from (0:inf);
    parameter real dcoc_fast_ratio = 16 from (0:inf);
    parameter real dcoc_gain = 180 from (0:inf);

    // input-referred noise, supply current
    parameter real noise_density = 8e-9 from [0:inf);
    parameter real idd_on = 2e-3 from [0:inf);
    parameter real idd_off = 1e-6 from [0:inf);

    real supply, ratio, on, fast_on, phi;
    real i_n, x, y, q, vcn_level, i_p, overdrive, vcp_level, vcm;
    real i_2, i_3, g_1, g_2, g_3;
    real in_1, in_2, in_3, a_1, a_2, a_3, r0, c1, c2, c3, gain_max, w_fb;

    analog begin
        supply = max(V(vdd, vss), 0.1);
        ratio = V(vctrl, vss) / supply;
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / (0.02 * supply)));
        fast_on = 0.5 * (1 + tanh((V(fast, vss) - 0.5 * supply) / (0.02 * supply)));
        phi = $vt;
        vcm = vcm_ratio * supply;

        // generator law, rounded at the knee, on the standing load current
        x = gen_slope * (gen_ratio_hi - ratio);
        y = (exp(min(x, 20)) - 1) / gen_round;
        i_n = gen_i0 * gen_round * (max(y, 0) + ln(1 + exp(-abs(y)))) + gen_floor;

        // vcn: replica load carries I_N at vcm
        q = sqrt(i_n / load_ispec);
        vcn_level = load_vt + load_n * vcm + 2 * load_n * load_u * ln(max(exp(q) - 1, 1e-30));
        V(vcn, vss) <+ vcn_level;

        // vcp: replica half-cell servo holds vcm
        i_p = replica_tail - i_n - rl_g * (supply - vcm);
        overdrive = sqrt(2 * max(i_p, 1e-12) / (pmos_beta * (1 + pmos_lambda * (supply - vcm))));
        vcp_level = supply - pmos_vt - overdrive;
        V(vcp, vss) <+ vcp_level;

        // common modes of S2 and S3 from each side's current balance
        I(cm2, vss) <+ tail - rl_g * V(vdd, cm2)
            - 0.5 * pmos_beta * pow(max(V(vdd, vcp) - pmos_vt, 0), 2) * (1 + pmos_lambda * V(vdd, cm2))
            - load_ispec * pow(ln(1 + limexp((V(vcn, vss) - load_vt - load_n * V(cm2, vss)) / (2 * load_n * load_u))), 2);
        I(cm3, vss) <+ tail - rl_g * V(vdd, cm3)
            - 0.5 * pmos_beta * pow(max(V(vdd, vcp) - pmos_vt, 0), 2) * (1 + pmos_lambda * V(vdd, cm3))
            - load_ispec * pow(ln(1 + limexp((V(vcn, vss) - load_vt - load_n * V(cm3, vss)) / (2 * load_n * load_u))), 2);
        I(cm2, vss) <+ 1e-9 * V(cm2, vss);
        I(cm3, vss) <+ 1e-9 * V(cm3, vss);

        // load currents; S1's own servo holds it at vcm
        i_2 = load_ispec * pow(ln(1 + limexp((V(vcn, vss) - load_vt - load_n * V(cm2, vss)) / (2 * load_n * load_u))), 2);
        i_3 = load_ispec * pow(ln(1 + limexp((V(vcn, vss) - load_vt - load_n * V(cm3, vss)) / (2 * load_n * load_u))), 2);

        // conductance shares
        g_1 = s1_rpar * i_n / phi * 2 / (1 + sqrt(1 + 4 * i_n / s1_ispec));
        g_2 = s2_rpar * i_2 / phi * 2 / (1 + sqrt(1 + 4 * i_2 / s2_ispec));
        g_3 = s3_rpar * i_3 / phi * 2 / (1 + sqrt(1 + 4 * i_3 / s3_ispec));

        // offset loop: integrator on fb, subtracted at S1's input
        gain_max = s1_gain * s2_gain * s3_gain;
        w_fb = `M_TWO_PI * dcoc_corner * (1 + (dcoc_fast_ratio - 1) * fast_on) / gain_max;
        I(fb, vss) <+ -w_fb * 1e-12 * V(s3, vss) + 1e-12 * w_fb / dcoc_gain * V(fb, vss);
        I(fb, vss) <+ 1e-12 * ddt(V(fb, vss));

        // input noise
        I(noise, vss) <+ V(noise, vss) / 1e3;
        I(noise, vss) <+ white_noise(pow(noise_density / 1e3, 2), "input");

        // degeneration lead: lag node at the pole z D
        r0 = 1e3;
        in_1 = V(inp, inn) + V(noise, vss) - V(fb, vss);
        c1 = 1 / (`M_TWO_PI * s1_zero * s1_ratio * r0);
        I(lag1, vss) <+ (V(lag1, vss) - in_1) / r0;
        I(lag1, vss) <+ c1 * ddt(V(lag1, vss));
        a_1 = in_1 + (s1_ratio - 1) * (in_1 - V(lag1, vss));

        // S1 pair current into its output conductance and pole
        I(s1, vss) <+ -on * s1_gain / r0 * s1_vlim * tanh(a_1 / s1_vlim);
        I(s1, vss) <+ V(s1, vss) * (1 + g_1) / r0;
        I(s1, vss) <+ ddt(V(s1, vss)) / (`M_TWO_PI * s1_pole * r0);

        // S2
        in_2 = V(s1, vss);
        c2 = 1 / (`M_TWO_PI * s2_zero * s2_ratio * r0);
        I(lag2, vss) <+ (V(lag2, vss) - in_2) / r0;
        I(lag2, vss) <+ c2 * ddt(V(lag2, vss));
        a_2 = in_2 + (s2_ratio - 1) * (in_2 - V(lag2, vss));
        I(s2, vss) <+ -on * s2_gain / r0 * s2_vlim * tanh(a_2 / s2_vlim);
        I(s2, vss) <+ V(s2, vss) * (1 + g_2) / r0;
        I(s2, vss) <+ ddt(V(s2, vss)) / (`M_TWO_PI * s2_pole * r0);

        // S3
        in_3 = V(s2, vss);
        c3 = 1 / (`M_TWO_PI * s3_zero * s3_ratio * r0);
        I(lag3, vss) <+ (V(lag3, vss) - in_3) / r0;
        I(lag3, vss) <+ c3 * ddt(V(lag3, vss));
        a_3 = in_3 + (s3_ratio - 1) * (in_3 - V(lag3, vss));
        I(s3, vss) <+ -on * s3_gain / r0 * s3_vlim * tanh(a_3 / s3_vlim);
        I(s3, vss) <+ V(s3, vss) * (1 + g_3) / r0;
        I(s3, vss) <+ ddt(V(s3, vss)) / (`M_TWO_PI * s3_pole * r0);

        // outputs around the common mode, low impedance
        V(outp, vss) <+ on * (vcm + 0.5 * V(s3, vss));
        V(outn, vss) <+ on * (vcm - 0.5 * V(s3, vss));

        // supply current and bias_ok
        I(vdd, vss) <+ idd_off + on * (idd_on - idd_off);
        V(bias_ok, vss) <+ on * supply;

        // high-impedance inputs
        I(inp, vss) <+ 1e-12 * V(inp, vss);
        I(inn, vss) <+ 1e-12 * V(inn, vss);
        I(vctrl, vss) <+ 1e-12 * V(vctrl, vss);
        I(en, vss) <+ 1e-12 * V(en, vss);
        I(fast, vss) <+ 1e-12 * V(fast, vss);
    end
endmodule
