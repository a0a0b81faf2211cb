// Duiren lossy gyrator-C inductor

`include "constants.vams"
`include "disciplines.vams"

// Small-signal model of duiren_inductor between ind and vss
// The model is linear, so it serves AC analysis and small-signal transients
// around the operating point, and ind sits at 0 V in place of V(vcm). Node
// x is the gyrator's integrating node. M1 (gm1) senses v(ind) and draws its
// current out of x, and M2 (gm2) returns gm2*(v(x) - v(ind)) into ind, so
// that in the ideal limit Y = gm2 + gm1*gm2/(s*c1), an inductance
// L = c1/(gm1*gm2) beside 1/gm2. The conductance g_x at x puts
// R = g_x/(gm1*gm2) in series with L, and with c1 it sets the pole of x.
module lossy_inductor(ind, vss);
    inout ind, vss;
    electrical ind, vss;
    electrical x, lag;

    // Transconductances (S)
    parameter real gm1 = 57e-6 from (0:1);
    parameter real gm2 = 155e-6 from (0:1);

    // Capacitances (F)
    // c1 is every capacitance from x to vss, the drawn C1 included. c_xi
    // joins x and ind (Cgs of M2, Cgd of M1), and c_ind lies from ind to vss.
    parameter real c1 = 2.4e-12 from (0:1e-9);
    parameter real c_xi = 0.7e-12 from [0:1e-9);
    parameter real c_ind = 0.37e-12 from [0:1e-9);

    // Conductances (S)
    // g_x is the output conductance at x (gds of M1 and of MB1), and g_ind
    // the conductance at ind beside gm2 (gmb and gds of M2, gds of MB2).
    // The sizing engine adds the feedback of the mirror gate lines to both.
    parameter real g_x = 0.25e-6 from [0:1);
    parameter real g_ind = 0.3e-6 from [0:1);

    // Lag of gm1 (s)
    // The current of gm1 follows v(ind) through a first-order lag of this
    // time constant, and 0 leaves gm1 without one.
    parameter real tau_gm1 = 0 from [0:1);

    analog begin
        // Lag the sensed voltage
        // Node lag carries v(ind) delayed by tau_gm1, held by a unit
        // conductance so that its own current is 1 A/V.
        I(lag, vss) <+ V(lag, vss) - V(ind, vss);
        I(lag, vss) <+ ddt(tau_gm1 * V(lag, vss));

        // Load node x
        I(x, vss) <+ gm1 * V(lag, vss);
        I(x, vss) <+ g_x * V(x, vss);
        I(x, vss) <+ ddt(c1 * V(x, vss));
        I(x, ind) <+ ddt(c_xi * V(x, ind));

        // Return the current into ind
        I(ind, vss) <+ gm2 * (V(ind, vss) - V(x, vss));
        I(ind, vss) <+ g_ind * V(ind, vss);
        I(ind, vss) <+ ddt(c_ind * V(ind, vss));
    end
endmodule
