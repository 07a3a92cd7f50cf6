// Current conveyor transconductance amplifier, as its small set of equations.

`include "constants.vams"
`include "disciplines.vams"

module ccta(y, x, zp, zn, zn2, on, is, en, vdd, vss);
    inout y, x, zp, zn, zn2, on, is, en, vdd, vss;
    electrical y, x, zp, zn, zn2, on, is, en, vdd, vss, xb, copy_lag, ota_lag;
    branch (x, xb) port;

    // X PORT
    parameter real rx = 100 from (0:inf);           // X resistance at DC (Ohm)
    parameter real lx = 0 from [0:inf);             // X inductance at f0, from the X loop's falling gain (H)
    parameter real vox = 0;                         // X offset from Y (V)

    // Z COPIES
    parameter real ib = 8e-6 from (0:inf);          // class-A bias of the sense device (A)
    parameter real knee = 0.1 from (0:1];           // width of the saturation knee over ib
    parameter real alpha_zp = 1;
    parameter real alpha_zn = -1;
    parameter real alpha_zn2 = -1;
    parameter real gzp = 0 from [0:inf);
    parameter real gzn = 0 from [0:inf);
    parameter real gzn2 = 0 from [0:inf);
    parameter real czp = 0 from [0:inf);
    parameter real czn = 0 from [0:inf);
    parameter real czn2 = 0 from [0:inf);
    parameter real ezp = 0;                         // DC error current of each copy (A)
    parameter real ezn = 0;
    parameter real ezn2 = 0;
    parameter real tz = 0 from [0:inf);             // copy pole, X to every Z (s)
    parameter real ven = 0.9;                       // enable threshold (V)

    // TRANSCONDUCTOR
    parameter real gm_a = 0.05;                     // 1/Gm = gm_a/IS + gm_b/sqrt(IS) + gm_r + gm_c*sqrt(IS)
    parameter real gm_b = 0;
    parameter real gm_r = 10e3;
    parameter real gm_c = 0;
    parameter real kvl = 1 from (0:inf);            // saturated output over IS
    parameter real vos = 0;                         // input offset (V)
    parameter real go = 0 from [0:inf);
    parameter real co = 0 from [0:inf);
    parameter real tp = 0 from [0:inf);             // output pole (s)
    parameter real h2_a = 0;                        // h2 = h2_a/sqrt(IS) + h2_b + h2_c*sqrt(IS) + h2_d*IS (1/V)
    parameter real h2_b = 0;
    parameter real h2_c = 0;
    parameter real h2_d = 0;

    // TAIL
    parameter real vtail = 0.3;                     // IS pin voltage at zero current (V)
    parameter real rtail = 5e3 from (0:inf);        // IS pin voltage drop per ampere (Ohm)
    parameter real imin = 1e-9 from (0:inf);        // floor of the tail current (A)

    // The two lag nodes carry a current as a voltage, 1 V for 10 uA, so they
    // stay well above the voltage tolerance.
    parameter real lag_scale = 1e5;

    real enable, sense, bias_slope, copy, tail, gm, vl, vd, steer, h2, even, ota;

    analog function real smooth_max;
        input u, width;
        real u, width;
        smooth_max = 0.5 * (u + sqrt(u * u + width * width));
    endfunction

    analog begin
        enable = 0.5 * (1 + tanh((V(en, vss) - ven) / 0.05));

        // X PORT
        V(xb, vss) <+ V(y, vss) + vox;
        V(port) <+ rx * I(port) + lx * ddt(I(port));

        // Z COPIES
        // The sense device can not carry less than zero, so each copy follows
        // I_X down to -ib only. The slope at rest is scaled back to exactly one.
        sense = I(port);
        bias_slope = 0.5 * (1 + 1 / sqrt(1 + knee * knee));
        copy = enable * (smooth_max(1 + sense / ib, knee) - smooth_max(1, knee)) * ib / bias_slope;
        I(copy_lag, vss) <+ V(copy_lag, vss) - lag_scale * copy + tz * ddt(V(copy_lag, vss));
        copy = V(copy_lag, vss) / lag_scale;
        I(zp, vss) <+ -(alpha_zp * copy + enable * ezp) + gzp * V(zp, y) + czp * ddt(V(zp, vss));
        I(zn, vss) <+ -(alpha_zn * copy + enable * ezn) + gzn * V(zn, y) + czn * ddt(V(zn, vss));
        I(zn2, vss) <+ -(alpha_zn2 * copy + enable * ezn2) + gzn2 * V(zn2, y) + czn2 * ddt(V(zn2, vss));

        // TAIL
        tail = smooth_max((vtail - V(is, vss)) / rtail, imin);
        I(vdd, is) <+ (vtail - V(is, vss)) / rtail;

        // TRANSCONDUCTOR
        // Output O- takes current from its node as ZP rises above Y.
        // The fitted square-root term can be negative, so 1/Gm is floored at
        // 100 Ohm for tails far past the top code.
        gm = 1 / smooth_max(gm_a / tail + gm_b / sqrt(tail) + gm_r + gm_c * sqrt(tail), 100);
        vl = kvl * tail / gm;
        vd = V(y, zp) - vos;
        steer = tanh(vd / vl);

        // Even order from the half tails, which leave saturation at high IS.
        // The term fades as the pair steers fully, and h2 vl is held below
        // 1.5 to keep the transfer monotonic where the fit is extrapolated.
        h2 = h2_a / sqrt(tail) + h2_b + h2_c * sqrt(tail) + h2_d * tail;
        even = h2 * vl / pow(1 + pow(h2 * vl / 1.5, 4), 0.25);
        ota = gm * vl * (steer + even * steer * steer * (1 - steer * steer) * (1 - steer * steer));
        I(ota_lag, vss) <+ V(ota_lag, vss) - lag_scale * ota + tp * ddt(V(ota_lag, vss));
        I(on, vss) <+ -V(ota_lag, vss) / lag_scale + go * V(on, y) + co * ddt(V(on, vss));
    end
endmodule
