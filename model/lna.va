// Behavioural model of the pommel-front LNA, for receiver benches.
`include "disciplines.vams"
`include "constants.vams"

module lna(rfin, rfout, vdd, vss, iref, trim0, trim1, trim2, trim3, en, gain_lo);
    inout rfin, rfout, vdd, vss, iref, trim0, trim1, trim2, trim3, en, gain_lo;
    electrical rfin, rfout, vdd, vss, iref, trim0, trim1, trim2, trim3, en, gain_lo;
    electrical in_mid, in_coil, out_src, out_mid, out_coil;
    electrical noise_node, distorted, low_a, low_b, high_a, high_b, decoupling;

    // INPUT IMPEDANCE: series resistor, then a parallel R, L, C to vss
    parameter real rin_series = 25 from (0:inf);
    parameter real rin_shunt = 1e3 from (0:inf);
    parameter real lin_shunt = 1e-9 from (0:inf);
    parameter real cin_shunt = 0 from [0:inf);

    // OUTPUT IMPEDANCE: series resistor, then a parallel R, L, C in series to rfout
    parameter real rout_series = 12 from (0:inf);
    parameter real rout_shunt = 1e3 from (0:inf);
    parameter real lout_shunt = 1e-9 from (0:inf);
    parameter real cout_shunt = 0 from [0:inf);

    // GAIN AND BAND-EDGE POLES
    parameter real gain = 5;                          // open-circuit voltage gain from rfin at the poles' peak
    parameter real f_low = 3.3e9 from (0:inf);
    parameter real q_low = 2 from (0:inf);
    parameter real f_high = 4.6e9 from (0:inf);
    parameter real q_high = 2 from (0:inf);

    // CUBIC AGAINST REPLICA CURRENT, k3 = c0 + c1 i + c2 i^2 (1/V^2, i in A)
    parameter real k3_real0 = 0;
    parameter real k3_real1 = 0;
    parameter real k3_real2 = 0;
    parameter real k3_quad0 = 0;
    parameter real k3_quad1 = 0;
    parameter real k3_quad2 = 0;
    parameter real f_cubic = 4e9 from (0:inf);        // where the quadrature part is exact

    // TRIM DAC
    parameter real irep_base = 20e-6;
    parameter real irep_step = 17e-6;
    parameter real vlogic_width = 0.02 from (0:inf);  // spreads each pin's threshold over a few tens of mV

    // INPUT NOISE, SUPPLY AND REFERENCE
    parameter real noise_density = 1e-18 from [0:inf); // input-referred voltage noise, V^2/Hz
    parameter real idd_base = 19e-3;
    parameter real idd_step = 0;                      // supply current added by each trim code
    parameter real riref = 4.5e3 from (0:inf);        // the reference diode as a resistor at its current
    parameter real rdec = 3 from (0:inf);             // supply decoupling of the top, XRdec and XCdec
    parameter real cdec = 38e-12 from (0:inf);

    // LOW GAIN, used while gain_lo is high
    parameter real lo_rin_series = 25 from (0:inf);
    parameter real lo_rin_shunt = 1e3 from (0:inf);
    parameter real lo_lin_shunt = 1e-9 from (0:inf);
    parameter real lo_cin_shunt = 0 from [0:inf);
    parameter real lo_rout_series = 12 from (0:inf);
    parameter real lo_rout_shunt = 1e3 from (0:inf);
    parameter real lo_lout_shunt = 1e-9 from (0:inf);
    parameter real lo_cout_shunt = 0 from [0:inf);
    parameter real lo_gain = 1.2;
    parameter real lo_f_low = 3.3e9 from (0:inf);
    parameter real lo_q_low = 2 from (0:inf);
    parameter real lo_f_high = 4.6e9 from (0:inf);
    parameter real lo_q_high = 2 from (0:inf);
    parameter real lo_k3_real0 = 0;
    parameter real lo_k3_real1 = 0;
    parameter real lo_k3_real2 = 0;
    parameter real lo_k3_quad0 = 0;
    parameter real lo_k3_quad1 = 0;
    parameter real lo_k3_quad2 = 0;
    parameter real lo_noise_density = 1e-18 from [0:inf);

    // POWER-DOWN
    // An off receiver front end is expected to leave the antenna line unloaded, so with en
    // low each RF port is a large resistance to vss, which also keeps the node at DC.
    parameter real idd_off = 1e-6 from [0:inf);       // supply current with en low
    parameter real roff_port = 1e6 from (0:inf);

    real w_low, w_high, w_cubic, half_vdd, code, enable, low, irep, k3_real, k3_quad, u;
    real input_series, input_shunt, input_coil, input_capacitor;
    real output_series, output_shunt, output_coil, output_capacitor;
    real voltage_gain, centre_low, quality_low, centre_high, quality_high, density;

    // Logic level of a pin, 0 to 1, continuous as OpenVAF needs
    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        begin
            level = 1.0 / (1.0 + exp(-(v - threshold) / width));
        end
    endfunction

    // Parameter of the mode that select (0 high gain, 1 low gain) picks
    analog function real mode;
        input high_gain, low_gain, select;
        real high_gain, low_gain, select;
        begin
            mode = high_gain + select * (low_gain - high_gain);
        end
    endfunction

    analog begin
        // PINS
        half_vdd = 0.5 * V(vdd, vss);
        code = level(V(trim0, vss), half_vdd, vlogic_width) + 2.0 * level(V(trim1, vss), half_vdd, vlogic_width)
             + 4.0 * level(V(trim2, vss), half_vdd, vlogic_width) + 8.0 * level(V(trim3, vss), half_vdd, vlogic_width);
        enable = level(V(en, vss), half_vdd, vlogic_width);
        low = level(V(gain_lo, vss), half_vdd, vlogic_width);

        // PARAMETERS OF THE MODE
        input_series = mode(rin_series, lo_rin_series, low);
        input_shunt = mode(rin_shunt, lo_rin_shunt, low);
        input_coil = mode(lin_shunt, lo_lin_shunt, low);
        input_capacitor = mode(cin_shunt, lo_cin_shunt, low);
        output_series = mode(rout_series, lo_rout_series, low);
        output_shunt = mode(rout_shunt, lo_rout_shunt, low);
        output_coil = mode(lout_shunt, lo_lout_shunt, low);
        output_capacitor = mode(cout_shunt, lo_cout_shunt, low);
        voltage_gain = enable * mode(gain, lo_gain, low);
        centre_low = mode(f_low, lo_f_low, low);
        quality_low = mode(q_low, lo_q_low, low);
        centre_high = mode(f_high, lo_f_high, low);
        quality_high = mode(q_high, lo_q_high, low);
        density = mode(noise_density, lo_noise_density, low);

        w_low = `M_TWO_PI * centre_low;
        w_high = `M_TWO_PI * centre_high;
        w_cubic = `M_TWO_PI * f_cubic;

        // CUBIC AGAINST THE TRIM
        irep = irep_base + irep_step * code;
        k3_real = mode(k3_real0 + k3_real1 * irep + k3_real2 * irep * irep,
                       lo_k3_real0 + lo_k3_real1 * irep + lo_k3_real2 * irep * irep, low);
        k3_quad = mode(k3_quad0 + k3_quad1 * irep + k3_quad2 * irep * irep,
                       lo_k3_quad0 + lo_k3_quad1 * irep + lo_k3_quad2 * irep * irep, low);

        // INPUT NETWORK
        // Each coil is a gyrator onto a capacitor, and its state is the coil current times 1 kohm.
        I(rfin, in_mid) <+ enable * V(rfin, in_mid) / input_series;
        I(rfin, vss) <+ (1.0 - enable) * V(rfin, vss) / roff_port;
        I(in_mid, vss) <+ V(in_mid, vss) / input_shunt + input_capacitor * ddt(V(in_mid, vss));
        I(in_mid, vss) <+ V(in_coil) * 1e-3;
        I(in_coil) <+ input_coil * 1e-6 * ddt(V(in_coil)) - V(in_mid, vss) * 1e-3;

        // INPUT NOISE
        I(noise_node) <+ V(noise_node);
        I(noise_node) <+ white_noise(density, "input");

        // COMPLEX CUBIC
        // The quadrature part is the time derivative of u^3 scaled to f_cubic, a cubic
        // 90 degrees ahead at that frequency.
        u = V(rfin, vss) + V(noise_node);
        I(distorted) <+ V(distorted) - u - k3_real * u * u * u - k3_quad * ddt(u * u * u) / w_cubic;

        // BAND-EDGE POLE PAIRS
        I(low_a) <+ ddt(V(low_a)) / w_low - V(low_b);
        I(low_b) <+ ddt(V(low_b)) / w_low + V(low_a) + (V(low_b) - V(distorted)) / quality_low;
        I(high_a) <+ ddt(V(high_a)) / w_high - V(high_b);
        I(high_b) <+ ddt(V(high_b)) / w_high + V(high_a) + (V(high_b) - V(low_b)) / quality_high;

        // OUTPUT NETWORK
        I(out_src, vss) <+ 1e3 * (V(out_src, vss) - voltage_gain * V(high_b));
        I(out_src, out_mid) <+ enable * V(out_src, out_mid) / output_series;
        I(rfout, vss) <+ (1.0 - enable) * V(rfout, vss) / roff_port;
        I(out_mid, rfout) <+ V(out_mid, rfout) / output_shunt + output_capacitor * ddt(V(out_mid, rfout));
        I(out_mid, rfout) <+ V(out_coil) * 1e-3;
        I(out_coil) <+ output_coil * 1e-6 * ddt(V(out_coil)) - V(out_mid, rfout) * 1e-3;

        // SUPPLY AND REFERENCE
        // The decoupling carries the step in supply current at en, which a bond wire
        // alone cannot follow. With en low the model draws nothing from iref.
        I(vdd, decoupling) <+ V(vdd, decoupling) / rdec;
        I(decoupling, vss) <+ cdec * ddt(V(decoupling, vss));
        I(vdd, vss) <+ enable * (idd_base + idd_step * code) + (1.0 - enable) * idd_off;
        I(iref, vss) <+ enable * V(iref, vss) / riref;
    end
endmodule
