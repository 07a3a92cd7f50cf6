// Current conveyor transconductance amplifier, as its small set of equations.

`include "constants.vams"
`include "disciplines.vams"

module ccta(y, x, zp, zn, zn2, on, is, en, vdd, vss);
    inout y, x, zp, zn, zn2, on, is, en, vdd, vss;
    electrical y, x, zp, zn, zn2, on, is, en, vdd, vss, xm, xb, copy_lag, zp_lag, ota_lag;
    branch (x, xm) port;
    branch (xm, xb) loop_gain;
    branch (vdd, is) tail_branch;

    // X PORT
    parameter real rx = 100 from (0:inf);           // X resistance at DC (Ohm)
    parameter real lx = 0 from [0:inf);             // X inductance from the X loop's falling gain (H)
    parameter real rxp = 1e9 from (0:inf);          // across lx, the port's open-loop resistance (Ohm)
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
    parameter real tzp = 0 from [0:inf);            // further pole of the ZP copy, through its inversion mirror (s)
    parameter real ven = 0.9;                       // enable threshold (V)

    // TRANSCONDUCTOR
    parameter real gm_a = 0.05;                     // 1/Gm = gm_a/IS + gm_b/sqrt(IS) + gm_r + gm_c*sqrt(IS)
    parameter real gm_b = 0;
    parameter real gm_r = 10e3;
    parameter real gm_c = 0;
    parameter real kvl_a = 1;                       // output at 0.4 V of input over IS = kvl_a + kvl_b*sqrt(IS) + kvl_c*IS
    parameter real kvl_b = 0;
    parameter real kvl_c = 0;
    parameter real io_a = 0;                        // output imbalance at zero input = io_a + io_b*sqrt(IS) + io_c*IS + io_d*IS^2 (A)
    parameter real io_b = 0;
    parameter real io_c = 0;
    parameter real io_d = 0;
    parameter real go_a = 0;                        // go = go_a*IS + go_b*sqrt(IS) + go_c + go_d*IS^2 (S)
    parameter real go_b = 0;
    parameter real go_c = 0;
    parameter real go_d = 0;
    parameter real co = 0 from [0:inf);
    parameter real cf = 0 from [0:inf);             // ZP to ON, the input device's gate-drain (F)
    parameter real tp_a = 0;                        // mirror pole tp = tp_a/IS + tp_b/sqrt(IS) + tp_c + tp_d*IS (s)
    parameter real tp_b = 0;
    parameter real tp_c = 0;
    parameter real tp_d = 0;
    parameter real h2_a = 0;                        // h2 = h2_a/sqrt(IS) + h2_b + h2_c*sqrt(IS) + h2_d*IS (1/V)
    parameter real h2_b = 0;
    parameter real h2_c = 0;
    parameter real h2_d = 0;

    // TAIL
    // The IS pin is the common source of the two half tails, whose gates sit at Y.
    parameter real vis_0 = 0.36;                    // IS pin voltage at 1 uA (V)
    parameter real vis_n = 0.03;                    // weak-inversion slope n*UT (V)
    parameter real vis_s = 0;                       // square-law overdrive per sqrt(A)
    parameter real vis_r = 0;                       // series resistance of the source and mobility loss (Ohm)
    parameter real imin = 1e-9 from (0:inf);        // floor of the tail current (A)

    // The lag nodes carry a current as a voltage, 1 V for 10 uA, so they
    // stay well above the voltage tolerance.
    parameter real lag_scale = 1e5;
    parameter real lag_time = 1e-9;                 // fixed capacitance of the OTA's lag node, over 1 Ohm (s)

    real enable, sense, bias_slope, copy, copy_zp, tail, gm, kvl, vl, vos, vd, steer, h2, even, ota, go, tp;

    analog function real smooth_max;
        input u, width;
        real u, width;
        smooth_max = 0.5 * (u + sqrt(u * u + width * width));
    endfunction

    analog begin
        enable = 0.5 * (1 + tanh((V(en, vss) - ven) / 0.05));

        // X PORT
        V(xb, vss) <+ V(y, vss) + vox;
        // The falling gain gives an inductance that turns into the open-loop
        // resistance at high frequency, so lx has rxp across it.
        V(port) <+ rx * I(port);
        V(loop_gain) <+ lx * ddt(I(loop_gain));
        I(xm, xb) <+ V(xm, xb) / rxp;

        // Z COPIES
        // The sense device can not carry less than zero, so each copy follows
        // I_X down to -ib only. The slope at rest is scaled back to exactly one.
        sense = I(port);
        bias_slope = 0.5 * (1 + 1 / sqrt(1 + knee * knee));
        copy = enable * (smooth_max(1 + sense / ib, knee) - smooth_max(1, knee)) * ib / bias_slope;
        I(copy_lag, vss) <+ V(copy_lag, vss) - lag_scale * copy + tz * ddt(V(copy_lag, vss));
        copy = V(copy_lag, vss) / lag_scale;
        I(zp_lag, vss) <+ V(zp_lag, vss) - lag_scale * copy + tzp * ddt(V(zp_lag, vss));
        copy_zp = V(zp_lag, vss) / lag_scale;
        I(zp, vss) <+ -(alpha_zp * copy_zp + enable * ezp) + gzp * V(zp, y) + czp * ddt(V(zp, vss));
        I(zn, vss) <+ -(alpha_zn * copy + enable * ezn) + gzn * V(zn, y) + czn * ddt(V(zn, vss));
        I(zn2, vss) <+ -(alpha_zn2 * copy + enable * ezn2) + gzn2 * V(zn2, y) + czn2 * ddt(V(zn2, vss));

        // TAIL
        // The DAC sets the current, so the pin is written as a voltage that
        // follows the current drawn through it from VDD.
        tail = smooth_max(I(tail_branch), imin);
        V(tail_branch) <+ V(vdd, vss) - (vis_0 - vis_n * ln(tail / 1e-6) - vis_s * sqrt(tail) - vis_r * tail);

        // TRANSCONDUCTOR
        // Output O- takes current from its node as ZP rises above Y.
        // The fitted square-root term turns the sum negative for tails far past
        // the top code. The soft maximum keeps 1/Gm positive there, tending to
        // zero as the sum falls, and is within 0.1 % of the sum above 1.6 kOhm,
        // so it is no floor.
        gm = 1 / smooth_max(gm_a / tail + gm_b / sqrt(tail) + gm_r + gm_c * sqrt(tail), 100);
        kvl = smooth_max(kvl_a + kvl_b * sqrt(tail) + kvl_c * tail, 0.05);
        vl = kvl * tail / gm;
        vos = (io_a + io_b * sqrt(tail) + io_c * tail + io_d * tail * tail) / gm;
        vd = V(y, zp) - vos;
        steer = tanh(vd / vl);

        // Even order from the half tails, which leave saturation at high IS.
        // The term fades as the pair steers fully, and h2 vl is held below
        // 1.5 to keep the transfer monotonic where the fit is extrapolated.
        h2 = h2_a / sqrt(tail) + h2_b + h2_c * sqrt(tail) + h2_d * tail;
        even = h2 * vl / pow(1 + pow(h2 * vl / 1.5, 4), 0.25);
        ota = gm * vl * (steer + even * steer * steer * (1 - steer * steer) * (1 - steer * steer));

        // Output conductance of the mirror and pair, and the mirror pole, both
        // follow the current in each half. Both are held just above zero.
        go = smooth_max(go_a * tail + go_b * sqrt(tail) + go_c + go_d * tail * tail, 1e-10);
        tp = smooth_max(tp_a / tail + tp_b / sqrt(tail) + tp_c + tp_d * tail, 1e-12);
        // The pole is a fixed capacitance on the lag node with a conductance
        // that follows the tail. Written as tp times ddt(), it made OpenVAF
        // add an implicit equation for the node's slope, on which transients
        // at small inputs stalled in steps below 1e-18 s.
        I(ota_lag, vss) <+ (V(ota_lag, vss) - lag_scale * ota) * lag_time / tp + lag_time * ddt(V(ota_lag, vss));
        I(on, vss) <+ -V(ota_lag, vss) / lag_scale + go * V(on, y) + co * ddt(V(on, vss));
        I(zp, on) <+ cf * ddt(V(zp, on));
    end
endmodule
