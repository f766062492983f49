// Shiquad behavioural model

`include "constants.vams"
`include "disciplines.vams"

// logic level of a pin, smooth around vdd/2 so that Newton sees a slope
`define bit(pin) (0.5 * (1 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / 0.02)))

// EKV transconductance of one pair device at drain current id
`define ekv(id) (2 * (id) / (n * $vt * (1 + sqrt(1 + 4 * (id) / ispec))))

module shiquad(vin, vref, vout, f0_6, f0_5, f0_4, f0_3, f0_2, f0_1, f0_0,
               q_4, q_3, q_2, q_1, q_0, mode_2, mode_1, mode_0, g_1, g_0, vdd, vss);
    inout vin, vref, vout, f0_6, f0_5, f0_4, f0_3, f0_2, f0_1, f0_0;
    inout q_4, q_3, q_2, q_1, q_0, mode_2, mode_1, mode_0, g_1, g_0, vdd, vss;
    electrical vin, vref, vout, f0_6, f0_5, f0_4, f0_3, f0_2, f0_1, f0_0;
    electrical q_4, q_3, q_2, q_1, q_0, mode_2, mode_1, mode_0, g_1, g_0, vdd, vss;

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

    // OTA4: feedback mirror ratio F/5 of each gain code, output resistance at F/5 = 1, excess-phase pole
    parameter real fb_ratio_0 = 4.0 from (0:inf);
    parameter real fb_ratio_1 = 2.8 from (0:inf);
    parameter real fb_ratio_2 = 2.0 from (0:inf);
    parameter real fb_ratio_3 = 1.4 from (0:inf);
    parameter real rout4 = 1.7e6 from (0:inf);
    parameter real pole4 = 70e6 from (0:inf);

    // on-resistance of a tap switch in the selector
    parameter real rsel = 1.5e3 from [0:inf);

    // capacitances of the loop nodes and the output, with the first gm1 slice live and every other slice off
    parameter real c1 = 20e-12 from (0:inf);
    parameter real c2 = 20e-12 from (0:inf);
    parameter real cout = 0.2e-12 from [0:inf);
    parameter real cref = 50e-12 from [0:inf);

    // capacitance that a live slice adds over an off one, at its input and at out1
    parameter real cin_live = 0.0 from [0:inf);
    parameter real cout_live = 0.0 from [0:inf);

    real f0_code, q_code;
    real w0, w1, w2, w3, w4, w5, w6, w7;
    real s1, s2, s3, s5;
    real k0, k1, k2, k3, feedback;
    real slices, q_3_or_4;
    real if2, if3, ifq, iq1, iq5, is1, is5;
    real gs1, gs5, gm1, gm2, gm3, gm4, gm5, gm5_fed;
    real gnom, d1, d2, d3, d4, d5;
    real t1, t2, t3, t5;
    real c1_live, cout_total, vo;
    real g1, g2, g3, g5;

    analog function real shape;
        input i, gm_i, gnom_i, inom_i;
        real i, gm_i, gnom_i, inom_i;
        // cubic coefficient scales with (gm / I)^2, as in a differential pair
        shape = pow((gm_i / i) / (gnom_i / inom_i), 2);
    endfunction

    analog function real gout2;
        input i, inom_i, rout_i, exponent_i;
        real i, inom_i, rout_i, exponent_i;
        gout2 = pow(i / inom_i, exponent_i) / rout_i;
    endfunction

    analog begin
        // read the code pins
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

        // decode the gain code into OTA4's feedback ratio F/5
        k0 = (1 - `bit(g_1)) * (1 - `bit(g_0));
        k1 = (1 - `bit(g_1)) * `bit(g_0);
        k2 = `bit(g_1) * (1 - `bit(g_0));
        k3 = `bit(g_1) * `bit(g_0);
        feedback = k0 * fb_ratio_0 + k1 * fb_ratio_1 + k2 * fb_ratio_2 + k3 * fb_ratio_3;

        // count the live gm1 slices, n1 = 1 + (q_3 or q_4) + q_4
        q_3_or_4 = `bit(q_3) + `bit(q_4) - `bit(q_3) * `bit(q_4);
        slices = 1 + q_3_or_4 + `bit(q_4);

        // apply the DAC laws, and share each Q copy among the live slices
        if2 = iref * (f0_offset_2 + f0_slope_2 * f0_code);
        if3 = iref * (f0_offset_3 + f0_slope_3 * f0_code);
        ifq = iref * (f0_offset_q + f0_slope_q * f0_code);
        iq1 = ifq * (q_offset_1 + q_slope_1 * q_code);
        iq5 = ifq * (q_offset_5 + q_slope_5 * q_code);
        is1 = iq1 / slices;
        is5 = iq5 / slices;

        // transconductance of each OTA from its bias current
        gs1 = `ekv(tail_ratio * is1 / 2);
        gs5 = `ekv(tail_ratio * is5 / 2);
        gm1 = slices * gs1;
        gm2 = `ekv(tail_ratio * if2 / 2);
        gm3 = `ekv(tail_ratio * if3 / 2);
        gnom = `ekv(tail_ratio * inom / 2);

        // OTA4's pair runs on the gm1 slices' tails, one segment a slice
        gm4 = slices * gs1;

        // OTA5 is fed in all-pass only
        gm5_fed = slices * gs5;
        gm5 = s5 * gm5_fed;

        // differential inputs with their input-referred noise
        d1 = V(vin, v1) + V(n1);
        d2 = V(v1, vref) + V(n2);
        d3 = V(vref, v2) + V(n3);
        d4 = V(vref, vout) + V(n4);
        d5 = V(vref, v1) + V(n5);

        // white and flicker noise of each OTA as a voltage across 1 S, the slices' in parallel
        I(n1) <+ V(n1) + white_noise(4 * `P_K * $temperature * gamma / gm1, "ota1") + flicker_noise(flicker / slices, 1, "ota1");
        I(n2) <+ V(n2) + white_noise(4 * `P_K * $temperature * gamma / gm2, "ota2") + flicker_noise(flicker, 1, "ota2");
        I(n3) <+ V(n3) + white_noise(4 * `P_K * $temperature * gamma / gm3, "ota3") + flicker_noise(flicker, 1, "ota3");
        I(n4) <+ V(n4) + white_noise(4 * `P_K * $temperature * gamma / gm4, "ota4") + flicker_noise(flicker / slices, 1, "ota4");
        I(n5) <+ V(n5) + white_noise(4 * `P_K * $temperature * gamma / gm5_fed, "ota5") + flicker_noise(flicker / slices, 1, "ota5");

        // out1 transconductance with a cubic term, lagged by the excess-phase pole
        I(x1) <+ V(x1) - gm1 * (d1 + cubic * shape(is1, gs1, gnom, inom) * pow(d1, 3));
        I(x2) <+ V(x2) - gm2 * (d2 + cubic * shape(if2, gm2, gnom, inom) * pow(d2, 3));
        I(x3) <+ V(x3) - gm3 * (d3 + cubic * shape(if3, gm3, gnom, inom) * pow(d3, 3));
        I(x4) <+ V(x4) - gm4 * (d4 + cubic * shape(is1, gs1, gnom, inom) * pow(d4, 3));
        I(x5) <+ V(x5) - gm5 * (d5 + cubic * shape(is5, gs5, gnom, inom) * pow(d5, 3));
        I(x1) <+ ddt(V(x1)) / (2 * `M_PI * pole * pow(is1 / inom, pole_exponent));
        I(x2) <+ ddt(V(x2)) / (2 * `M_PI * pole * pow(if2 / inom, pole_exponent));
        I(x3) <+ ddt(V(x3)) / (2 * `M_PI * pole * pow(if3 / inom, pole_exponent));
        I(x4) <+ ddt(V(x4)) / (2 * `M_PI * pole4 * pow(is1 / inom, pole_exponent));
        I(x5) <+ ddt(V(x5)) / (2 * `M_PI * pole * pow(is5 / inom, pole_exponent));

        // loop: s C1 v1 = gm1 (vin - v1) - gm3 v2, s C2 v2 = gm2 v1
        c1_live = c1 + (slices - 1) * (cin_live + cout_live) + s5 * slices * cin_live;
        I(v1, vss) <+ c1_live * ddt(V(v1, vss)) - V(x1) - V(x3);
        I(v2, vss) <+ c2 * ddt(V(v2, vss)) - V(x2);

        // Return the output resistances' currents to vss, not vref, as the mirrors do. Through the 10 kOhm
        // that feeds vref they would move vref with vout and raise the low-pass gain by about 3%.
        I(v1, vss) <+ V(v1, vref) * (slices * pow(is1 / inom, rout1_exponent) + pow(if3 / inom, rout1_exponent)) / rout1;
        I(v2, vss) <+ V(v2, vref) * pow(if2 / inom, rout1_exponent) / rout1;

        // out2 taps and their output resistances
        t1 = out2_ratio * V(x1);
        t2 = out2_ratio * V(x2);
        t3 = out2_ratio * V(x3);
        t5 = out2_ratio * V(x5);
        g1 = slices * gout2(is1, inom, rout2, rout2_exponent);
        g2 = gout2(if2, inom, rout2, rout2_exponent);
        g3 = gout2(if3, inom, rout2, rout2_exponent);
        g5 = slices * gout2(is5, inom, rout2, rout2_exponent);

        // Sum the selected taps into vout through the switch resistance. The tap node swings by the
        // switch's drop on top of vout, so out2's resistance takes about 1% more of the tap current at ss_cold.
        vo = V(vout, vref);
        I(vout, vss) <+ -(s1 * (t1 - g1 * vo) / (1 + rsel * g1) + s2 * (t2 - g2 * vo) / (1 + rsel * g2)
                        + s3 * (t3 - g3 * vo) / (1 + rsel * g3) + s5 * (t5 - g5 * vo) / (1 + rsel * g5));

        // OTA4 closes the current-to-voltage converter on vout through F/5 of its pair's gm
        cout_total = cout + (slices - 1) * cin_live;
        I(vout, vss) <+ -feedback * V(x4) + cout_total * ddt(V(vout, vss));
        I(vout, vss) <+ vo * feedback * slices * gout2(is1, inom, rout4, rout2_exponent);

        // vref reservoir
        I(vref, vss) <+ cref * ddt(V(vref, vss));
    end
endmodule
