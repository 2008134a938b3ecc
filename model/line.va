`include "disciplines.vams"

module delay_line_va(ref, sel, vctrl, band2, band1, band0, fb, tap, ref_pd, fb_pd, vreg, vss);
    inout ref, sel, vctrl, band2, band1, band0, fb, tap, ref_pd, fb_pd, vreg, vss;
    electrical ref, sel, vctrl, band2, band1, band0, fb, tap, ref_pd, fb_pd, vreg, vss;
    electrical r1, r2, r3, r4;

    // line frequency at vctrl = vmid, per band (band 0 slowest)
    parameter real f0_b0 = 680e6 from (0:inf);
    parameter real f0_b1 = 696e6 from (0:inf);
    parameter real f0_b2 = 712e6 from (0:inf);
    parameter real f0_b3 = 728e6 from (0:inf);
    parameter real f0_b4 = 744e6 from (0:inf);
    parameter real f0_b5 = 760e6 from (0:inf);
    parameter real f0_b6 = 776e6 from (0:inf);
    parameter real f0_b7 = 792e6 from (0:inf);
    parameter real kt = 0.15e-9 from [0:inf);
    parameter real vmid = 0.8;

    // numerics
    parameter real wout = 0.01 from (0:0.5];
    parameter real vwidth = 0.01 from (0:inf);
    parameter real margin = 1e-2 from (0:0.05];
    parameter real ref_slew = 50e9 from (0:inf);

    real cs, vhalf, s, aref, b0, b1, b2, t0, tperiod, rate;
    real a0, u1, u2, u3, u4, tnext, tref;

    analog function real clip;
        input x;
        real x;
        clip = min(max(x, 0), 1);
    endfunction

    // slew integrator driven only once its input is past midway, the drive fading
    // to zero over the last margin before either end and restoring beyond it
    analog function real ramp;
        input a, r, rate, margin;
        real a, r, rate, margin;
        ramp = rate * (max(2 * a - 1, 0) * min((1 - r) / margin, 1) - max(1 - 2 * a, 0) * min(r / margin, 1));
    endfunction

    // time to the next corner of the stage: its own output corners, the midpoint
    // where the next stage leaves its clamp, and the edge of the clamp margin
    analog function real horizon;
        input a, r, rate, wout, margin;
        real a, r, rate, wout, margin, slope;
        real corner[0:4];
        integer i;
        begin
            horizon = 1;
            slope = rate * (2 * a - 1);
            corner[0] = margin;
            corner[1] = 0.5 - 0.5 * wout;
            corner[2] = 0.5;
            corner[3] = 0.5 + 0.5 * wout;
            corner[4] = 1 - margin;
            // A stage entering its margin is settled by one trapezoidal step of 2 margin/rate,
            // which lands exactly on the end of the ramp and leaves nothing to ring.
            if (slope > 0.01 * rate) begin
                if (a > 1 - 1e-9 && r > 1 - margin - 1e-4 && abs(1 - r) > 1e-3 * margin)
                    horizon = 2 * margin / rate;
                for (i = 4; i >= 0; i = i - 1)
                    if (r < corner[i] - 1e-4)
                        horizon = (corner[i] - r) / slope;
            end else if (slope < -0.01 * rate) begin
                if (a < 1e-9 && r < margin + 1e-4 && abs(r) > 1e-3 * margin)
                    horizon = 2 * margin / rate;
                for (i = 0; i <= 4; i = i + 1)
                    if (r > corner[i] + 1e-4)
                        horizon = (r - corner[i]) / -slope;
            end
        end
    endfunction

    analog begin
        cs = 1e-9;
        vhalf = 0.5 * V(vreg, vss);

        // inputs
        s = clip((V(sel, vss) - vhalf) / vwidth + 0.5);
        aref = clip((V(ref, vss) - vhalf) / vwidth + 0.5);
        b0 = clip((V(band0, vss) - vhalf) / vwidth + 0.5);
        b1 = clip((V(band1, vss) - vhalf) / vwidth + 0.5);
        b2 = clip((V(band2, vss) - vhalf) / vwidth + 0.5);

        // period, linear in vctrl
        t0 = (1 - b2) * ((1 - b1) * ((1 - b0) / f0_b0 + b0 / f0_b1) + b1 * ((1 - b0) / f0_b2 + b0 / f0_b3))
           + b2 * ((1 - b1) * ((1 - b0) / f0_b4 + b0 / f0_b5) + b1 * ((1 - b0) / f0_b6 + b0 / f0_b7));
        tperiod = min(max(t0 - kt * (V(vctrl, vss) - vmid), 0.5 * t0), 2 * t0);

        // The clamp swallows the first half of every input edge, wout/4 of ramp.
        // The rate is raised by that amount so that each stage takes exactly tperiod/8.
        rate = (0.5 + 0.25 * wout) / (tperiod / 8);

        // mux and four stages, fb is the inverse of the last
        u1 = clip((V(r1) - 0.5) / wout + 0.5);
        u2 = clip((V(r2) - 0.5) / wout + 0.5);
        u3 = clip((V(r3) - 0.5) / wout + 0.5);
        u4 = clip((V(r4) - 0.5) / wout + 0.5);
        a0 = (1 - u4) * (1 - s) + aref * s;

        // The offset in the charge keeps the truncation error check from cutting steps
        // at the corners, where the piecewise-linear integration is already exact.
        I(r1) <+ cs * (ddt(V(r1) + 1e6) - ramp(a0, V(r1), rate, margin));
        I(r2) <+ cs * (ddt(V(r2) + 1e6) - ramp(u1, V(r2), rate, margin));
        I(r3) <+ cs * (ddt(V(r3) + 1e6) - ramp(u2, V(r3), rate, margin));
        I(r4) <+ cs * (ddt(V(r4) + 1e6) - ramp(u3, V(r4), rate, margin));

        // Every stage is piecewise linear in time, so the step is made to land on each corner.
        // Between corners the integration is exact and the crossings interpolate exactly.
        tnext = min(min(horizon(a0, V(r1), rate, wout, margin), horizon(u1, V(r2), rate, wout, margin)),
                    min(horizon(u2, V(r3), rate, wout, margin), horizon(u3, V(r4), rate, wout, margin)));
        // The injected edge comes from outside, so inside the window the step closes in on
        // the ref threshold as fast as the steepest expected ref edge could reach it.
        tref = 1;
        if (s > 1e-9)
            tref = max(abs(V(ref, vss) - vhalf) - 0.5 * vwidth, 0.25 * vwidth) / ref_slew;
        $bound_step(max(min(tnext, tref), 1e-15));

        // outputs
        V(fb, vss) <+ V(vreg, vss) * (1 - u4);
        V(tap, vss) <+ V(vreg, vss) * (1 - u4);
        V(ref_pd, vss) <+ V(vreg, vss) * (1 - aref * s);
        V(fb_pd, vss) <+ V(vreg, vss) * (1 - (1 - u4) * s);
    end
endmodule
