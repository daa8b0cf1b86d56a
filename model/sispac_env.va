// Envelope model of the SISPAC power-control loop.

`include "constants.vams"
`include "disciplines.vams"

module sispac_env(en, txen, vset, lvl, vapc, va, vg);
    input en, txen, vset, lvl;
    output vapc, va, vg;
    electrical en, txen, vset, lvl, vapc, va, vg;
    electrical det1, det2, vp, ramp;

    // DETECTOR
    parameter real gain = 4.4 from (0:inf);          // adder gain times the emitter's ideality
    parameter real ratio = 1.5 from (0:inf);         // reference to rectifier current, N
    parameter real coupling = 0.84 from (0:inf);     // emitter swing per volt at RFIN
    parameter real tau_det = 35n from (0:inf);       // each of three equal poles

    // INTEGRATOR AND SET POINT
    parameter real rc_int = 0.7u from (0:inf);       // R_int C_int, also R_set C_set
    parameter real tau_return = 50n from (0:inf);    // back down to the pedestal with TXEN low
    parameter real offset = 0.0;                     // op-amp input, V(-) - V(+) in linear feedback
    parameter real vg_pedestal = 1.6;                // op-amp output with TXEN low
    parameter real vg_top = 3.2;                     // op-amp output, top of range
    parameter real vg_bottom = 0.0;

    // FOLLOWER
    parameter real apc_0 = 0.8;                      // V_APC at the pedestal gate voltage
    parameter real apc_1 = 0.82;
    parameter real apc_2 = 0.0;
    parameter real apc_top = 5.0;                    // soft limit of V_APC
    parameter real apc_knee = 0.01 from (0:inf);
    parameter real apc_tail = 0.0 from [0:1];          // slope above the limit, share of the slope below

    // EN AND TXEN
    parameter real t_ready = 1.6u from (0:inf);      // EN to ready
    parameter real tau_wake = 0.15u from (0:inf);    // up from VSS to the pedestal after EN
    parameter real tau_off = 15n from (0:inf);       // down to VSS after EN falls
    parameter real vdd = 3.3 from (0:inf);
    parameter real txen_width = 0.05 from (0:inf);
    parameter real ready_width = 0.01 from (0:inf);  // share of the ramp

    real phi, level, amplitude, x, t, lni0, rectified;
    real enabled, ready, s, high, rate, u, apc_free, apc;

    analog function real softplus;
        input arg, width;
        real arg, width;
        begin
            if (arg / width > 40)
                softplus = arg;
            else
                softplus = width * ln(1 + exp(arg / width));
        end
    endfunction

    analog begin
        phi = $vt;

        // RECTIFIER, ln I0 BY THE ABRAMOWITZ-STEGUN POLYNOMIALS
        // Newton iterations can swing the level node far outside its range.
        level = min(max(V(lvl), -120), 40);
        amplitude = sqrt(0.1 * pow(10, level / 10));
        x = coupling * amplitude / phi;
        t = x / 3.75;
        if (x < 3.75)
            lni0 = ln(1 + t*t*(3.5156229 + t*t*(3.0899424 + t*t*(1.2067492
                   + t*t*(0.2659732 + t*t*(0.0360768 + t*t*0.0045813))))));
        else
            lni0 = x - 0.5 * ln(x) + ln(0.39894228 + (0.01328592 + (0.00225319
                   + (-0.00157565 + (0.00916281 + (-0.02057706 + (0.02635537
                   + (-0.01647633 + 0.00392377 / t) / t) / t) / t) / t) / t) / t) / t);
        rectified = gain * phi * (lni0 + ln(ratio));

        // DETECTOR POLES
        I(det1) <+ V(det1) - rectified + tau_det * ddt(V(det1));
        I(det2) <+ V(det2) - V(det1) + tau_det * ddt(V(det2));
        I(va) <+ V(va) - V(det2) + tau_det * ddt(V(va));

        // SET-POINT FILTER
        I(vp) <+ V(vp) - V(vset) + rc_int * ddt(V(vp));

        // READY DELAY
        // The ramp climbs to 1 in t_ready after EN, stops at 2 and is emptied a thousand
        // times faster than it climbs while EN is low, as the reset switch empties C_rdy.
        enabled = 0.5 * (1 + tanh((V(en) - vdd / 2) / txen_width));
        I(ramp) <+ t_ready * ddt(V(ramp)) - enabled * tanh((2 - V(ramp)) / 0.05)
                   + (1 - enabled) * 1e3 * V(ramp);
        ready = enabled * 0.5 * (1 + tanh((V(ramp) - 1) / ready_width));
        s = ready * 0.5 * (1 + tanh((V(txen) - vdd / 2) / txen_width));

        // INTEGRATOR
        // With TXEN low or not yet qualified the output node returns to the pedestal,
        // from above at the rate of the return after a burst and from below at the rate
        // of the wake, so every burst starts from there. With EN low it is pulled to VSS.
        // The loop settles where V_A equals the set point plus the op-amp's offset.
        high = 0.5 * (1 + tanh((V(vg) - vg_pedestal) / 10m));
        rate = high / tau_return + (1 - high) / tau_wake;
        I(vg) <+ rc_int * ddt(V(vg)) - s * (V(vp) + offset - V(va))
                 - (1 - s) * rc_int * (enabled * (vg_pedestal - V(vg)) * rate
                                       - (1 - enabled) * V(vg) / tau_off)
                 + s * 1e3 * (softplus(V(vg) - vg_top, 2m) - softplus(vg_bottom - V(vg), 2m));

        // FOLLOWER
        u = V(vg) - vg_pedestal;
        apc_free = apc_0 + u * (apc_1 + u * apc_2);
        apc = apc_free - (1 - apc_tail) * softplus(apc_free - apc_top, apc_knee);
        V(vapc) <+ s * softplus(apc, 2m);
    end
endmodule
