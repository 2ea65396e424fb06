`include "constants.vams"
`include "disciplines.vams"

// floating gate on the signal side of a transconductor: CA from its input, the
// rest of the gate's capacitance to VCM, and the pseudo-resistor to its input.
// the gate on the other side sits on VCM, so it needs no node
`define GATE(gate, input, c_a, a, r) \
    I(input, gate) <+ c_a * ddt(V(input, gate)) + V(input, gate) / (r); \
    I(gate, vcm) <+ c_a * (1 - a) / a * ddt(V(gate, vcm));

// output node: its capacitor to VCM and k transconductor outputs on it
`define NODE(node, c, k, g, co) \
    I(node, vcm) <+ (c + (k) * co) * ddt(V(node, vcm)) + (k) * g * V(node, vcm);

module issel(in, vcm, out);
    inout in, vcm, out;
    electrical in, vcm, out;

    electrical bp1, lp1, bp2, lp2;
    electrical g1a, g1b, g12, g13, g14;
    electrical g21, g22, g23, g24;
    electrical gsw, gl;

    // gain code 0 to 3, n = 1, 2, 4 or 8 units of issel_gmsw
    parameter integer code = 0 from [0:3];

    // node totals of c1 and c2, drawn and wiring
    parameter real c1 = 4.0e-12 from (0:inf);
    parameter real c2 = 74e-12 from (0:inf);

    // filter transconductor (issel_ota on a four-unit tail)
    parameter real gm = 2.9e-9 from (0:inf);
    parameter real alpha = 0.09 from (0:1);
    parameter real ca = 0.4e-12 from (0:inf);
    parameter real rpr = 10e12 from (0:inf);
    parameter real gout = 10e-12 from [0:inf);
    parameter real cout = 0 from [0:inf);
    parameter real nut = 0.036 from (0:inf);

    // load of the gain stage: two issel_ota that share their tail and inputs act as one
    parameter real gm_load = 17.4e-9 from (0:inf);
    parameter real alpha_load = 0.09 from (0:1);
    parameter real ca_load = 0.8e-12 from (0:inf);
    parameter real rpr_load = 5e12 from (0:inf);
    parameter real gout_load = 60e-12 from [0:inf);
    parameter real cout_load = 0 from [0:inf);
    parameter real nut_load = 0.036 from (0:inf);

    // one output unit of issel_gmsw, as at code 0
    parameter real gm_sw = 4.35e-9 from (0:inf);
    parameter real alpha_sw = 0.09 from (0:1);
    parameter real ca_sw = 0.6e-12 from (0:inf);
    parameter real rpr_sw = 10e12 from (0:inf);
    parameter real gout_sw = 10e-12 from [0:inf);
    parameter real cout_sw = 0 from [0:inf);
    parameter real nut_sw = 0.036 from (0:inf);

    real n;

    // output current of a pair of in-band transconductance g and divider a,
    // whose floating gates are v apart
    analog function real pair;
        input v, g, a, nu;
        real v, g, a, nu;
        begin
            pair = 2 * nu * (g / a) * tanh(v / (2 * nu));
        end
    endfunction

    analog begin
        n = pow(2, code);

        // biquad 1: gm1 doubled, gm2 damping, gm3 and gm4 the integrator loop
        `GATE(g1a, in, ca, alpha, rpr)
        `GATE(g1b, in, ca, alpha, rpr)
        `GATE(g12, bp1, ca, alpha, rpr)
        `GATE(g13, bp1, ca, alpha, rpr)
        `GATE(g14, lp1, ca, alpha, rpr)
        I(vcm, bp1) <+ pair(V(g1a, vcm), gm, alpha, nut) + pair(V(g1b, vcm), gm, alpha, nut);
        I(vcm, bp1) <+ pair(V(vcm, g12), gm, alpha, nut);
        I(vcm, lp1) <+ pair(V(g13, vcm), gm, alpha, nut);
        I(vcm, bp1) <+ pair(V(vcm, g14), gm, alpha, nut);
        `NODE(bp1, c1, 4, gout, cout)
        `NODE(lp1, c2, 1, gout, cout)

        // biquad 2
        `GATE(g21, bp1, ca, alpha, rpr)
        `GATE(g22, bp2, ca, alpha, rpr)
        `GATE(g23, bp2, ca, alpha, rpr)
        `GATE(g24, lp2, ca, alpha, rpr)
        I(vcm, bp2) <+ pair(V(g21, vcm), gm, alpha, nut);
        I(vcm, bp2) <+ pair(V(vcm, g22), gm, alpha, nut);
        I(vcm, lp2) <+ pair(V(g23, vcm), gm, alpha, nut);
        I(vcm, bp2) <+ pair(V(vcm, g24), gm, alpha, nut);
        `NODE(bp2, c1, 3, gout, cout)
        `NODE(lp2, c2, 1, gout, cout)

        // gain stage: n units into the loads in unity feedback, gain n/2
        `GATE(gsw, bp2, ca_sw, alpha_sw, rpr_sw)
        `GATE(gl, out, ca_load, alpha_load, rpr_load)
        I(vcm, out) <+ n * pair(V(gsw, vcm), gm_sw, alpha_sw, nut_sw);
        I(vcm, out) <+ pair(V(vcm, gl), gm_load, alpha_load, nut_load);
        I(out, vcm) <+ (n * gout_sw + gout_load) * V(out, vcm);
        I(out, vcm) <+ (cout_sw + cout_load) * ddt(V(out, vcm));
    end
endmodule
