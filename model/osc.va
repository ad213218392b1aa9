// ==============================================================================
//  osc.va - phase-integrating ring, divide-by-2 and divider
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module gieclk_osc(vctrl, p2, p1, p0, fdiv, fout);
    input vctrl, p2, p1, p0;
    output fdiv, fout;
    electrical vctrl, p2, p1, p0, fdiv, fout, cosine, sine;

    // Ring frequency around v0, fitted from the ring bench
    parameter real c0    = 6.0e9;
    parameter real c1    = 1.5e9;
    parameter real c2    = 0.0;
    parameter real c3    = 0.0;
    parameter real v0    = 0.35;
    parameter real vmin  = -1.0;    // fitted range of vctrl; the frequency
    parameter real vmax  = 2.0;     // is held at its ends outside it

    parameter real vdd   = 0.7;
    parameter real phi0  = 0.0;     // divider phase at time zero, in cycles
    parameter real swing = 0.4;     // fdiv is a sine of this amplitude, in parts of vdd,
    parameter real mswing = 12.0;   // at this modulus
    parameter real rout  = 1.0e3;   // output resistance of fdiv

    real x, fring, modulus, omega, radius;

    analog begin
        x     = min(max(V(vctrl), vmin), vmax) - v0;
        fring = c0 + x * (c1 + x * (c2 + x * c3));

        // Smooth bit decisions keep the equations continuous between edges
        modulus = 8.0 + 4.0 * 0.5 * (1.0 + tanh(40.0 * (V(p2) - vdd / 2.0)))
                      + 2.0 * 0.5 * (1.0 + tanh(40.0 * (V(p1) - vdd / 2.0)))
                      + 1.0 * 0.5 * (1.0 + tanh(40.0 * (V(p0) - vdd / 2.0)));
        omega = 2.0 * `M_PI * fring / 2.0 / modulus;

        // The divider phase is carried as a unit phasor rather than a growing
        // angle, so the simulator's relative tolerances stay fixed through a
        // long run. The radius term pulls the amplitude back to one. OpenVAF
        // ignores idt's initial condition, so the start point is added outside.
        radius = V(cosine) * V(cosine) + V(sine) * V(sine);
        V(cosine) <+ cos(2.0 * `M_PI * phi0)
                     + idt(-omega * V(sine) + 0.01 * omega * (1.0 - radius) * V(cosine), 0.0);
        V(sine)   <+ sin(2.0 * `M_PI * phi0)
                     + idt(omega * V(cosine) + 0.01 * omega * (1.0 - radius) * V(sine), 0.0);

        V(fout) <+ fring / 2.0e9;     // output frequency in GHz
        // fdiv leaves as a sine through a resistance, and the kit inverters
        // after it make the edge. A steep edge driven straight into a gate made
        // ngspice cut its step to nothing.
        // The amplitude scales with the modulus so that the slope at the
        // inverter's threshold, and with it the edge's delay, does not change
        // from one divider cycle to the next. The modulus switches just after
        // the mid-swing crossing, where the sine is zero.
        I(fdiv) <+ (V(fdiv) - vdd * (0.5 + swing * modulus / mswing * V(sine))) / rout;
    end
endmodule
