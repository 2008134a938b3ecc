`include "disciplines.vams"

module arete_tick_phase(ref_in, clk_out, clk_div, phase_ok, ldo_en, band2, band1, band0, c1, c0,
                        inj_en, realign, cp_en, preset, fll_up, fll_dn, sel_line, ref_lost,
                        vctrl, err, sel, timeout, vdd, vss);
    inout ref_in, clk_out, clk_div, phase_ok, ldo_en, band2, band1, band0, c1, c0;
    inout inj_en, realign, cp_en, preset, fll_up, fll_dn, sel_line, ref_lost;
    inout vctrl, err, sel, timeout, vdd, vss;
    electrical ref_in, clk_out, clk_div, phase_ok, ldo_en, band2, band1, band0, c1, c0;
    electrical inj_en, realign, cp_en, preset, fll_up, fll_dn, sel_line, ref_lost;
    electrical vctrl, err, sel, timeout, vdd, vss;

    // two line phase counters in cycles, used in turn
    electrical count_a, count_b;
    // latches, 0 or 1
    electrical run_a, run_b, parity, window, decided, opened, ref_seen, missed;
    electrical holding, realign_armed, realign_low, released, started, ok, ref_side, line_side;
    // timers in ns, sampled error in ns
    electrical regulator_time, realign_time, error_held;
    // slope of ref_in in V/ns, the integrator's own derivative
    electrical ref_slope;

    // line period at vctrl = vmid per band, band 0 slowest
    parameter real f0_b0 = 680e6 from (0:inf);
    parameter real f0_b1 = 696e6 from (0:inf);
    parameter real f0_b2 = 712e6 from (0:inf);
    parameter real f0_b3 = 728e6 from (0:inf);
    parameter real f0_b4 = 744e6 from (0:inf);
    parameter real f0_b5 = 760e6 from (0:inf);
    parameter real f0_b6 = 776e6 from (0:inf);
    parameter real f0_b7 = 792e6 from (0:inf);
    parameter real kt = 0.15e-9 from [0:inf);
    parameter real kt_b0 = -1;
    parameter real kt_b1 = -1;
    parameter real kt_b2 = -1;
    parameter real kt_b3 = -1;
    parameter real kt_b4 = -1;
    parameter real kt_b5 = -1;
    parameter real kt_b6 = -1;
    parameter real kt_b7 = -1;
    parameter real kt2 = 0;
    parameter real vmid = 0.8;

    // detector, pump and loop capacitor
    parameter real icp = 40e-6 from [0:inf);
    parameter real mdn = 1 from (0:inf);
    parameter real itrickle = 0.4e-6 from [0:inf);
    parameter real cloop = 0.744e-12 from (0:inf);
    parameter real vcm = 0.8;
    parameter real vctrl0 = 0.8;
    parameter real rpreset = 1e3 from (0:inf);
    // compliance ends of the main pump and of the trickle
    parameter real vmin = 0.2;
    parameter real vmax = 1.6;
    parameter real vmin_trickle = 0.2;
    parameter real vmax_trickle = 1.6;
    parameter real ileak = 0;
    parameter real trst = 100e-12 from [0:inf);
    parameter real spe = 0;
    parameter real tok = 120e-12 from (0:inf);

    // window, counter and regulator
    parameter real nto = 2.5 from (0.5:inf);
    parameter real trealign = 80e-9 from (0:inf);
    parameter real treg = 3e-6 from (0:inf);
    // The prescaler's count 0 lasts 3 line periods, so the cell's clk_div (the counter's top
    // bit) rises at line count 15, and counter count 6 begins at line count 21, 22 or 23 for
    // C = 4, 5 and 6 or 7. The cell clears phase_ok in the low phase of its clock, 2 line
    // periods later. A positive nclear replaces that count.
    parameter real ndiv = 15;
    parameter real nclear = -1;

    // numerics
    parameter real tau = 100e-12 from (0:inf);
    parameter real tlatch = 100e-12 from (0:inf);
    parameter real twindow = 20e-12 from (0:inf);
    parameter real tmerge = 0.5e-12 from [0:inf);
    parameter real wx = 0.05 from (0:0.1];
    parameter real wo = 0.02 from (0:0.1];
    parameter integer line_out = 0 from [0:1];
    parameter real wv = 0.05 from (0:inf);
    parameter real rout = 100 from (0:inf);

    real init, vsupply, v, lref, lreg, linj, lrealign, lcp, lpreset, lup, ldn, lsel_line, llost;
    real b0, b1, b2, t0, ktb, tperiod, f, nn, spf, trf, rr, ref_low;
    real wa, wb, a, b, ra, rb, ga, gb, xx, yy, run_new, start_new;
    real arm, own_x, dn_x, timeout_x, clear_new, clear_cycle, mid_new, late_new, pulse_new;
    real ev_window, ev_timeout, ev_skip, ev_realign, ev_start, ev, ev_a, ev_b;
    real q_win, q_dec, q_opn, q_refd, q_tmo, q_ra, q_rarm, q_ralow, q_rls, q_started, q_ok, q_er, q_el;
    real q_p, q_runa, q_runb, e_sec, up, dn, rst, head, foot, ipump, itr;
    real div_level, line_level, la, lb, out_level, line_low, hold_out, sample;
    real h, target, ha, hb, hr, hx, ncl;

    analog function real clip;
        input x;
        real x;
        clip = min(max(x, 0), 1);
    endfunction

    analog function real ramp;
        input x, w;
        real x, w;
        ramp = min(max(x / w + 0.5, 0), 1);
    endfunction

    // latch drive toward target at rate r, fading out half a unit beyond either rail
    analog function real drive;
        input t, q, r;
        real t, q, r;
        drive = r * (t * min((1.5 - q) / 0.25, 1) - (1 - t) * min((q + 0.5) / 0.25, 1));
    endfunction

    // A latch still short of the rail it is driven to moves at most two units in the next step.
    analog function real flip;
        input t, q, r;
        real t, q, r;
        begin
            flip = 1;
            if ((t > 0.5 && q < 1) || (t < 0.5 && q > 0))
                flip = 2 / r;
        end
    endfunction

    // Reset toward zero at rate r, ending in a margin m where the drive falls linearly. One
    // trapezoidal step of 2 m / r from the margin's edge lands exactly on zero.
    analog function real relax;
        input q, m, r;
        real q, m, r;
        relax = -r * max(min(q / m, 1), -1);
    endfunction

    analog function real settle;
        input q, m, r;
        real q, m, r;
        begin
            settle = 1;
            if (abs(q) > m + 1e-9)
                settle = (abs(q) - m) / r;
            else if (abs(q) > 1e-8)
                settle = 2 * m / r;
        end
    endfunction

    // holding term of a latch, which also pulls a part-set latch to the nearer rail
    analog function real hyst;
        input q;
        real q;
        hyst = min(max(1.5 * (q - 0.5) + 0.5, 0), 1);
    endfunction

    // line output level at phase c, high for the first half of every cycle
    analog function real square;
        input c, w;
        real c, w, s, m;
        begin
            s = c - floor(c);
            if (s <= 0.75)
                m = min(s, 0.5 - s);
            else
                m = s - 1;
            square = min(max(m / w + 0.5, 0), 1);
        end
    endfunction

    // distance from x to the next corner of a ramp of width w centred on level
    analog function real ahead;
        input x, level, w;
        real x, level, w;
        begin
            ahead = 1e9;
            if (x < level - 0.5 * w - 1e-9)
                ahead = level - 0.5 * w - x;
            else if (x < level + 0.5 * w - 1e-9)
                ahead = level + 0.5 * w - x;
        end
    endfunction

    // distance in cycles from c to the next step target: both corners of every ramp that feeds an
    // integral or an output edge, and one point inside every ramp that only sets a latch
    analog function real corner;
        input c, nn, spf, trf, nto, ndiv, nclear, wx, wo, line, detect, open;
        real c, nn, spf, trf, nto, ndiv, nclear, wx, wo, line, detect, open, d, next_half;
        real exact[0:5], inside[0:5];
        integer i, k, last;
        begin
            exact[0] = nn;
            exact[1] = ndiv;
            exact[2] = nn - spf;
            exact[3] = nn - spf + trf;
            exact[4] = trf;
            exact[5] = nn - 0.5 + nto;
            inside[0] = nclear;
            inside[1] = nn - 0.5;
            inside[2] = 0.6;
            inside[3] = 1.25;
            inside[4] = 1.75;
            inside[5] = 2.5;
            // detector ramps only around a window, the timeout only while it is open
            last = 1;
            if (detect > 0)
                last = 4;
            if (open > 0)
                last = 5;
            corner = 1e9;
            for (i = 0; i <= last; i = i + 1) begin
                for (k = -1; k <= 1; k = k + 2) begin
                    d = exact[i] + 0.5 * k * wx - c;
                    if (d > 1e-9 && d < corner)
                        corner = d;
                end
            end
            for (i = 0; i <= 5; i = i + 1) begin
                d = inside[i] + 0.5 * wx - c;
                if (d > 1e-9 && d < corner)
                    corner = d;
            end
            // line edges every half cycle while the output shows the line
            if (line > 0.5) begin
                next_half = 0.5 * floor(2 * c) + 0.5;
                for (i = -1; i <= 1; i = i + 1) begin
                    for (k = -1; k <= 1; k = k + 2) begin
                        d = next_half + 0.5 * i + 0.5 * k * wo - c;
                        if (d > 1e-9 && d < corner)
                            corner = d;
                    end
                end
                d = 0.45 + 0.5 * wx - c;
                if (d > 1e-9 && d < corner)
                    corner = d;
            end
        end
    endfunction

    analog begin
        init = ($abstime <= 0) ? 1.0 : 0.0;
        vsupply = max(V(vdd, vss), 0.1);
        v = V(vctrl, vss);

        // inputs as levels
        lref = clip((V(ref_in, vss) - 0.5 * vsupply) / wv + 0.5);
        lreg = clip((V(ldo_en, vss) - 0.5 * vsupply) / wv + 0.5);
        linj = clip((V(inj_en, vss) - 0.5 * vsupply) / wv + 0.5);
        lrealign = clip((V(realign, vss) - 0.5 * vsupply) / wv + 0.5);
        lcp = clip((V(cp_en, vss) - 0.5 * vsupply) / wv + 0.5);
        lpreset = clip((V(preset, vss) - 0.5 * vsupply) / wv + 0.5);
        lup = clip((V(fll_up, vss) - 0.5 * vsupply) / wv + 0.5);
        ldn = clip((V(fll_dn, vss) - 0.5 * vsupply) / wv + 0.5);
        lsel_line = clip((V(sel_line, vss) - 0.5 * vsupply) / wv + 0.5);
        llost = clip((V(ref_lost, vss) - 0.5 * vsupply) / wv + 0.5);
        b0 = clip((V(band0, vss) - 0.5 * vsupply) / wv + 0.5);
        b1 = clip((V(band1, vss) - 0.5 * vsupply) / wv + 0.5);
        b2 = clip((V(band2, vss) - 0.5 * vsupply) / wv + 0.5);
        nn = 28 + 2 * clip((V(c1, vss) - 0.5 * vsupply) / wv + 0.5) + clip((V(c0, vss) - 0.5 * vsupply) / wv + 0.5);
        ncl = nclear > 0 ? nclear : min(nn - 5, 25);

        // The reference edge counts between 30 and 70 % of its swing. A source edge is linear
        // there and the step lands on both corners, so the counter that it starts reads exactly
        // the time since the 50 % point. The ramp avoids the source's breakpoints, after which
        // the first step is backward Euler.
        rr = clip((V(ref_in, vss) - 0.3 * vsupply) / (0.4 * vsupply));
        ref_low = 1 - lref;

        // period, linear in vctrl with an optional square term
        t0 = (1 - b2) * ((1 - b1) * ((1 - b0) / f0_b0 + b0 / f0_b1) + b1 * ((1 - b0) / f0_b2 + b0 / f0_b3))
           + b2 * ((1 - b1) * ((1 - b0) / f0_b4 + b0 / f0_b5) + b1 * ((1 - b0) / f0_b6 + b0 / f0_b7));
        ktb = (1 - b2) * ((1 - b1) * ((1 - b0) * (kt_b0 < 0 ? kt : kt_b0) + b0 * (kt_b1 < 0 ? kt : kt_b1))
                        + b1 * ((1 - b0) * (kt_b2 < 0 ? kt : kt_b2) + b0 * (kt_b3 < 0 ? kt : kt_b3)))
            + b2 * ((1 - b1) * ((1 - b0) * (kt_b4 < 0 ? kt : kt_b4) + b0 * (kt_b5 < 0 ? kt : kt_b5))
                  + b1 * ((1 - b0) * (kt_b6 < 0 ? kt : kt_b6) + b0 * (kt_b7 < 0 ? kt : kt_b7)));
        tperiod = min(max(t0 - ktb * (v - vmid) + kt2 * (v - vmid) * (v - vmid), 0.5 * t0), 2 * t0);
        f = 1 / tperiod;

        // detector path offset that puts the lock point at spe with unequal pump currents
        spf = (spe - trst * (mdn - 1)) * f;
        trf = trst * f;

        // latch states
        q_p = clip(V(parity, vss));
        q_runa = clip(V(run_a, vss));
        q_runb = clip(V(run_b, vss));
        q_win = clip(V(window, vss));
        q_dec = clip(V(decided, vss));
        q_opn = clip(V(opened, vss));
        q_refd = clip(V(ref_seen, vss));
        q_tmo = clip(V(missed, vss));
        q_ra = clip(V(holding, vss));
        q_rarm = clip(V(realign_armed, vss));
        q_ralow = clip(V(realign_low, vss));
        q_rls = clip(V(released, vss));
        q_started = clip(V(started, vss));
        q_ok = clip(V(ok, vss));
        q_er = clip(V(ref_side, vss));
        q_el = clip(V(line_side, vss));

        // Counter a holds the cycle while parity is 0 and counter b while it is 1. The other
        // counter starts at the replaced edge, so the pair's difference gives the error.
        wa = 1 - q_p;
        wb = q_p;
        a = V(count_a, vss);
        b = V(count_b, vss);
        xx = wa * a + wb * b;
        yy = wa * b + wb * a;
        run_new = wa * q_runb + wb * q_runa;

        // cycle counter thresholds
        arm = wa * ramp(a - (nn - 0.5), wx) * (1 - ramp(a - (nn - 0.3), wx))
            + wb * ramp(b - (nn - 0.5), wx) * (1 - ramp(b - (nn - 0.3), wx));
        own_x = wa * ramp(a - nn, wx) + wb * ramp(b - nn, wx);
        dn_x = wa * ramp(a - (nn - spf), wx) + wb * ramp(b - (nn - spf), wx);
        timeout_x = wa * ramp(a - (nn - 0.5 + nto), wx) + wb * ramp(b - (nn - 0.5 + nto), wx);
        clear_cycle = wa * ramp(a - ncl, wx) * (1 - ramp(a - ncl - 0.5, wx))
                    + wb * ramp(b - ncl, wx) * (1 - ramp(b - ncl - 0.5, wx));
        div_level = wa * ramp(a - ndiv, wx) * (1 - ramp(a - nn, wx)) + wb * ramp(b - ndiv, wx) * (1 - ramp(b - nn, wx));
        late_new = wa * ramp(a - 2.5, wx) * (1 - ramp(a - 3.5, wx)) + wb * ramp(b - 2.5, wx) * (1 - ramp(b - 3.5, wx));

        // new counter thresholds
        mid_new = wa * ramp(b - 1.25, wx) * (1 - ramp(b - (nn - 1), wx)) + wb * ramp(a - 1.25, wx) * (1 - ramp(a - (nn - 1), wx));
        pulse_new = wa * ramp(b - 0.6, wx) * (1 - ramp(b - 1.2, wx)) + wb * ramp(a - 0.6, wx) * (1 - ramp(a - 1.2, wx));
        clear_new = mid_new;

        // start of the next cycle: reference edge in the window, timeout, no window, realign end, power-up
        ev_window = q_win * rr;
        ev_timeout = q_win * timeout_x;
        ev_skip = q_dec * (1 - q_opn) * own_x * (1 - q_ra);
        ev_realign = q_ra * (q_ralow * rr + ramp(V(realign_time, vss) - trealign * 1e9, 0.01) + (1 - lrealign));
        ev_start = (1 - q_started) * ramp(V(regulator_time, vss) - treg * 1e9, 0.01);
        ev = clip(ev_window + ev_timeout + ev_skip + ev_realign + ev_start) * lreg;
        ev_a = wb * ev;
        ev_b = wa * ev;
        ga = max(q_runa, ev_a);
        gb = max(q_runb, ev_b);
        start_new = wa * gb + wb * ga;

        // error of the replaced edge, valid while both counters run
        e_sec = (nn - (xx - yy)) / f;

        I(ref_slope) <+ V(ref_slope) - 1e-9 * ddt(V(ref_in, vss));

        // counters
        I(count_a) <+ 1e-12 * ddt(V(count_a) + 1e6) + init * V(count_a)
            - (1 - init) * 1e-12 * (f * ga + (1 - q_runa) * (1 - clip(ev_a * 1e4)) * relax(V(count_a), 0.5, 1e10));
        I(count_b) <+ 1e-12 * ddt(V(count_b) + 1e6) + init * V(count_b)
            - (1 - init) * 1e-12 * (f * gb + (1 - q_runb) * (1 - clip(ev_b * 1e4)) * relax(V(count_b), 0.5, 1e10));

        // regulator start-up and realign limit timers, ns
        I(regulator_time) <+ 1e-12 * ddt(V(regulator_time) + 1e6) + init * V(regulator_time)
            - (1 - init) * 1e-12 * (1e9 * lreg * clip(treg * 1e9 + 1 - V(regulator_time)) + (1 - lreg) * relax(V(regulator_time), 0.5, 1e10));
        I(realign_time) <+ 1e-12 * ddt(V(realign_time) + 1e6) + init * V(realign_time)
            - (1 - init) * 1e-12 * (1e9 * q_ra + (1 - q_ra) * relax(V(realign_time), 0.5, 1e10));

        // Latches move at a fixed rate toward clip(set + hyst(q) (1 - reset)) and rest half a unit
        // beyond either rail, so their clipped level is exactly 0 or 1 between transitions.
        h = 1e-6;

        target = clip(clip((ev_a - 0.998) * 1000) + hyst(q_runa) * (1 - clip((1 - lreg) + q_p * q_runb * ramp(b - 2.5, wx) * (1 - ramp(b - 3.5, wx)))));
        I(run_a) <+ 1e-12 * ddt(V(run_a) + 1e6) + init * (V(run_a) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(run_a), 1 / tlatch);
        h = min(h, flip(target, V(run_a), 1 / tlatch));

        target = clip(clip((ev_b - 0.998) * 1000) + hyst(q_runb) * (1 - clip((1 - lreg) + (1 - q_p) * q_runa * ramp(a - 2.5, wx) * (1 - ramp(a - 3.5, wx)))));
        I(run_b) <+ 1e-12 * ddt(V(run_b) + 1e6) + init * (V(run_b) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(run_b), 1 / tlatch);
        h = min(h, flip(target, V(run_b), 1 / tlatch));

        // the newer running counter holds the cycle once it has passed 1.75
        target = clip(q_runb * ramp(b - 1.75, wx) * (1 - q_runa + q_runa * ramp(a - b - 0.5, 0.1))
                 + hyst(q_p) * (1 - clip(q_runa * ramp(a - 1.75, wx) * (1 - q_runb + q_runb * ramp(b - a - 0.5, 0.1)))));
        I(parity) <+ 1e-12 * ddt(V(parity) + 1e6) + init * (V(parity) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(parity), 1 / tlatch);
        h = min(h, flip(target, V(parity), 1 / tlatch));

        // window, opened on the fb fall that ends count N - 1 while ref is low, closed once
        // both edges have passed and the next cycle has started, or by timeout
        target = clip(arm * ref_low * linj * (1 - q_ra) * lreg
                 + hyst(q_win) * (1 - clip(clip((run_new - 0.998) * 1000) * own_x * clip((max(q_refd, q_tmo) - 0.998) * 1000)
                 + q_ra + (1 - lreg) + (1 - linj))));
        I(window) <+ 1e-12 * ddt(V(window) + 1e6) + init * (V(window) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(window), 1 / twindow);
        h = min(h, flip(target, V(window), 1 / twindow));

        target = clip(arm + hyst(q_dec) * (1 - clip(clear_new + (1 - lreg))));
        I(decided) <+ 1e-12 * ddt(V(decided) + 1e6) + init * (V(decided) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(decided), 1 / tlatch);
        h = min(h, flip(target, V(decided), 1 / tlatch));

        target = clip(q_win + hyst(q_opn) * (1 - clip(clear_new + (1 - lreg))));
        I(opened) <+ 1e-12 * ddt(V(opened) + 1e6) + init * (V(opened) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(opened), 1 / tlatch);
        h = min(h, flip(target, V(opened), 1 / tlatch));

        target = clip(clip((ev_window - 0.998) * 1000) + hyst(q_refd) * (1 - clip(clear_new + (1 - lreg))));
        I(ref_seen) <+ 1e-12 * ddt(V(ref_seen) + 1e6) + init * (V(ref_seen) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(ref_seen), 1 / tlatch);
        h = min(h, flip(target, V(ref_seen), 1 / tlatch));

        target = clip(clip((ev_timeout - 0.998) * 1000) + hyst(q_tmo) * (1 - clip(clear_new + (1 - lreg))));
        I(missed) <+ 1e-12 * ddt(V(missed) + 1e6) + init * (V(missed) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(missed), 1 / tlatch);
        h = min(h, flip(target, V(missed), 1 / tlatch));

        // realign holds until the next reference rise, the fall of realign or the limit
        target = clip(lrealign * q_rarm * lreg
                 + hyst(q_ra) * (1 - clip(clip((run_new - 0.998) * 1000) * clip((ev_realign / max(q_ra, 1e-3) - 0.998) * 1000)
                 + (1 - lreg))));
        I(holding) <+ 1e-12 * ddt(V(holding) + 1e6) + init * (V(holding) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(holding), 1 / tlatch);
        h = min(h, flip(target, V(holding), 1 / tlatch));

        target = clip((1 - lrealign) + hyst(q_rarm) * (1 - q_ra));
        I(realign_armed) <+ 1e-12 * ddt(V(realign_armed) + 1e6) + init * (V(realign_armed) - 2 * (1 - lrealign) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(realign_armed), 1 / tlatch);
        h = min(h, flip(target, V(realign_armed), 1 / tlatch));

        target = clip(q_ra * (1 - clip(rr * 1000)) + hyst(q_ralow) * q_ra);
        I(realign_low) <+ 1e-12 * ddt(V(realign_low) + 1e6) + init * (V(realign_low) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(realign_low), 1 / tlatch);
        h = min(h, flip(target, V(realign_low), 1 / tlatch));

        target = clip(q_ra + hyst(q_rls) * (1 - clip(late_new + (1 - lreg))));
        I(released) <+ 1e-12 * ddt(V(released) + 1e6) + init * (V(released) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(released), 1 / tlatch);
        h = min(h, flip(target, V(released), 1 / tlatch));

        target = clip(clip((max(q_runa, q_runb) - 0.998) * 1000) + hyst(q_started) * lreg);
        I(started) <+ 1e-12 * ddt(V(started) + 1e6) + init * (V(started) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(started), 1 / tlatch);
        h = min(h, flip(target, V(started), 1 / tlatch));

        // phase_ok set by a detector event within tok, cleared in mid-cycle
        sample = q_opn * q_refd * (1 - q_tmo) * (1 - q_rls) * pulse_new;
        target = clip(sample * clip((tok - abs(e_sec)) / 1e-12 + 0.5) + hyst(q_ok) * (1 - clip(clear_cycle + (1 - lreg))));
        I(ok) <+ 1e-12 * ddt(V(ok) + 1e6) + init * (V(ok) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(ok), 1 / tlatch);
        h = min(h, flip(target, V(ok), 1 / tlatch));

        I(error_held) <+ 1e-12 * ddt(V(error_held) + 1e6) + init * V(error_held)
            - (1 - init) * 1e-12 * sample * (e_sec * 1e9 - V(error_held)) / tau;
        if (sample > 1e-9 && abs(e_sec * 1e9 - V(error_held)) > 1e-7)
            h = min(h, 2 * tau);

        // tri-state detector and pump; up from the reference edge, dn from the own edge moved by
        // the path offset, both cleared trst after the second, dn also by timeout
        rst = ramp(min(yy * clip(start_new), xx - (nn - spf)) - trf, wx);
        up = q_opn * max(q_refd, ev_window) * (1 - rst);
        dn = q_opn * dn_x * (1 - rst) * (1 - max(q_tmo, ev_timeout));
        // Each source is at 90 % of its current at its compliance end, as the pump bench
        // measures it, and falls to zero 45 mV beyond, so vctrl can pass the end it is valid to.
        head = clip((vmax - v) / 0.05 + 0.9);
        foot = clip((v - vmin) / 0.05 + 0.9);
        ipump = lcp * icp * (up * head - mdn * dn * foot);
        itr = lcp * itrickle * (lup * clip((vmax_trickle - v) / 0.05 + 0.9)
            - ldn * clip((v - vmin_trickle) / 0.05 + 0.9));

        I(vctrl, vss) <+ cloop * ddt(V(vctrl, vss)) + init * (V(vctrl, vss) - vctrl0)
            - (1 - init) * (ipump + itr + lpreset * (vcm - v) / rpreset - ileak * foot);

        // clock switch, each side changing only while its own clock is low
        la = square(min(a, nn + 0.25), wo);
        lb = square(min(b, nn + 0.25), wo);
        line_level = wa * ((1 - gb * ramp(b - 0.45, wx) * ramp(a - b - 0.5, 0.1)) * la
                           + gb * ramp(b - 0.45, wx) * ramp(a - b - 0.5, 0.1) * square(b, wo))
                   + wb * ((1 - ga * ramp(a - 0.45, wx) * ramp(b - a - 0.5, 0.1)) * lb
                           + ga * ramp(a - 0.45, wx) * ramp(b - a - 0.5, 0.1) * square(a, wo));
        line_level = line_level * max(q_runa, q_runb);
        // without line_out the line side shows the divided clock, so the step stays at the counter's rate
        if (line_out == 0)
            line_level = div_level * (1 - max(q_ra, q_rls)) * lreg;
        line_low = 1 - clip(line_level * 1000);

        target = clip((1 - lsel_line) * (1 - llost) * (1 - q_el) * (1 - clip(rr * 1000))
                 + hyst(q_er) * (1 - clip(llost + lsel_line * (1 - clip(rr * 1000)))));
        I(ref_side) <+ 1e-12 * ddt(V(ref_side) + 1e6) + init * (V(ref_side) - 2 * (1 - lsel_line) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(ref_side), 1 / tlatch);
        h = min(h, flip(target, V(ref_side), 1 / tlatch));

        target = clip(lsel_line * (1 - q_er) * line_low + hyst(q_el) * (1 - (1 - lsel_line) * line_low));
        I(line_side) <+ 1e-12 * ddt(V(line_side) + 1e6) + init * (V(line_side) + 0.5)
            - (1 - init) * 1e-12 * drive(target, V(line_side), 1 / tlatch);
        h = min(h, flip(target, V(line_side), 1 / tlatch));

        out_level = clip(q_er * rr + q_el * line_level);

        // outputs
        // The loaded outputs drive through rout as a conductance. As voltage sources, the counters'
        // rounding (about 2e-10 cycles under their charge offset) moved the branch current into a
        // load by more than abstol, and Newton stalled at the start of an edge.
        hold_out = max(max(q_tmo, q_ra), 1 - linj);
        I(clk_out, vss) <+ (V(clk_out, vss) - vsupply * out_level) / rout;
        I(clk_div, vss) <+ (V(clk_div, vss) - vsupply * div_level * (1 - max(q_ra, q_rls)) * lreg) / rout;
        I(phase_ok, vss) <+ (V(phase_ok, vss) - vsupply * q_ok) / rout;
        V(sel, vss) <+ vsupply * max(q_win, q_ra);
        V(timeout, vss) <+ vsupply * hold_out;
        V(err, vss) <+ V(error_held, vss);

        // Every ramp above is linear in time between its corners, so the step is made to land on
        // each corner and the trapezoidal integration is exact.
        // Targets closer than tmerge are taken as one, because a step of a few femtoseconds
        // between them is rejected by the step control and repeated.
        ha = 1;
        hb = 1;
        hr = 1;
        if (q_runa > 1e-9 || ev_a > 1e-9)
            ha = corner(a, nn, spf, trf, nto, ndiv, ncl, wx, wo, line_out * max(lsel_line, q_el), max(q_opn, q_win), q_win) / (f * max(ga, 1e-3));
        if (q_runb > 1e-9 || ev_b > 1e-9)
            hb = corner(b, nn, spf, trf, nto, ndiv, ncl, wx, wo, line_out * max(lsel_line, q_el), max(q_opn, q_win), q_win) / (f * max(gb, 1e-3));
        if (V(ref_slope) > 1e-3 && V(ref_in, vss) < 0.7 * vsupply - 1e-6) begin
            if (V(ref_in, vss) < 0.3 * vsupply - 1e-6)
                hr = (0.3 * vsupply - V(ref_in, vss)) / V(ref_slope) * 1e-9;
            else
                hr = (0.7 * vsupply - V(ref_in, vss)) / V(ref_slope) * 1e-9;
        end
        hx = min(min(ha, hb), hr);
        if (ha > hx && ha < hx + tmerge)
            hx = max(hx, ha);
        if (hb > hx && hb < hx + tmerge)
            hx = max(hx, hb);
        if (hr > hx && hr < hx + tmerge)
            hx = max(hx, hr);
        h = min(h, hx);
        if (ga < 0.5)
            h = min(h, settle(a, 0.5, 1e10));
        if (gb < 0.5)
            h = min(h, settle(b, 0.5, 1e10));
        if (lreg > 0)
            h = min(h, ahead(V(regulator_time, vss), treg * 1e9, 0.01) * 1e-9);
        else
            h = min(h, settle(V(regulator_time, vss), 0.5, 1e10));
        if (q_ra > 1e-9)
            h = min(h, ahead(V(realign_time, vss), trealign * 1e9, 0.01) * 1e-9);
        else
            h = min(h, settle(V(realign_time, vss), 0.5, 1e10));
        if (lpreset > 1e-9)
            h = min(h, 10 * rpreset * cloop);
        $bound_step(max(h, 1e-15));
    end
endmodule
