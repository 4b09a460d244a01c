// vco: oscillator and divide-by-32 of the pll4g loop model, fitted to the transistor sweep

`include "constants.vams"
`include "disciplines.vams"

module vco(vctrl, b0, b1, b2, b3, b4, run, fb, dphase, trun);
    input vctrl, b0, b1, b2, b3, b4, run;
    output fb;
    inout dphase, trun;
    electrical vctrl, b0, b1, b2, b3, b4, run, fb, dphase, trun;
    electrical lagged1, lagged2;

    // 1/f^2 in 1/GHz^2 is a(band) + b(vctrl): a0 at band 0, d0-d4 for the bank bits, and the
    // varactor's share as a quartic in vctrl - vc, held linear outside vlo..vhi
    parameter real a0 = 0.0577;
    parameter real d0 = 0.0006;
    parameter real d1 = 0.0012;
    parameter real d2 = 0.0024;
    parameter real d3 = 0.0048;
    parameter real d4 = 0.0096;
    parameter real vc = 0.85;
    parameter real p1 = -0.009;
    parameter real p2 = 0.0;
    parameter real p3 = 0.0;
    parameter real p4 = 0.0;
    parameter real vlo = 0.35;
    parameter real vhi = 1.35;

    // Tuning lag: shares of a vctrl step that reach the frequency through first-order lags
    // (the varactor gates' return to their bias, and the AAC), as the osc_step bench reads
    // them at the corner. A negative share overshoots and comes back.
    parameter real share1 = 0.0;
    parameter real tau1 = 10e-9 from (0:inf);
    parameter real share2 = 0.0;
    parameter real tau2 = 100e-9 from (0:inf);

    parameter real f0 = 4.0e9;
    parameter real ndiv = 32;
    parameter real vdd = 1.8;
    parameter real sharp = 40;

    real a, b, v, x, xlo, xhi, f, on, theta;

    analog function real share;
        input x, p1, p2, p3, p4;
        real x, p1, p2, p3, p4;
        share = x * (p1 + x * (p2 + x * (p3 + x * p4)));
    endfunction

    analog function real slope;
        input x, p1, p2, p3, p4;
        real x, p1, p2, p3, p4;
        slope = p1 + x * (2 * p2 + x * (3 * p3 + x * 4 * p4));
    endfunction

    analog function real level;
        input v, vdd;
        real v, vdd;
        level = 0.5 * (1 + tanh(40 * (v / vdd - 0.5)));
    endfunction

    analog begin
        // bank
        a = a0 + d0 * level(V(b0), vdd) + d1 * level(V(b1), vdd) + d2 * level(V(b2), vdd)
            + d3 * level(V(b3), vdd) + d4 * level(V(b4), vdd);

        // vctrl through the lags, 1 S and tau F at each internal node
        I(lagged1) <+ V(lagged1) - V(vctrl) + ddt(tau1 * V(lagged1));
        I(lagged2) <+ V(lagged2) - V(vctrl) + ddt(tau2 * V(lagged2));
        v = V(vctrl) - share1 * (V(vctrl) - V(lagged1)) - share2 * (V(vctrl) - V(lagged2));

        // varactor
        x = v - vc;
        xlo = vlo - vc;
        xhi = vhi - vc;
        if (x < xlo)
            b = share(xlo, p1, p2, p3, p4) + slope(xlo, p1, p2, p3, p4) * (x - xlo);
        else if (x > xhi)
            b = share(xhi, p1, p2, p3, p4) + slope(xhi, p1, p2, p3, p4) * (x - xhi);
        else
            b = share(x, p1, p2, p3, p4);
        f = 1e9 / sqrt(max(a + b, 1e-3));

        // The phase is kept as its deviation from f0, in feedback cycles, so the node stays
        // small and the simulator's relative tolerance does not loosen it. While run is low
        // the divider is held: the deviation is cleared and trun (in ns) follows time.
        on = level(V(run), vdd);
        I(dphase) <+ ddt(V(dphase)) - on * (f - f0) / ndiv + (1 - on) * 1e6 * V(dphase) + 1e-12 * V(dphase);
        I(trun) <+ ddt(V(trun)) + (1 - on) * 1e6 * (V(trun) - $abstime * 1e9) + 1e-12 * V(trun);

        // fb rises where the divided phase passes a whole cycle
        theta = f0 * ($abstime - V(trun) * 1e-9) / ndiv + V(dphase);
        V(fb) <+ on * 0.5 * vdd * (1 + tanh(sharp * sin(2 * `M_PI * theta)));
    end
endmodule
