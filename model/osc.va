// ==============================================================================
//  osc.va - phase-integrating ring, divide-by-2 and divider
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"
`include "osc_fit.vams"

module gieclk_osc(vctrl, p2, p1, p0, fdiv, fout);
    input vctrl, p2, p1, p0;
    output fdiv, fout;
    electrical vctrl, p2, p1, p0, fdiv, fout, cosine, sine;

    `GIECLK_RING_PARAMETERS

    parameter real phi0  = 0.0;     // divider phase at time zero, in cycles
    parameter real swing = 0.4;     // fdiv is a sine of this amplitude, in parts of vdd,
    parameter real mswing = 12.0;   // at this modulus
    parameter real rout  = 1.0e3;   // output resistance of fdiv

    real x, fring, modulus, omega, radius;

    analog begin
        `GIECLK_RING_AND_MODULUS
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
