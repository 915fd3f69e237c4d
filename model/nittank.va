// Nittank behavioural model: the LC oscillator as its equations, with the macro's ports.
// The tank is the spiral (coupled halves with series loss, own capacitance and a lossy
// substrate branch) across the core's capacitance and loss set by the band code and two groups
// of AC-coupled varactors on vtune, fed by a cross-coupled pair whose differential current is
// the tail current limited by tanh. The quadrature divider is two latches on the followers' outputs,
// each a differential output node whose current follows its input while the clock is on its side and
// its own output, through the cross-coupled pair, while it is not.
// Parameters default to what the model bench's block simulations give at the typical corner,
// on the schematic core; the model bench and the records set them from block simulations at
// each corner.
`include "constants.vams"
`include "disciplines.vams"

module nittank(vdd, vss, iref, en, band0, band1, band2, band3, amp0, amp1, amp2, vtune, outp, outn,
               lo_en, lo_ip, lo_in, lo_qp, lo_qn);
    inout vdd, vss, iref, en, band0, band1, band2, band3, amp0, amp1, amp2, vtune, outp, outn;
    inout lo_en, lo_ip, lo_in, lo_qp, lo_qn;
    electrical vdd, vss, iref, en, band0, band1, band2, band3, amp0, amp1, amp2, vtune, outp, outn;
    electrical lo_en, lo_ip, lo_in, lo_qp, lo_qn;
    electrical tp, tn, gate_p, gate_n, gate_low_p, gate_low_n, tail_on, current_p, current_n, substrate;
    electrical lo_on, master, slave;

    // spiral
    parameter real l_tank = 1.962e-09 from (0:inf);
    parameter real r_tank = 2.775 from (0:inf);
    parameter real c_tank = 3e-14 from [0:inf);
    parameter real k_tank = 0.5994 from [0:1);
    parameter real c_sub = 2e-14 from [0:inf);
    parameter real r_sub = 1800 from (0:inf);
    parameter real r_scale = 100 from (0:inf);

    // core at band code 0 without the varactor groups; bank bit steps
    parameter real c_core = 5.673e-13 from (0:inf);
    // The followers' input conductance under their load is negative, so g_core can read below zero (ss_hot).
    parameter real g_core = 2.954e-05;
    parameter real c_bit0 = 1.46e-13;
    parameter real c_bit1 = 2.919e-13;
    parameter real c_bit2 = 5.839e-13;
    parameter real c_bit3 = 1.168e-12;
    parameter real g_bit0 = 4.174e-05;
    parameter real g_bit1 = 8.347e-05;
    parameter real g_bit2 = 0.000167;
    parameter real g_bit3 = 0.0003339;

    // varactor groups: the upper group's gates are coupled to their tank nodes by c_couple and
    // biased to v_gate through r_gate, the lower group's by c_couple_low, v_gate_low and
    // r_gate_low. The upper group's pfets on one side have C against gate-to-well voltage u of a
    // floor and two rising tanh steps, c_var / 2 * (1 + tanh((u - v_var) / w_var)) each; the
    // lower group's are var_scale_low times that.
    parameter real c_couple = 5.454e-12 from (0:inf);
    parameter real v_gate = 1.067;
    parameter real r_gate = 1.1e6 from (0:inf);
    parameter real c_couple_low = 3.636e-12 from (0:inf);
    parameter real v_gate_low = 0.5819;
    parameter real r_gate_low = 2.2e6 from (0:inf);
    parameter real var_scale_low = 0.5071 from [0:inf);
    parameter real c_var0 = 1.919e-13 from [0:inf);
    parameter real c_var1 = 3.618e-13 from [0:inf);
    parameter real v_var1 = 0.2295;
    parameter real w_var1 = 0.1383 from (0:inf);
    parameter real c_var2 = 4.823e-13 from [0:inf);
    parameter real v_var2 = 0.1874;
    parameter real w_var2 = 0.6753 from (0:inf);

    // tail current at amplitude code 0 and per bit, at iref = i_ref
    parameter real i_tail = 0.003961 from (0:inf);
    parameter real i_bit0 = 0.000316;
    parameter real i_bit1 = 0.0006301;
    parameter real i_bit2 = 0.001253;
    parameter real i_ref = 50e-6 from (0:inf);
    parameter real r_iref = 1.786e+04 from (0:inf);

    // pair: differential current saturates over about v_knee of tank voltage at pair_gain times
    // the ideal switched tail current, less a cubic term for the triode region at large swing
    parameter real v_knee = 0.2145 from (0:inf);
    parameter real pair_gain = 1.146 from (0:inf);
    parameter real g_cubic = 6.718e-05;
    parameter real t_enable = 1e-9 from (0:inf);
    parameter real q_kick = 2e-15;

    // the core's capacitance beyond the varactors' at large swing (pair, buffer, bank),
    // c_pair + c_pair2 v^2 across the tank
    parameter real c_pair = -8.621e-14;
    parameter real c_pair2 = 1.305e-13;

    // buffer and bias
    parameter real buffer_gain = 0.8124;
    parameter real buffer_shift = 0.9254;
    parameter real r_out = 60 from (0:inf);
    parameter real i_buffer = 0.001933 from [0:inf);
    parameter real i_bias = 0.0003144 from [0:inf);

    // divider, from the quadrature bench at the typical corner: each latch's tail current into
    // r_lo a side on c_lo, the pairs' tanh width v_lo, the clock's switching width v_clock, the
    // bias branches' current, the pins' source resistance and the start kick
    parameter real i_lo = 0.00068 from (0:inf);
    parameter real r_lo = 970 from (0:inf);
    parameter real c_lo = 7e-14 from (0:inf);
    parameter real v_lo = 0.1 from (0:inf);
    parameter real v_clock = 0.05 from (0:inf);
    parameter real i_lo_bias = 0.0002 from [0:inf);
    parameter real r_lo_out = 50 from (0:inf);
    parameter real t_lo_enable = 2e-9 from (0:inf);
    parameter real q_lo_kick = 1e-15;

    // logic levels
    parameter real v_logic_width = 0.05 from (0:inf);

    real vhalf, b0, b1, b2, b3, a0, a1, a2, enable, code_cap, code_loss, c_fixed, g_total;
    real tail_current, v_diff, output_common, l_half;
    real clock_weight, lo_common;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog function real varactor_charge;
        input u, base, step1, middle1, width1, step2, middle2, width2;
        real u, base, step1, middle1, width1, step2, middle2, width2;
        varactor_charge = base * u + step1 / 2 * (u + width1 * ln(cosh((u - middle1) / width1)))
                          + step2 / 2 * (u + width2 * ln(cosh((u - middle2) / width2)));
    endfunction

    analog begin
        vhalf = V(vdd, vss) / 2;

        // inputs
        b0 = level(V(band0, vss), vhalf, v_logic_width);
        b1 = level(V(band1, vss), vhalf, v_logic_width);
        b2 = level(V(band2, vss), vhalf, v_logic_width);
        b3 = level(V(band3, vss), vhalf, v_logic_width);
        a0 = level(V(amp0, vss), vhalf, v_logic_width);
        a1 = level(V(amp1, vss), vhalf, v_logic_width);
        a2 = level(V(amp2, vss), vhalf, v_logic_width);
        enable = level(V(en, vss), vhalf, v_logic_width);

        // divider bias, on with en and lo_en, first order
        I(lo_on, vss) <+ (V(lo_on, vss) - enable * level(V(lo_en, vss), vhalf, v_logic_width)) / 1e3;
        I(lo_on, vss) <+ t_lo_enable / 1e3 * ddt(V(lo_on, vss));

        // tail turn-on, first order
        I(tail_on, vss) <+ (V(tail_on, vss) - enable) / 1e3;
        I(tail_on, vss) <+ t_enable / 1e3 * ddt(V(tail_on, vss));

        // tank capacitance and loss
        code_cap = b0 * c_bit0 + b1 * c_bit1 + b2 * c_bit2 + b3 * c_bit3;
        code_loss = b0 * g_bit0 + b1 * g_bit1 + b2 * g_bit2 + b3 * g_bit3;
        c_fixed = c_tank + c_core + c_pair + code_cap;
        g_total = g_core + code_loss;

        // spiral: two coupled halves from the centre tap at vdd
        // The common mode sees only l_half (1 - k_tank), which keeps its resonance well above
        // the second harmonic. Each half's current is the voltage of an inner node over r_scale:
        // ngspice's XSPICE sets trtol to 1, and inductors written with branch currents then
        // fail the timestep control at the first edge.
        l_half = l_tank / (2 * (1 + k_tank));
        I(tp, vdd) <+ V(current_p, vss) / r_scale;
        I(vdd, tn) <+ V(current_n, vss) / r_scale;
        I(current_p, vss) <+ (l_half * ddt(V(current_p, vss)) + k_tank * l_half * ddt(V(current_n, vss))
                              + r_tank / 2 * V(current_p, vss) - r_scale * V(tp, vdd)) / r_scale / r_scale;
        I(current_n, vss) <+ (l_half * ddt(V(current_n, vss)) + k_tank * l_half * ddt(V(current_p, vss))
                              + r_tank / 2 * V(current_n, vss) - r_scale * V(vdd, tn)) / r_scale / r_scale;

        // The spiral's oxide and substrate, c_sub in series with r_sub, make its loss rise with
        // frequency; a series R alone, fitted from 1.8 to 3.2 GHz, reads it 17 % low at 3.75 GHz.
        I(tp, substrate) <+ ddt(c_sub * V(tp, substrate));
        I(substrate, tn) <+ V(substrate, tn) / r_sub;

        // core across the tank
        v_diff = V(tp, tn);
        I(tp, tn) <+ ddt(c_fixed * v_diff + c_pair2 * pow(v_diff, 3) / 3) + g_total * v_diff;

        // varactors, each gate floating on its coupling capacitor, so a large swing moves the
        // gate's mean as in the pfets
        I(tp, gate_p) <+ c_couple * ddt(V(tp, gate_p));
        I(tn, gate_n) <+ c_couple * ddt(V(tn, gate_n));
        I(gate_p, vtune) <+ ddt(varactor_charge(V(gate_p, vtune), c_var0, c_var1, v_var1, w_var1, c_var2, v_var2, w_var2));
        I(gate_n, vtune) <+ ddt(varactor_charge(V(gate_n, vtune), c_var0, c_var1, v_var1, w_var1, c_var2, v_var2, w_var2));
        I(gate_p, vss) <+ (V(gate_p, vss) - v_gate) / r_gate;
        I(gate_n, vss) <+ (V(gate_n, vss) - v_gate) / r_gate;

        // lower group
        I(tp, gate_low_p) <+ c_couple_low * ddt(V(tp, gate_low_p));
        I(tn, gate_low_n) <+ c_couple_low * ddt(V(tn, gate_low_n));
        I(gate_low_p, vtune) <+ var_scale_low * ddt(varactor_charge(V(gate_low_p, vtune), c_var0, c_var1, v_var1, w_var1,
                                                                    c_var2, v_var2, w_var2));
        I(gate_low_n, vtune) <+ var_scale_low * ddt(varactor_charge(V(gate_low_n, vtune), c_var0, c_var1, v_var1, w_var1,
                                                                    c_var2, v_var2, w_var2));
        I(gate_low_p, vss) <+ (V(gate_low_p, vss) - v_gate_low) / r_gate_low;
        I(gate_low_n, vss) <+ (V(gate_low_n, vss) - v_gate_low) / r_gate_low;

        // pair
        tail_current = (i_tail + a0 * i_bit0 + a1 * i_bit1 + a2 * i_bit2) * V(iref, vss) / (i_ref * r_iref) * V(tail_on, vss);
        I(tp, tn) <+ -pair_gain * tail_current / 2 * tanh(v_diff / v_knee) + g_cubic * pow(v_diff, 3);

        // The real pair starts from mismatch and noise; a small charge kicked across the
        // tank as the tail turns on stands in for them, so a model run needs no initial condition.
        I(tp, tn) <+ q_kick * ddt(V(tail_on, vss));

        // divider: the master follows the inverted slave while outp is above outn, the slave follows
        // the master while it is below, so Q trails I by a quarter of the LO period
        clock_weight = 0.5 * (1 + tanh(V(outp, outn) / v_clock));
        I(master, vss) <+ c_lo * ddt(V(master, vss)) + V(master, vss) / r_lo
                          - V(lo_on, vss) * i_lo * (clock_weight * tanh(-V(slave, vss) / v_lo)
                                                    + (1 - clock_weight) * tanh(V(master, vss) / v_lo));
        I(slave, vss) <+ c_lo * ddt(V(slave, vss)) + V(slave, vss) / r_lo
                         - V(lo_on, vss) * i_lo * ((1 - clock_weight) * tanh(V(master, vss) / v_lo)
                                                   + clock_weight * tanh(V(slave, vss) / v_lo));

        // The real latches start from mismatch; a kick on the master as the bias turns on stands in.
        I(master, vss) <+ -q_lo_kick * ddt(V(lo_on, vss));

        // LO pins: each side falls from vdd by its share of the latch's current through r_lo
        lo_common = V(vdd, vss) - V(lo_on, vss) * i_lo * r_lo / 2;
        I(lo_ip, vss) <+ (V(lo_ip, vss) - lo_common - V(master, vss) / 2) / r_lo_out;
        I(lo_in, vss) <+ (V(lo_in, vss) - lo_common + V(master, vss) / 2) / r_lo_out;
        I(lo_qp, vss) <+ (V(lo_qp, vss) - lo_common - V(slave, vss) / 2) / r_lo_out;
        I(lo_qn, vss) <+ (V(lo_qn, vss) - lo_common + V(slave, vss) / 2) / r_lo_out;

        // supply and reference
        I(vdd, vss) <+ tail_current + i_buffer * V(tail_on, vss) + i_bias + V(lo_on, vss) * (2 * i_lo + i_lo_bias);
        I(iref, vss) <+ V(iref, vss) / r_iref;

        // followers
        output_common = V(vdd, vss) - buffer_shift;
        I(outp, vss) <+ (V(outp, vss) - output_common - buffer_gain * V(tp, vdd)) / r_out;
        I(outn, vss) <+ (V(outn, vss) - output_common - buffer_gain * V(tn, vdd)) / r_out;
    end
endmodule
