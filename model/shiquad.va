// Shiquad behavioural model

`include "constants.vams"
`include "disciplines.vams"

// logic level of a pin, smooth around vdd/2 so that Newton sees a slope
`define bit(pin) (0.5 * (1 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / 0.02)))

// EKV transconductance of one pair device at drain current id
`define ekv(id) (2 * (id) / (n * $vt * (1 + sqrt(1 + 4 * (id) / ispec))))

module shiquad(vin, vref, vout, f0_6, f0_5, f0_4, f0_3, f0_2, f0_1, f0_0,
               q_4, q_3, q_2, q_1, q_0, mode_2, mode_1, mode_0, vdd, vss);
    inout vin, vref, vout, f0_6, f0_5, f0_4, f0_3, f0_2, f0_1, f0_0;
    inout q_4, q_3, q_2, q_1, q_0, mode_2, mode_1, mode_0, vdd, vss;
    electrical vin, vref, vout, f0_6, f0_5, f0_4, f0_3, f0_2, f0_1, f0_0;
    electrical q_4, q_3, q_2, q_1, q_0, mode_2, mode_1, mode_0, vdd, vss;

    // loop nodes, lagged transconductor currents and input noise voltages
    electrical v1, v2;
    electrical x1, x2, x3, x4, x5;
    electrical n1, n2, n3, n4, n5;

    // bias and code DACs
    parameter real iref = 10e-6 from (0:inf);
    parameter real f0_offset_2 = 33.0 / 160 from [0:inf);
    parameter real f0_slope_2 = 1.0 / 160 from [0:inf);
    parameter real f0_offset_3 = 33.0 / 160 from [0:inf);
    parameter real f0_slope_3 = 1.0 / 160 from [0:inf);
    parameter real f0_offset_4 = 33.0 / 160 from [0:inf);
    parameter real f0_slope_4 = 1.0 / 160 from [0:inf);
    parameter real f0_offset_q = 33.0 / 160 from [0:inf);
    parameter real f0_slope_q = 1.0 / 160 from [0:inf);
    parameter real q_offset_1 = 6.0 / 13 from [0:inf);
    parameter real q_slope_1 = 1.0 / 13 from [0:inf);
    parameter real q_offset_5 = 6.0 / 13 from [0:inf);
    parameter real q_slope_5 = 1.0 / 13 from [0:inf);

    // OTA: tail mirror, EKV pair, output mirrors
    parameter real tail_ratio = 4.16 from (0:inf);
    parameter real n = 1.3 from (0:inf);
    parameter real ispec = 1e-6 from (0:inf);
    parameter real out2_ratio = 2.0 from (0:inf);
    parameter real inom = 4e-6 from (0:inf);
    parameter real rout1 = 5e6 from (0:inf);
    parameter real rout1_exponent = 1.0;
    parameter real rout2 = 2.5e6 from (0:inf);
    parameter real rout2_exponent = 1.0;
    parameter real pole = 70e6 from (0:inf);
    parameter real pole_exponent = 0.5;
    parameter real cubic = -10.0 from (-inf:0];
    parameter real gamma = 2.0 from [0:inf);
    parameter real flicker = 0.0 from [0:inf);

    // capacitances of the loop nodes and the output
    parameter real c1 = 20e-12 from (0:inf);
    parameter real c2 = 20e-12 from (0:inf);
    parameter real cout = 0.2e-12 from [0:inf);
    parameter real cref = 50e-12 from [0:inf);

    real f0_code, q_code, mode_code;
    real w0, w1, w2, w3, w4, w5, w6, w7;
    real s1, s2, s3, s5;
    real if2, if3, if4, ifq, iq1, iq5;
    real gm1, gm2, gm3, gm4, gm5;
    real gnom, d1, d2, d3, d4, d5;
    real t1, t2, t3, t5;

    analog function real shape;
        input i, gm_i, gnom_i, inom_i;
        real i, gm_i, gnom_i, inom_i;
        // cubic coefficient scales with (gm / I)^2, as in a differential pair
        shape = pow((gm_i / i) / (gnom_i / inom_i), 2);
    endfunction

    analog begin
        // read the code and mode pins
        f0_code = 64 * `bit(f0_6) + 32 * `bit(f0_5) + 16 * `bit(f0_4) + 8 * `bit(f0_3)
                + 4 * `bit(f0_2) + 2 * `bit(f0_1) + `bit(f0_0);
        q_code = 16 * `bit(q_4) + 8 * `bit(q_3) + 4 * `bit(q_2) + 2 * `bit(q_1) + `bit(q_0);

        // decode the mode into tap selects
        w0 = (1 - `bit(mode_2)) * (1 - `bit(mode_1)) * (1 - `bit(mode_0));
        w1 = (1 - `bit(mode_2)) * (1 - `bit(mode_1)) * `bit(mode_0);
        w2 = (1 - `bit(mode_2)) * `bit(mode_1) * (1 - `bit(mode_0));
        w3 = (1 - `bit(mode_2)) * `bit(mode_1) * `bit(mode_0);
        w4 = `bit(mode_2) * (1 - `bit(mode_1)) * (1 - `bit(mode_0));
        w5 = `bit(mode_2) * (1 - `bit(mode_1)) * `bit(mode_0);
        w6 = `bit(mode_2) * `bit(mode_1) * (1 - `bit(mode_0));
        w7 = `bit(mode_2) * `bit(mode_1) * `bit(mode_0);
        s1 = w2 + w3 + w4;
        s2 = w1 + w5 + w6 + w7;
        s3 = w0 + w2;
        s5 = w4;

        // apply the DAC laws
        if2 = iref * (f0_offset_2 + f0_slope_2 * f0_code);
        if3 = iref * (f0_offset_3 + f0_slope_3 * f0_code);
        if4 = iref * (f0_offset_4 + f0_slope_4 * f0_code);
        ifq = iref * (f0_offset_q + f0_slope_q * f0_code);
        iq1 = ifq * (q_offset_1 + q_slope_1 * q_code);
        iq5 = ifq * (q_offset_5 + q_slope_5 * q_code);

        // transconductance of each OTA from its bias current
        gm1 = `ekv(tail_ratio * iq1 / 2);
        gm2 = `ekv(tail_ratio * if2 / 2);
        gm3 = `ekv(tail_ratio * if3 / 2);
        gm4 = `ekv(tail_ratio * if4 / 2);
        gm5 = `ekv(tail_ratio * iq5 / 2);
        gnom = `ekv(tail_ratio * inom / 2);

        // differential inputs with their input-referred noise
        d1 = V(vin, v1) + V(n1);
        d2 = V(v1, vref) + V(n2);
        d3 = V(vref, v2) + V(n3);
        d4 = V(vref, vout) + V(n4);
        d5 = V(vref, v1) + V(n5);

        // white and flicker noise of each OTA, as a voltage across 1 S
        I(n1) <+ V(n1) + white_noise(4 * `P_K * $temperature * gamma / gm1, "ota1") + flicker_noise(flicker, 1, "ota1");
        I(n2) <+ V(n2) + white_noise(4 * `P_K * $temperature * gamma / gm2, "ota2") + flicker_noise(flicker, 1, "ota2");
        I(n3) <+ V(n3) + white_noise(4 * `P_K * $temperature * gamma / gm3, "ota3") + flicker_noise(flicker, 1, "ota3");
        I(n4) <+ V(n4) + white_noise(4 * `P_K * $temperature * gamma / gm4, "ota4") + flicker_noise(flicker, 1, "ota4");
        I(n5) <+ V(n5) + white_noise(4 * `P_K * $temperature * gamma / gm5, "ota5") + flicker_noise(flicker, 1, "ota5");

        // out1 transconductance with a cubic term, lagged by the excess-phase pole
        I(x1) <+ V(x1) - gm1 * (d1 + cubic * shape(iq1, gm1, gnom, inom) * pow(d1, 3));
        I(x2) <+ V(x2) - gm2 * (d2 + cubic * shape(if2, gm2, gnom, inom) * pow(d2, 3));
        I(x3) <+ V(x3) - gm3 * (d3 + cubic * shape(if3, gm3, gnom, inom) * pow(d3, 3));
        I(x4) <+ V(x4) - gm4 * (d4 + cubic * shape(if4, gm4, gnom, inom) * pow(d4, 3));
        I(x5) <+ V(x5) - gm5 * (d5 + cubic * shape(iq5, gm5, gnom, inom) * pow(d5, 3));
        I(x1) <+ ddt(V(x1)) / (2 * `M_PI * pole * pow(iq1 / inom, pole_exponent));
        I(x2) <+ ddt(V(x2)) / (2 * `M_PI * pole * pow(if2 / inom, pole_exponent));
        I(x3) <+ ddt(V(x3)) / (2 * `M_PI * pole * pow(if3 / inom, pole_exponent));
        I(x4) <+ ddt(V(x4)) / (2 * `M_PI * pole * pow(if4 / inom, pole_exponent));
        I(x5) <+ ddt(V(x5)) / (2 * `M_PI * pole * pow(iq5 / inom, pole_exponent));

        // loop: s C1 v1 = gm1 (vin - v1) - gm3 v2, s C2 v2 = gm2 v1
        I(v1, vss) <+ c1 * ddt(V(v1, vss)) - V(x1) - V(x3);
        I(v2, vss) <+ c2 * ddt(V(v2, vss)) - V(x2);
        I(v1, vref) <+ V(v1, vref) * (pow(iq1 / inom, rout1_exponent) + pow(if3 / inom, rout1_exponent)) / rout1;
        I(v2, vref) <+ V(v2, vref) * pow(if2 / inom, rout1_exponent) / rout1;

        // out2 taps summed into vout by the selector
        t1 = out2_ratio * V(x1);
        t2 = out2_ratio * V(x2);
        t3 = out2_ratio * V(x3);
        t5 = out2_ratio * V(x5);
        I(vout, vss) <+ -(s1 * t1 + s2 * t2 + s3 * t3 + s5 * t5);

        // OTA4 closes the current-to-voltage converter on vout
        I(vout, vss) <+ -out2_ratio * V(x4) + cout * ddt(V(vout, vss));
        I(vout, vref) <+ V(vout, vref) * pow(if4 / inom, rout2_exponent) / rout2;

        // vref reservoir
        I(vref, vss) <+ cref * ddt(V(vref, vss));
    end
endmodule
