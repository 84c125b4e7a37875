// ==============================================================================
// ccta.va  Behavioural CCTA of the pilot_bpf biquad
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module ccta_va(vdd, vss, y, x, z, zr, op1, op2, on1, itail, vref);
    inout vdd, vss, y, x, z, zr, op1, op2, on1, itail, vref;
    electrical vdd, vss, y, x, z, zr, op1, op2, on1, itail, vref;
    electrical copy, pair;

    // ---- X and Y ports -------------------------------------------------------
    parameter real r_x     = 100     from (0:inf);
    parameter real c_x     = 0       from [0:inf);
    parameter real r_y     = 1e15    from (0:inf);
    parameter real c_y     = 0       from [0:inf);

    // ---- X-to-Z copy ---------------------------------------------------------
    parameter real s_z     = -1      from [-1:1];
    parameter real k_z     = 1       from (0:inf);
    parameter real tau_p   = 0       from [0:inf);
    parameter real tau_z   = 0;
    parameter real i_z0    = 0;
    parameter real r_z     = 1e10    from (0:inf);
    parameter real c_z     = 3.4e-12 from [0:inf);

    // ---- transconductor ------------------------------------------------------
    parameter real gm_ref  = 40e-6   from (0:inf);
    parameter real i_ref   = 15e-6   from (0:inf);
    parameter real gm_exp  = 0.5     from [0:1];
    parameter real tau_gp  = 0       from [0:inf);
    parameter real tau_gz  = 0;
    parameter real k_op2   = 1;
    parameter real k_on1   = 1;
    parameter real i_op1_0 = 0;
    parameter real i_op2_0 = 0;
    parameter real i_on1_0 = 0;
    parameter real r_op1   = 1e8     from (0:inf);
    parameter real r_op2   = 1e8     from (0:inf);
    parameter real r_on1   = 1e8     from (0:inf);
    parameter real c_op1   = 0       from [0:inf);
    parameter real c_op2   = 0       from [0:inf);
    parameter real c_on1   = 0       from [0:inf);

    // ---- tail ----------------------------------------------------------------
    parameter real i_tail  = 15e-6   from (0:inf);
    parameter real v_tail  = 0.9     from (0:inf);
    parameter real r_tail  = 1e3     from (0:inf);

    // The copy and pair nodes carry currents scaled to volts, 1 V per uA, so
    // that they sit well above the voltage tolerance of the simulator.
    localparam real scale = 1e6;

    real i_x, gm, v_d, v_lim, u, i_d;

    analog begin
        // ---- X follows Y ----------------------------------------------------
        i_x = V(x, y) / r_x;
        I(x, vss) <+ i_x + ddt(c_x * V(x, vss));
        I(y, vss) <+ V(y, vss) / r_y + ddt(c_y * V(y, vss));

        // ---- copy to Z ------------------------------------------------------
        I(copy, vss) <+ V(copy, vss) - scale * i_x + ddt(tau_p * V(copy, vss));
        I(z, vss) <+ -s_z * k_z * (V(copy, vss) + ddt(tau_z * V(copy, vss))) / scale - i_z0
                     + V(z, vss) / r_z + ddt(c_z * V(z, vss));

        // The tail current is a parameter, set for each code from the DAC line
        // of the extraction. Read from the itail port, it showed Newton a dead
        // tail in the first iterations of the biquad op, which then diverged.

        // ---- tail load and g_m ----------------------------------------------
        I(vdd, itail) <+ (V(vdd, itail) - v_tail) / r_tail;
        gm = gm_ref * pow(i_tail / i_ref, gm_exp);

        // The difference current of the square-law pair saturates at the tail
        // current, where its slope reaches zero.

        // ---- pair law -------------------------------------------------------
        v_d = V(zr, vref);
        v_lim = sqrt(2) * i_tail / gm;
        if (v_d >= v_lim)
            i_d = i_tail;
        else if (v_d <= -v_lim)
            i_d = -i_tail;
        else begin
            u = gm * v_d / (2 * i_tail);
            i_d = gm * v_d * sqrt(1 - u * u);
        end

        // Each output takes its own ddt of the pair node. Through one variable
        // shared by the three outputs, OpenVAF gave op2 an AC current 4e4
        // times too large.

        // ---- pair to outputs ------------------------------------------------
        I(pair, vss) <+ V(pair, vss) - scale * i_d + ddt(tau_gp * V(pair, vss));
        I(op1, vss) <+ -(V(pair, vss) + ddt(tau_gz * V(pair, vss))) / scale - i_op1_0
                       + V(op1, vss) / r_op1 + ddt(c_op1 * V(op1, vss));
        I(op2, vss) <+ -k_op2 * (V(pair, vss) + ddt(tau_gz * V(pair, vss))) / scale - i_op2_0
                       + V(op2, vss) / r_op2 + ddt(c_op2 * V(op2, vss));
        I(on1, vss) <+ k_on1 * (V(pair, vss) + ddt(tau_gz * V(pair, vss))) / scale - i_on1_0
                       + V(on1, vss) / r_on1 + ddt(c_on1 * V(on1, vss));
    end
endmodule
