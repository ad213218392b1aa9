// ==============================================================================
//  loop_model.va - averaged loop around the logic, fitted ring
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module gieclk_loop_model(range2, range1, range0, band4, band3, band2, band1, band0,
                         p2, p1, p0, icp4, icp3, icp2, icp1, icp0,
                         lvl4, lvl3, lvl2, lvl1, lvl0, en_osc, en_div, en_pfd, pre_en, boost, drift, stray,
                         vp, vc1, vctrl, r1mid, fdiv, fout, win_hi, win_lo, cmp_out);
    input range2, range1, range0, band4, band3, band2, band1, band0, p2, p1, p0;
    input icp4, icp3, icp2, icp1, icp0, lvl4, lvl3, lvl2, lvl1, lvl0;
    input en_osc, en_div, en_pfd, pre_en, boost, drift, stray;
    inout vp, vc1, vctrl, r1mid;
    output fdiv, fout, win_hi, win_lo, cmp_out;
    electrical range2, range1, range0, band4, band3, band2, band1, band0, p2, p1, p0;
    electrical icp4, icp3, icp2, icp1, icp0, lvl4, lvl3, lvl2, lvl1, lvl0;
    electrical en_osc, en_div, en_pfd, pre_en, boost, drift, stray;
    electrical vp, vc1, vctrl, r1mid, fdiv, fout, win_hi, win_lo, cmp_out;
    electrical theta, base, psi;

    // Ring fit: ln f = polynomial in range and band, times a vctrl share
    parameter real r0    = 22.5;
    parameter real r1    = 0.15;
    parameter real r2    = 0.0;
    parameter real r3    = 0.0;
    parameter real b1    = 0.01;
    parameter real b2    = 0.0;
    parameter real b3    = 0.0;
    parameter real s0    = 0.25;    // vctrl share, 1/V, at range 0
    parameter real s1    = 0.0;     // its change per range code
    parameter real q     = 0.0;     // curvature, 1/V^2
    parameter real gain  = 1.0;     // scales the vctrl share alone
    parameter real v0    = 0.35;
    parameter real vmin  = 0.15;    // the vctrl share is held at these ends
    parameter real vmax  = 0.55;

    parameter real vdd   = 0.7;
    parameter real fref  = 250.0e6;
    parameter real unit  = 1.25e-6; // pump unit current
    parameter real rpre  = 300.0;   // follower output resistance
    parameter real vcmp  = 2.0e-3;  // comparator and bit decision width
    parameter real lead  = 4.5e-12; // fdiv edge ahead of the cycle, for the bridge delays
    parameter real start = -57e-12; // first divider edge after a release, past one whole cycle
    parameter real rail  = 0.1;     // pump compliance from each rail

    real ahead, rc, bc, n, code, tap, x, lnf, fring, frate, dfrate, on, run, pfd, pre, fast, icp, bounded, excess;
    real phase, first, up, down;

    analog function real bit;
        input v, half, width;
        real v, half, width;
        begin
            bit = 0.5 * (1.0 + tanh((v - half) / width));
        end
    endfunction

    analog begin
        // Codes from the logic's output levels
        rc   = 4.0 * bit(V(range2), vdd / 2, 0.02) + 2.0 * bit(V(range1), vdd / 2, 0.02)
               + bit(V(range0), vdd / 2, 0.02);
        bc   = 16.0 * bit(V(band4), vdd / 2, 0.02) + 8.0 * bit(V(band3), vdd / 2, 0.02)
               + 4.0 * bit(V(band2), vdd / 2, 0.02) + 2.0 * bit(V(band1), vdd / 2, 0.02)
               + bit(V(band0), vdd / 2, 0.02) - 15.0;
        n    = 8.0 + 4.0 * bit(V(p2), vdd / 2, 0.02) + 2.0 * bit(V(p1), vdd / 2, 0.02)
               + bit(V(p0), vdd / 2, 0.02);
        code = 16.0 * bit(V(icp4), vdd / 2, 0.02) + 8.0 * bit(V(icp3), vdd / 2, 0.02)
               + 4.0 * bit(V(icp2), vdd / 2, 0.02) + 2.0 * bit(V(icp1), vdd / 2, 0.02)
               + bit(V(icp0), vdd / 2, 0.02);
        tap  = 16.0 * bit(V(lvl4), vdd / 2, 0.02) + 8.0 * bit(V(lvl3), vdd / 2, 0.02)
               + 4.0 * bit(V(lvl2), vdd / 2, 0.02) + 2.0 * bit(V(lvl1), vdd / 2, 0.02)
               + bit(V(lvl0), vdd / 2, 0.02);
        on   = bit(V(en_osc), vdd / 2, 0.02);
        run  = bit(V(en_div), vdd / 2, 0.02);
        pfd  = bit(V(en_pfd), vdd / 2, 0.02);
        pre  = bit(V(pre_en), vdd / 2, 0.02);
        fast = bit(V(boost), vdd / 2, 0.02);

        // Output frequency of the ring through the divide-by-2
        x     = min(max(V(vctrl), vmin), vmax) - v0;
        lnf   = r0 + rc * (r1 + rc * (r2 + rc * r3)) + bc * (b1 + bc * (b2 + bc * b3));
        fring = exp(lnf) * (1.0 + gain * V(stray) * ((s0 + s1 * rc) * x + q * x * x)) * V(drift);
        frate = on * fring / 2.0 / n;

        // Divider phase in cycles. It grows through the run, but the rate
        // does not depend on it, so every step solves exactly and the
        // tolerances never bite. base follows it while the divider is
        // disabled and holds while it runs, so phase restarts at each release
        // from minus one cycle and start: the first edge comes one whole
        // divider cycle and start after the release, where the transistor
        // divider's comes, and never at zero error by construction.
        // base is a 1 F node so that the 1 Gohm rshunt cannot drain it.
        V(theta) <+ idt(run * frate, 0.0);
        I(base)  <+ ddt(V(base)) + (1.0 - run) * 1.0e10 * (V(base) - V(theta) - 1.0 - start * frate);
        phase    = V(theta) - V(base);
        first    = bit(phase, -0.25, 0.02);

        // Land a time point just past every fdiv edge. fdiv is sampled at
        // time points, so without this its edge comes late by up to a step,
        // and the modulus switch late with it. That skews the divided
        // frequency by a few hundred ppm through the MASH swing. The edge is
        // also placed lead ahead of the whole cycle, so that the modulus
        // arrives through the bridges, the flop and the DAC right on it.
        // A held divider rests next to a whole cycle, so the bound is lifted
        // while it is disabled, or every step would shrink to the 0.5 ps.
        ahead = phase + frate * lead;
        $bound_step((1.0 - (ahead - floor(ahead))) / (frate + 1.0) + 0.5e-12 + (1.0 - run));

        // Averaged tri-state detector. psi is the phase lead of the reference
        // in cycles. Past one cycle the detector slips, which is modelled by
        // a fast leak back to the saturation edge. While disabled it rests at
        // the lead that the divider's start delay gives, since detector and
        // divider are released on the same reference edge.
        dfrate  = fref - run * frate;
        bounded = min(max(V(psi), -1.0), 1.0);
        excess  = V(psi) - bounded;
        I(psi) <+ 1.0e-9 * ddt(V(psi)) - 1.0e-9 * pfd * dfrate + (1.0 - pfd) * (V(psi) - start * fref)
                  + 10.0 * excess;

        // Pump with its output compliance, follower and boost short
        icp  = (12.0 + code) * unit * (1.0 + 3.0 * fast);
        up   = 0.5 * (bounded + abs(bounded)) * bit(vdd - rail - V(vp), 0.0, 0.01);
        down = 0.5 * (bounded - abs(bounded)) * bit(V(vp) - rail, 0.0, 0.01);
        I(vp)    <+ -pfd * icp * (up + down) + pre * (V(vp) - vdd * (0.357 + tap * 0.286 / 31.0)) / rpre;
        I(vc1)   <+ pre * (V(vc1) - vdd * (0.357 + tap * 0.286 / 31.0)) / rpre;
        I(vctrl) <+ pre * (V(vctrl) - vdd * (0.357 + tap * 0.286 / 31.0)) / rpre;
        I(r1mid, vc1) <+ fast * V(r1mid, vc1) / 10.0;

        // Outputs: fdiv rises at every whole divider cycle from the first after
        // a release, and rests low while off
        V(fdiv)    <+ vdd * on * run * first * bit(sin(2.0 * `M_PI * ahead), 0.0, 0.05);
        V(fout)    <+ on * fring / 2.0e9;
        V(win_hi)  <+ vdd * bit(V(vctrl), 0.643 * vdd, vcmp);
        V(win_lo)  <+ vdd * (1.0 - bit(V(vctrl), 0.357 * vdd, vcmp));
        V(cmp_out) <+ vdd * bit(V(vctrl), vdd * (0.357 + tap * 0.286 / 31.0), vcmp);
    end
endmodule
