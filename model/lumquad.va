`include "constants.vams"
`include "disciplines.vams"

// The code pins (c6 to c0 in the netlist, MSB first) are named bit6 to bit0 here, because the
// capacitor parameters take the names c1 and c2.
module lumquad(vcm, v1, v2, v3, bp, bpn, bit6, bit5, bit4, bit3, bit2, bit1, bit0);
    inout vcm, v1, v2, v3, bp, bpn;
    input bit6, bit5, bit4, bit3, bit2, bit1, bit0;
    electrical vcm, v1, v2, v3, bp, bpn, bit6, bit5, bit4, bit3, bit2, bit1, bit0;

    // INTERNAL NODES
    electrical y, zn1;             // zp1 and OTA + input; zn1 and OTA - input
    electrical follow_p, follow_n; // lagged X follower outputs, referred to vcm
    electrical mirror_p, mirror_n; // lagged Z copies, 1 V per A
    electrical ota;                // lagged OTA output current, 1 V per A

    branch (bp) port_p;
    branch (bpn) port_n;

    // PASSIVES
    parameter real c1 = 50e-12 from (0:inf);
    parameter real c2 = 50e-12 from (0:inf);
    parameter real r1 = 10e3 from (0:inf);

    // CONVEYOR
    parameter real gain_p = 1.0;
    parameter real delay_p = 0.0 from [0:inf);
    parameter real gain_n = 1.0;
    parameter real delay_n = 0.0 from [0:inf);
    parameter real rx_p = 0.0 from [0:inf);
    parameter real rx_n = 0.0 from [0:inf);
    parameter real copy_p = 1.0;
    parameter real delay_copy_p = 0.0 from [0:inf);
    parameter real copy_n = 1.0;
    parameter real delay_copy_n = 0.0 from [0:inf);
    parameter real cx_p = 0.0 from [0:inf);
    parameter real cx_n = 0.0 from [0:inf);
    parameter real gz_p = 0.0 from [0:inf);
    parameter real cz_p = 0.0 from [0:inf);
    parameter real gz_n = 0.0 from [0:inf);
    parameter real cz_n = 0.0 from [0:inf);
    parameter real vos = 0.0;

    // OTA AND TAIL DAC
    parameter real i_base = 2.7e-6 from [0:inf);
    parameter real i_bit0 = 0.227e-6 from [0:inf);
    parameter real i_bit1 = 0.454e-6 from [0:inf);
    parameter real i_bit2 = 0.908e-6 from [0:inf);
    parameter real i_bit3 = 1.816e-6 from [0:inf);
    parameter real i_bit4 = 3.632e-6 from [0:inf);
    parameter real i_bit5 = 7.264e-6 from [0:inf);
    parameter real i_bit6 = 14.528e-6 from [0:inf);
    parameter real i_ref = 9.5e-6 from (0:inf);
    parameter real gm_ref = 100e-6 from [0:inf);
    parameter real gm_exponent = 0.7 from [0:inf);
    parameter real gm_curvature = 0.0;
    parameter real delay_gm = 0.0 from [0:inf);
    parameter real linear_range = 1.12 from (0:inf);  // input range over i_tail / gm
    parameter real vdig = 1.8 from (0:inf);

    real i_tail, x_tail, gm, i_limit;

    analog function real level;
        input value;
        real value;
        level = min(max(value, 0.0), 1.0);
    endfunction

    analog begin
        // TAIL CURRENT AND GM
        i_tail = i_base
            + i_bit0 * level(V(bit0) / vdig) + i_bit1 * level(V(bit1) / vdig)
            + i_bit2 * level(V(bit2) / vdig) + i_bit3 * level(V(bit3) / vdig)
            + i_bit4 * level(V(bit4) / vdig) + i_bit5 * level(V(bit5) / vdig)
            + i_bit6 * level(V(bit6) / vdig);
        x_tail = ln(max(i_tail, 1e-15) / i_ref);
        gm = gm_ref * exp(gm_exponent * x_tail + gm_curvature * x_tail * x_tail);
        i_limit = linear_range * max(i_tail, 1e-15);

        // PASSIVES
        I(y, v1) <+ c2 * ddt(V(y, v1));
        I(zn1, v3) <+ c1 * ddt(V(zn1, v3));
        I(bpn, v2) <+ V(bpn, v2) / r1;

        // X FOLLOWERS
        I(follow_p) <+ V(follow_p) - gain_p * V(y, vcm) + delay_p * ddt(V(follow_p));
        I(follow_n) <+ V(follow_n) + gain_n * V(y, vcm) + delay_n * ddt(V(follow_n));
        V(port_p) <+ V(vcm) + V(follow_p) + vos + rx_p * I(port_p);
        V(port_n) <+ V(vcm) + V(follow_n) + rx_n * I(port_n);

        // Z COPIES
        // The current into each Z port equals the current into its X port, which gives Eq. 3's signs.
        // cx_p and cx_n stand for the output stages' own load (Cc above all): the stage supplies and the
        // copy carries its current, but no outside node sees it.
        I(mirror_p) <+ V(mirror_p) - copy_p * (I(port_p) - cx_p * ddt(V(bp, vcm))) + delay_copy_p * ddt(V(mirror_p));
        I(mirror_n) <+ V(mirror_n) - copy_n * (I(port_n) - cx_n * ddt(V(bpn, vcm))) + delay_copy_n * ddt(V(mirror_n));
        I(y) <+ V(mirror_p);
        I(zn1) <+ V(mirror_n);
        I(y, vcm) <+ gz_p * V(y, vcm) + cz_p * ddt(V(y, vcm));
        I(zn1, vcm) <+ gz_n * V(zn1, vcm) + cz_n * ddt(V(zn1, vcm));

        // OTA
        // A pair's output flattens as a tanh over an input range that follows its tail current over gm, so
        // the tone's swing at f0 compresses gm as it does in the transistors. Small-signal gm is unchanged.
        I(ota) <+ V(ota) - i_limit * tanh(gm * V(y, zn1) / i_limit) + delay_gm * ddt(V(ota));
        I(bp) <+ -V(ota);
    end
endmodule
