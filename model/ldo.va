// Behavioural model of the Mekvo regulator, continuous in time and free of events.

`include "constants.vams"
`include "disciplines.vams"

module mekvo_ldo(VIN, VSS, VREF, VOUT);
    inout VIN, VSS, VREF, VOUT;
    electrical VIN, VSS, VREF, VOUT;
    electrical GATE, FB, N1, TAIL, X, SLOW;

    // ERROR AMPLIFIER
    parameter real i_tail0 = 78e-9 from (0:inf);          // tail from the bias unit
    parameter real copy_ratio = 286 from (0:inf);         // pass device over its sense copy
    parameter real i_copy_max = 6.1e-6 from (0:inf);      // cap of the sense copy
    parameter real copy_sharpness = 4 from [1:inf);
    parameter real c_tail = 0.2e-12 from [0:inf);         // sense and tail nodes, with the pair's well
    parameter real n_ea = 1.46 from (0:inf);              // slope factor of the input pair
    parameter real i_spec_ea = 0.38e-6 from (0:inf);      // specific current of one pair device
    parameter real va_ea = 1000 from (0:inf);             // Early voltage of the driver's outputs
    parameter real c_mirror = 0.2e-12 from [0:inf);       // mirror nodes between pair and driver
    parameter real c_gate = 0.4e-12 from [0:inf);         // driver, boost outputs and wiring on the gate
    parameter real v_knee_up = 0.1 from (0:inf);          // pull-up headroom to VIN
    parameter real v_knee_down = 0.2 from (0:inf);        // pull-down headroom to VSS
    parameter real v_on = 0.9 from (0:inf);               // supply at which the bias cell runs
    parameter real v_on_width = 0.05 from (0:inf);

    // COMPENSATION
    parameter real cm = 2.9e-12 from [0:inf);

    // PASS DEVICE
    parameter real is_pass = 100e-6 from (0:inf);         // specific current
    parameter real vt_pass = 0.585 from (0:inf);
    parameter real n_pass = 1.40 from (0:inf);
    parameter real lambda_pass = 0.075 from [0:inf);      // 1/V
    parameter real c_pass_off = 0.46e-12 from [0:inf);    // gate capacitance below threshold
    parameter real c_pass_on = 1.11e-12 from [0:inf);     // gate capacitance in strong inversion

    // DIVIDER
    parameter real ratio = 0.5 from (0:1);
    parameter real r_div = 597e3 from (0:inf);
    parameter real c_fb = 0.55e-12 from [0:inf);          // divider tap, wiring and the pair's gate

    // BOOST
    parameter real cb = 6.1e-12 from [0:inf);
    parameter real i_detector = 85e-9 from (0:inf);       // idle current of each detector side
    parameter real tau_boost = 13.6e-9 from (0:inf);      // decay time constant at 1 V/us of VOUT
    parameter real gain_down = 3.8 from [0:inf);          // sink current over detector current
    parameter real gain_up = 10.2 from [0:inf);           // source current over detector current
    parameter real i_dead_down = 0.76e-6 from [0:inf);    // detector current before the sink conducts
    parameter real i_dead_up = 1.02e-6 from [0:inf);      // detector current before the source conducts
    parameter real i_soft = 10e-9 from (0:inf);           // rounding of the rectifiers
    parameter real vsg_light = 0.52 from (0:inf);         // gate level of the lightest load
    parameter real vsg_full = 1.08 from (0:inf);          // gate level of full load
    parameter real v_reach = 0.02 from (0:inf);
    parameter real i_idle = 0 from (-inf:inf);            // net idle current into the gate

    // OPPOSITE-PATH BLOCK
    parameter real r_slow = 2.5e6 from (0:inf);           // slow copy of VOUT
    parameter real c_slow = 3e-12 from (0:inf);
    parameter real v_guard = 0.025 from [0:inf);          // comparator offset
    parameter real v_guard_width = 0.005 from (0:inf);
    parameter real i_guard_up = 3.06e-6 from [0:inf);     // source dead band added below the copy
    parameter real i_guard_down = 3.06e-6 from [0:inf);   // sink dead band added above the copy

    // QUIESCENT CURRENT
    parameter real iq0 = 5.65e-6 from [0:inf);            // bias, boost and guard at vin_q
    parameter real vin_q = 1.8 from (0:inf);
    parameter real k_line = 0.05 from (-inf:inf);         // relative change for each volt of VIN

    real ut, vin, vsg, vsd, on;
    real i_forward, i_reverse, i_pass, i_pass_sat;
    real i_sense, i_copy, i_tail, i_target;
    real ic_pair, k_pair, slope, g_mirror, i_diff, i_up, i_down;
    real v_detector, i_fall, i_rise, x_down, x_up, dead_down, dead_up, i_sink, i_source;
    real under_copy, over_copy, q_pass;

    analog function real softplus;
        input x;
        real x;
        softplus = (x > 40) ? x : ln(1 + exp(x));
    endfunction

    analog function real sigmoid;
        input x;
        real x;
        sigmoid = 0.5 * (1 + tanh(0.5 * x));
    endfunction

    analog function real rectify;
        input x, width;
        real x, width;
        rectify = 0.5 * (x + sqrt(x * x + width * width));
    endfunction

    analog begin
        ut = $vt;
        vin = V(VIN, VSS);
        vsg = V(VIN, GATE);
        vsd = V(VIN, VOUT);
        on = sigmoid((vin - v_on) / (0.5 * v_on_width));

        // PASS DEVICE
        i_forward = is_pass * pow(softplus((vsg - vt_pass) / (2 * n_pass * ut)), 2);
        i_reverse = is_pass * pow(softplus((vsg - vt_pass - n_pass * vsd) / (2 * n_pass * ut)), 2);
        i_pass = (i_forward - i_reverse) * (1 + lambda_pass * vsd);
        i_pass_sat = i_forward * (1 + lambda_pass * vsd);
        I(VIN, VOUT) <+ i_pass;

        q_pass = c_pass_off * vsg
            + (c_pass_on - c_pass_off) * 2 * n_pass * ut * softplus((vsg - vt_pass) / (2 * n_pass * ut));
        I(VIN, GATE) <+ ddt(q_pass);

        // DIVIDER
        I(VOUT, FB) <+ V(VOUT, FB) / ((1 - ratio) * r_div);
        I(FB, VSS) <+ V(FB, VSS) / (ratio * r_div);
        I(FB, VSS) <+ ddt(c_fb * V(FB, VSS));

        // TAIL
        // TAIL holds the tail current, 1 V for 1 uA. The tail node's charge follows the log of that
        // current, so its lag is short at heavy load and long at light load.
        i_sense = i_pass_sat / copy_ratio;
        i_copy = i_sense * i_copy_max
            / pow(pow(i_sense, copy_sharpness) + pow(i_copy_max, copy_sharpness), 1 / copy_sharpness);
        i_target = on * (i_tail0 + i_copy);
        i_tail = V(TAIL, VSS) * 1e-6;
        I(TAIL, VSS) <+ ddt(c_tail * n_ea * ut * ln(rectify(i_tail, 1e-9)));
        I(TAIL, VSS) <+ i_tail - i_target;

        // INPUT PAIR AND MIRRORS
        // N1 is the mirror gate's excursion, with the diode's conductance, so that pole follows the tail.
        ic_pair = 0.5 * i_tail / i_spec_ea;
        k_pair = 1 / (n_ea * ut * (1 + sqrt(1 + 4 * ic_pair)));
        i_diff = i_tail * tanh(k_pair * V(FB, VREF));
        g_mirror = 0.5 * i_tail / (n_ea * ut) + 1e-12;
        I(N1, VSS) <+ g_mirror * V(N1, VSS) - i_diff;
        I(N1, VSS) <+ ddt(c_mirror * V(N1, VSS));

        // DRIVER
        // Each side of the driver only pushes its way. Unbounded, a side could reverse while VIN
        // ramps up and drive the gate hundreds of volts below VSS, leaving the model stuck off.
        slope = g_mirror * V(N1, VSS);
        i_up = 0.5 * rectify(i_tail + slope, 1e-12) * (1 + V(VIN, GATE) / va_ea) * tanh(V(VIN, GATE) / v_knee_up);
        i_down = 0.5 * rectify(i_tail - slope, 1e-12) * (1 + V(GATE, VSS) / va_ea) * tanh(V(GATE, VSS) / v_knee_down);
        I(VIN, GATE) <+ i_up;
        I(GATE, VSS) <+ i_down;
        I(GATE, VSS) <+ ddt(c_gate * V(GATE, VSS));
        I(GATE, VOUT) <+ ddt(cm * V(GATE, VOUT));

        // BOOST
        // X is the detector's input, and each side's current grows exponentially with its swing.
        // So X follows VOUT until a side conducts, and tau_boost is v_detector over 1 V/us.
        v_detector = tau_boost * 1e6;
        I(VOUT, X) <+ ddt(cb * V(VOUT, X));
        i_fall = i_detector * limexp(-V(X, VSS) / v_detector);
        i_rise = i_detector * limexp(V(X, VSS) / v_detector);
        I(X, VSS) <+ i_rise - i_fall;

        I(VOUT, SLOW) <+ V(VOUT, SLOW) / r_slow;
        I(SLOW, VSS) <+ ddt(c_slow * V(SLOW, VSS));
        under_copy = sigmoid((V(SLOW, VOUT) - v_guard) / v_guard_width);
        over_copy = sigmoid((V(VOUT, SLOW) - v_guard) / v_guard_width);
        dead_down = i_dead_down + i_guard_down * over_copy;
        dead_up = i_dead_up + i_guard_up * under_copy;

        x_down = i_fall - dead_down;
        x_up = i_rise - dead_up;
        i_sink = on * gain_down * (rectify(x_down, i_soft) - rectify(i_detector - dead_down, i_soft))
            * sigmoid((vsg_full - vsg) / v_reach) * tanh(V(GATE, VSS) / v_knee_down);
        i_source = on * gain_up * (rectify(x_up, i_soft) - rectify(i_detector - dead_up, i_soft))
            * sigmoid((vsg - vsg_light) / v_reach) * tanh(V(VIN, GATE) / v_knee_up);
        I(GATE, VSS) <+ i_sink;
        I(VIN, GATE) <+ i_source + on * i_idle;

        // QUIESCENT CURRENT
        // The pair takes the tail from VIN and the pull-up mirror's diode half of it. The driver's
        // pull-up half is drawn through GATE above.
        I(VIN, VSS) <+ on * iq0 * (1 + k_line * (vin - vin_q)) + 1.5 * i_tail;
    end
endmodule
