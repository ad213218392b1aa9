// ==============================================================================
//  osc.va - phase-integrating ring, divide-by-2 and divider
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module gieclk_osc(vctrl, p2, p1, p0, fdiv, fout);
    input vctrl, p2, p1, p0;
    output fdiv, fout;
    electrical vctrl, p2, p1, p0, fdiv, fout, phase;

    // Ring frequency around v0, fitted from the ring bench
    parameter real c0    = 6.0e9;
    parameter real c1    = 1.5e9;
    parameter real c2    = 0.0;
    parameter real c3    = 0.0;
    parameter real v0    = 0.35;

    parameter real vdd   = 0.7;
    parameter real phi0  = 0.0;     // divider phase at time zero, in cycles
    parameter real sharp = 200.0;   // edge steepness of fdiv

    real x, fring, modulus;

    analog begin
        x     = V(vctrl) - v0;
        fring = c0 + x * (c1 + x * (c2 + x * c3));

        // Smooth bit decisions keep the equations continuous between edges
        modulus = 8.0 + 4.0 * 0.5 * (1.0 + tanh(40.0 * (V(p2) - vdd / 2.0)))
                      + 2.0 * 0.5 * (1.0 + tanh(40.0 * (V(p1) - vdd / 2.0)))
                      + 1.0 * 0.5 * (1.0 + tanh(40.0 * (V(p0) - vdd / 2.0)));

        V(fout)  <+ fring / 2.0;
        V(phase) <+ phi0 + idt(fring / 2.0 / modulus, 0.0);
        V(fdiv)  <+ vdd / 2.0 * (1.0 + tanh(sharp * sin(2.0 * `M_PI * V(phase))));
    end
endmodule
