// Behavioural model of the pommel-front LNA, for receiver benches.
`include "disciplines.vams"
`include "constants.vams"

module lna(rfin, rfout, vdd, vss, iref, trim0, trim1, trim2, trim3);
    inout rfin, rfout, vdd, vss, iref, trim0, trim1, trim2, trim3;
    electrical rfin, rfout, vdd, vss, iref, trim0, trim1, trim2, trim3;
    electrical in_mid, in_coil, out_src, out_mid, out_coil;
    electrical noise_node, distorted, low_a, low_b, high_a, high_b;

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

    real w_low, w_high, w_cubic, code, irep, k3_real, k3_quad, u, half_vdd;

    analog begin
        w_low = `M_TWO_PI * f_low;
        w_high = `M_TWO_PI * f_high;
        w_cubic = `M_TWO_PI * f_cubic;

        // TRIM CODE FROM THE PINS
        half_vdd = 0.5 * V(vdd, vss);
        code = 1.0 / (1.0 + exp(-(V(trim0, vss) - half_vdd) / vlogic_width))
             + 2.0 / (1.0 + exp(-(V(trim1, vss) - half_vdd) / vlogic_width))
             + 4.0 / (1.0 + exp(-(V(trim2, vss) - half_vdd) / vlogic_width))
             + 8.0 / (1.0 + exp(-(V(trim3, vss) - half_vdd) / vlogic_width));
        irep = irep_base + irep_step * code;
        k3_real = k3_real0 + k3_real1 * irep + k3_real2 * irep * irep;
        k3_quad = k3_quad0 + k3_quad1 * irep + k3_quad2 * irep * irep;

        // INPUT NETWORK
        // Each coil is a gyrator onto a capacitor, and its state is the coil current times 1 kohm.
        I(rfin, in_mid) <+ V(rfin, in_mid) / rin_series;
        I(in_mid, vss) <+ V(in_mid, vss) / rin_shunt + cin_shunt * ddt(V(in_mid, vss));
        I(in_mid, vss) <+ V(in_coil) * 1e-3;
        I(in_coil) <+ lin_shunt * 1e-6 * ddt(V(in_coil)) - V(in_mid, vss) * 1e-3;

        // INPUT NOISE
        I(noise_node) <+ V(noise_node);
        I(noise_node) <+ white_noise(noise_density, "input");

        // COMPLEX CUBIC
        // The quadrature part is the time derivative of u^3 scaled to f_cubic, a cubic
        // 90 degrees ahead at that frequency.
        u = V(rfin, vss) + V(noise_node);
        I(distorted) <+ V(distorted) - u - k3_real * u * u * u - k3_quad * ddt(u * u * u) / w_cubic;

        // BAND-EDGE POLE PAIRS
        I(low_a) <+ ddt(V(low_a)) / w_low - V(low_b);
        I(low_b) <+ ddt(V(low_b)) / w_low + V(low_a) + (V(low_b) - V(distorted)) / q_low;
        I(high_a) <+ ddt(V(high_a)) / w_high - V(high_b);
        I(high_b) <+ ddt(V(high_b)) / w_high + V(high_a) + (V(high_b) - V(low_b)) / q_high;

        // OUTPUT NETWORK
        I(out_src, vss) <+ 1e3 * (V(out_src, vss) - gain * V(high_b));
        I(out_src, out_mid) <+ V(out_src, out_mid) / rout_series;
        I(out_mid, rfout) <+ V(out_mid, rfout) / rout_shunt + cout_shunt * ddt(V(out_mid, rfout));
        I(out_mid, rfout) <+ V(out_coil) * 1e-3;
        I(out_coil) <+ lout_shunt * 1e-6 * ddt(V(out_coil)) - V(out_mid, rfout) * 1e-3;

        // SUPPLY AND REFERENCE
        I(vdd, vss) <+ idd_base + idd_step * code;
        I(iref, vss) <+ V(iref, vss) / riref;
    end
endmodule
