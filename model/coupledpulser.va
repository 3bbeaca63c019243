`include "constants.vams"
`include "disciplines.vams"

module coupledpulser(vdd18, vdd5, v4, v1, vss, sel_a, sel_b, ready18, outa, outb);
    inout vdd18, vdd5, v4, v1, vss, sel_a, sel_b, ready18, outa, outb;
    electrical vdd18, vdd5, v4, v1, vss, sel_a, sel_b, ready18, outa, outb;
    electrical gp5, gp4, gn1, gn0;

    // switch conductances
    parameter real g_on_p5 = 0.01953 from (0:inf);
    parameter real g_on_p4 = 0.02504 from (0:inf);
    parameter real g_on_n1 = 0.0396 from (0:inf);
    parameter real g_on_n0 = 0.09636 from (0:inf);

    // output capacitances to vss
    parameter real c_out_a = 1.756e-13 from [0:inf);
    parameter real c_out_b = 1.726e-12 from [0:inf);

    // effective gate capacitances, driver chain included
    parameter real c_g_p5 = 3.915e-13 from (0:inf);
    parameter real c_g_p4 = 6.452e-13 from (0:inf);
    parameter real c_g_n1 = 4.496e-13 from (0:inf);
    parameter real c_g_n0 = 6.53e-13 from (0:inf);

    // lag from the sel edge to the 50% point of each gate, for the switch turning on and off
    parameter real lag_on_p5 = 2.311e-09 from (0:inf);
    parameter real lag_off_p5 = 1.939e-09 from (0:inf);
    parameter real lag_on_p4 = 2.951e-09 from (0:inf);
    parameter real lag_off_p4 = 1.252e-09 from (0:inf);
    parameter real lag_on_n1 = 2.67e-09 from (0:inf);
    parameter real lag_off_n1 = 1.191e-09 from (0:inf);
    parameter real lag_on_n0 = 2.129e-09 from (0:inf);
    parameter real lag_off_n0 = 1.792e-09 from (0:inf);

    // a switch conducts only with its gate drive past this share of vdd5, so the off-going switch
    // of a side has left its on region before the on-going one reaches it
    parameter real overlap_guard = 0.7 from (0.5:1);
    parameter real switch_width = 0.03 from (0:inf);
    parameter real sel_width = 0.02 from (0:inf);

    // bias of the hold detector, the one block that draws static current
    parameter real i_bias_vdd5 = 6.041e-08 from [0:inf);
    parameter real i_bias_vdd18 = 5.859e-12;

    // ready18
    parameter real ready_vdd5 = 3.8;
    parameter real ready_vdd18 = 1.35;
    parameter real ready_width = 0.02 from (0:inf);
    parameter real g_ready = 1.0e-3 from (0:inf);
    parameter real c_in = 5.0e-15 from [0:inf);

    real rail, logic, cmd_a, cmd_b, ready;
    real s_p5, s_p4, s_n1, s_n0;

    analog function real logistic;
        input z;
        real z;
        begin
            logistic = 0.5 * (1.0 + tanh(0.5 * z));
        end
    endfunction

    analog begin
        rail = max(V(vdd5, vss), 1.0e-3);
        logic = V(vdd18, vss);

        // commands
        cmd_a = logistic((V(sel_a, vss) - 0.5 * logic) / sel_width);
        cmd_b = logistic((V(sel_b, vss) - 0.5 * logic) / sel_width);
        I(sel_a, vss) <+ c_in * ddt(V(sel_a, vss));
        I(sel_b, vss) <+ c_in * ddt(V(sel_b, vss));

        // gates: each rising gate takes c_g V from vdd5, each falling one returns it to vss
        I(vdd5, gp5) <+ (1.0 - cmd_a) * c_g_p5 * `M_LN2 / lag_off_p5 * V(vdd5, gp5);
        I(gp5, vss) <+ cmd_a * c_g_p5 * `M_LN2 / lag_on_p5 * V(gp5, vss);
        I(gp5, vss) <+ c_g_p5 * ddt(V(gp5, vss));

        I(vdd5, gp4) <+ cmd_a * c_g_p4 * `M_LN2 / lag_off_p4 * V(vdd5, gp4);
        I(gp4, vss) <+ (1.0 - cmd_a) * c_g_p4 * `M_LN2 / lag_on_p4 * V(gp4, vss);
        I(gp4, vss) <+ c_g_p4 * ddt(V(gp4, vss));

        I(vdd5, gn1) <+ cmd_b * c_g_n1 * `M_LN2 / lag_on_n1 * V(vdd5, gn1);
        I(gn1, vss) <+ (1.0 - cmd_b) * c_g_n1 * `M_LN2 / lag_off_n1 * V(gn1, vss);
        I(gn1, vss) <+ c_g_n1 * ddt(V(gn1, vss));

        I(vdd5, gn0) <+ (1.0 - cmd_b) * c_g_n0 * `M_LN2 / lag_on_n0 * V(vdd5, gn0);
        I(gn0, vss) <+ cmd_b * c_g_n0 * `M_LN2 / lag_off_n0 * V(gn0, vss);
        I(gn0, vss) <+ c_g_n0 * ddt(V(gn0, vss));

        // switches
        s_p5 = logistic((V(vdd5, gp5) / rail - overlap_guard) / switch_width);
        s_p4 = logistic((V(vdd5, gp4) / rail - overlap_guard) / switch_width);
        s_n1 = logistic((V(gn1, vss) / rail - overlap_guard) / switch_width);
        s_n0 = logistic((V(gn0, vss) / rail - overlap_guard) / switch_width);
        I(vdd5, outa) <+ g_on_p5 * s_p5 * V(vdd5, outa);
        I(v4, outa) <+ g_on_p4 * s_p4 * V(v4, outa);
        I(v1, outb) <+ g_on_n1 * s_n1 * V(v1, outb);
        I(outb, vss) <+ g_on_n0 * s_n0 * V(outb, vss);

        // outputs
        I(outa, vss) <+ c_out_a * ddt(V(outa, vss));
        I(outb, vss) <+ c_out_b * ddt(V(outb, vss));

        // hold detector bias, fading out below a few hundred mV of each rail
        I(vdd5, vss) <+ i_bias_vdd5 * tanh(V(vdd5, vss) / 0.2);
        I(vdd18, vss) <+ i_bias_vdd18 * tanh(V(vdd18, vss) / 0.2);

        // ready18 follows both rails and is driven from vdd18
        ready = logistic((V(vdd5, vss) - ready_vdd5) / ready_width) * logistic((logic - ready_vdd18) / ready_width);
        I(vdd18, ready18) <+ g_ready * ready * V(vdd18, ready18);
        I(ready18, vss) <+ g_ready * (1.0 - ready) * V(ready18, vss);
    end
endmodule
