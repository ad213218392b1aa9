// ==============================================================================
//  osc_fit.vams - fitted ring polynomial and modulus decode
// ==============================================================================

// Ring frequency around v0, fitted from the ring bench. The frequency is
// held at its ends outside vmin to vmax.
`define GIECLK_RING_PARAMETERS \
    parameter real c0      = 6.0e9; \
    parameter real c1      = 1.5e9; \
    parameter real c2      = 0.0; \
    parameter real c3      = 0.0; \
    parameter real v0      = 0.35; \
    parameter real vmin    = -1.0; \
    parameter real vmax    = 2.0; \
    parameter real vdd     = 0.7;

// Smooth bit decisions keep the equations continuous between edges
`define GIECLK_RING_AND_MODULUS \
    x     = min(max(V(vctrl), vmin), vmax) - v0; \
    fring = c0 + x * (c1 + x * (c2 + x * c3)); \
    modulus = 8.0 + 4.0 * 0.5 * (1.0 + tanh(40.0 * (V(p2) - vdd / 2.0))) \
                  + 2.0 * 0.5 * (1.0 + tanh(40.0 * (V(p1) - vdd / 2.0))) \
                  + 1.0 * 0.5 * (1.0 + tanh(40.0 * (V(p0) - vdd / 2.0)));
