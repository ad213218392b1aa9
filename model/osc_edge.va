// ==============================================================================
//  osc_edge.va - fitted ring and dividers with an edge at its time
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"
`include "osc_fit.vams"

module gieclk_osc_edge(vctrl, p2, p1, p0, fdiv, fout);
    input vctrl, p2, p1, p0;
    output fdiv, fout;
    electrical vctrl, p2, p1, p0, fdiv, fout, drift;

    `GIECLK_RING_PARAMETERS

    parameter real phi0    = 0.0;       // divider phase at time zero, in cycles
    parameter real fcentre = 250.0e6;   // divider frequency carried outside the integrator
    parameter real width   = 0.01;      // edge width, in units of the unit sine
    parameter real rout    = 1.0e3;     // output resistance of fdiv

    // Step control around each edge
    parameter real near    = 30.0e-12;  // fine steps this close to any edge
    parameter real fine    = 2.0e-12;
    parameter real before  = 200.0e-12; // detector and pump window around a rising edge
    parameter real after   = 300.0e-12;
    parameter real settle  = 5.0e-12;   // step in that window
    parameter real start   = 2.0e-9;    // and from time zero to this

    real x, fring, modulus, fdivider, theta, half, left, since;
    integer high;

    analog begin
        `GIECLK_RING_AND_MODULUS
        fdivider = fring / 2.0 / modulus;

        // Only the departure from fcentre is integrated. The integrand is then
        // small and the trapezoidal rule is exact for a constant frequency, so
        // long steps between edges add no phase error. A phasor integrated by
        // rotation lags by (w h)^2 / 12, 500 ppm at a 50 ps step.
        V(drift) <+ idt(fdivider - fcentre, 0.0);
        theta = phi0 + fcentre * $abstime + V(drift);

        // Half cycles from the last edge, rising edges at whole cycles
        half  = 2.0 * theta - floor(2.0 * theta);
        high  = theta - floor(theta) < 0.5;
        left  = (1.0 - half) / (2.0 * fdivider);
        since = half / (2.0 * fdivider);

        // The pump's comparator latches leave their balanced operating point
        // in the first nanosecond, and a long step there stops the run.
        if ($abstime < start)
            $bound_step(settle);
        else if (left < near || since < near)
            $bound_step(fine);
        else if ((high && since < after) || (!high && left < before))
            $bound_step(settle);
        else if (high)
            $bound_step(left - near + fine);
        else
            $bound_step(left - before + settle);

        V(fout) <+ fring / 2.0e9;     // output frequency in GHz
        I(fdiv) <+ (V(fdiv) - vdd * (0.5 + 0.5 * tanh(sin(2.0 * `M_PI * theta) / width))) / rout;
    end
endmodule
