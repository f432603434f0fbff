// ------------------------------------------------------------------
// slope_buffer.va   behavioural model of the slope-buffer amplifier
// ------------------------------------------------------------------
// Every parameter comes from a block simulation at the corner of use
// (benches/model.py). The defaults are round numbers only, so that the
// module compiles and runs without them.

`include "constants.vams"
`include "disciplines.vams"

module slope_buffer(VDD, VSS, DVDD, EN, INP, INN, OUT);
    inout VDD, VSS, DVDD, EN, INP, INN, OUT;
    electrical VDD, VSS, DVDD, EN, INP, INN, OUT;
    electrical n1a, n1b, fa, fb, m, x, c, s;

    // ------------------------------------------------------------------
    // Enable and power-down
    // ------------------------------------------------------------------
    parameter real enshare = 0.46   from (0:1);      // EN threshold, share of DVDD
    parameter real dvddmin = 0.8    from (0:inf);    // DVDD below which the amplifier stays off
    parameter real enwidth = 0.01   from (0:inf);    // width of both thresholds
    parameter real tauen   = 50e-9  from (0:inf);    // time constant of the enable state
    parameter real ioff    = 1e-9   from [0:inf);    // supply current in power-down
    parameter real goff    = 1e-9   from [0:inf);    // OUT to vout0, on or off

    // ------------------------------------------------------------------
    // Input pair and Lee load
    // ------------------------------------------------------------------
    parameter real itail  = 20e-6  from (0:inf);   // pair tail current
    parameter real gm1    = 60e-6  from (0:inf);   // pair gm, per side
    parameter real g1dm   = 3e-6;                  // Lee node, differential (diode - cross)
    parameter real g1cm   = 60e-6  from (0:inf);   // Lee node, common mode (diode + cross)
    parameter real v1     = 1.2    from (0:inf);   // Lee node below VDD at balance
    parameter real c1     = 0.3e-12 from (0:inf);  // Lee node to VDD

    // ------------------------------------------------------------------
    // Followers
    // ------------------------------------------------------------------
    parameter real af     = 0.9    from (0:inf);   // small-signal gain
    parameter real vf     = 0.8;                   // N1A minus FA at balance
    parameter real ff     = 300e6  from (0:inf);   // pole

    // ------------------------------------------------------------------
    // Second stage
    // ------------------------------------------------------------------
    parameter real i2     = 40e-6  from (0:inf);   // tail current
    parameter real gm2    = 200e-6 from (0:inf);   // gm into X, mirror included
    parameter real fm     = 50e6   from (0:inf);   // mirror pole
    parameter real gx     = 2e-6   from (0:inf);   // X node conductance
    parameter real vx0    = 3.4;                   // X above VSS where the stage alone sits
    parameter real cx     = 0.2e-12 from (0:inf);  // X node to VSS
    parameter real dxhigh = 0.01   from [0:inf);   // upper limit of X, below VDD, IN at VDD
    parameter real dxlow  = 1.5    from [0:inf);   // lower limit of X, above VSS, IN at VSS
    parameter real vsoft  = 0.05   from (0:inf);   // knee width of both X limits
    parameter real glimit = 1e-3   from (0:inf);   // conductance past either X limit

    // ------------------------------------------------------------------
    // Miller compensation
    // ------------------------------------------------------------------
    parameter real cc     = 1.9e-12 from (0:inf);
    parameter real rz     = 1e3    from (0:inf);

    // ------------------------------------------------------------------
    // Class-AB output and supply
    // ------------------------------------------------------------------
    parameter real vs0    = 0.86;                  // X minus OUT with no output current
    parameter real iqo    = 300e-6 from (0:inf);   // output device current at rest
    parameter real vovn   = 0.2    from (0:inf);   // source side overdrive scale
    parameter real vovp   = 0.2    from (0:inf);   // sink side overdrive scale
    parameter real goo    = 50e-6  from [0:inf);   // output conductance beyond the followers
    parameter real cout   = 0.2e-12 from [0:inf);  // OUT node to VSS
    parameter real iq     = 0.43e-3 from (0:inf);  // supply current at rest
    parameter real vout0  = 2.5;                   // OUT above VSS where goo carries nothing

    // ------------------------------------------------------------------
    // Output limits
    // ------------------------------------------------------------------
    parameter real k21        = 5e-3 from (0:inf);   // M21 square law with X at its upper limit
    parameter real vt21       = 0.8;                 // M21 threshold, the same
    parameter real k22        = 3e-3 from (0:inf);   // M22 square law with X at its lower limit
    parameter real vt22       = 0.9;                 // M22 threshold, the same
    parameter real isc_source = 5e-3 from (0:inf);   // current limit, OUT shorted to VSS
    parameter real isc_sink   = 5e-3 from (0:inf);   // current limit, OUT shorted to VDD

    real target, state;
    real vid, ipair, va, vb, vcm;
    real vd2, istage, xrest, xhigh, xlow;
    real u, znmax, zpmax, zn, zp, isource, isink;

    // softplus: z above zero, an exponential tail below, knee width wide
    analog function real knee;
        input z, width;
        real z, width;
        knee = max(z, 0) + width * ln(1 + exp(-abs(z) / width));
    endfunction

    // a current held below its limit, with a soft knee
    analog function real limited;
        input i, limit;
        real i, limit;
        limited = i / pow(1 + pow(i / limit, 4), 0.25);
    endfunction

    analog begin
        // enable: on with EN above a share of DVDD and DVDD itself present;
        // the state follows with the time constant tauen, unit conductance
        // on node s, and every current of the amplifier scales with it
        target = 0.5 * (1 + tanh((V(EN, VSS) - enshare * V(DVDD, VSS)) / enwidth))
               * 0.5 * (1 + tanh((V(DVDD, VSS) - dvddmin) / enwidth));
        I(s, VSS) <+ V(s, VSS) - target;
        I(s, VSS) <+ tauen * ddt(V(s, VSS));
        state = V(s, VSS);

        // pair: tanh of the differential input, slope gm1 at balance
        vid   = V(INP, INN);
        ipair = 0.5 * state * itail * tanh(gm1 * vid / itail);
        I(n1a, VSS) <+ 0.5 * state * itail + ipair;
        I(n1b, VSS) <+ 0.5 * state * itail - ipair;

        // Lee load: g1dm for the difference, g1cm for the sum
        va  = V(VDD, n1a);
        vb  = V(VDD, n1b);
        vcm = 0.5 * (va + vb);
        I(VDD, n1a) <+ 0.5 * state * itail + 0.5 * g1dm * (va - vb) + g1cm * (vcm - v1);
        I(VDD, n1b) <+ 0.5 * state * itail - 0.5 * g1dm * (va - vb) + g1cm * (vcm - v1);
        I(VDD, n1a) <+ c1 * ddt(va);
        I(VDD, n1b) <+ c1 * ddt(vb);

        // followers: gain af and one pole, unit conductance
        I(fa, VSS) <+ V(fa, VSS) - (V(VDD, VSS) - v1 - vf - af * (va - v1));
        I(fa, VSS) <+ ddt(V(fa, VSS)) / (`M_TWO_PI * ff);
        I(fb, VSS) <+ V(fb, VSS) - (V(VDD, VSS) - v1 - vf - af * (vb - v1));
        I(fb, VSS) <+ ddt(V(fb, VSS)) / (`M_TWO_PI * ff);

        // second stage: the FA side pulls X down; half the current comes
        // through the mirror, whose pole node m holds 100 kV per ampere
        vd2    = V(fa, fb);
        istage = state * i2 * tanh(gm2 * vd2 / i2);
        I(m, VSS) <+ V(m, VSS) - 1e5 * istage;
        I(m, VSS) <+ ddt(V(m, VSS)) / (`M_TWO_PI * fm);
        I(x, VSS) <+ 0.5 * istage + 0.5e-5 * V(m, VSS);

        // X node: gx to vx0 while on; in power-down X rests where the
        // output would be balanced with OUT at vout0
        xrest = state * vx0 + (1 - state) * (vout0 + vs0);
        I(x, VSS) <+ gx * (V(x, VSS) - xrest) + cx * ddt(V(x, VSS));

        // X limits: mirror near VDD, pair near VSS; each knee is placed so
        // that the clamp carries the whole of i2 at the limit
        xhigh = knee(V(x, VDD) + dxhigh + i2 / glimit, vsoft);
        xlow  = knee(V(VSS, x) + dxlow + i2 / glimit, vsoft);
        I(x, VSS) <+ glimit * (xhigh - xlow);

        // Miller capacitor with its series resistor, from X to N1A
        I(x, c)   <+ V(x, c) / rz;
        I(c, n1a) <+ cc * ddt(V(c, n1a));

        // output: source and sink followers of square law about vs0, each
        // overdrive (in units of its rest value) no larger than that of
        // M21 with X at its upper limit and of M22 with X at its lower
        // limit, where GP sits at VSS or just above it
        u       = V(x, OUT) - vs0;
        znmax   = sqrt(k21 / iqo) * (V(VDD, OUT) - dxhigh - vt21);
        zpmax   = sqrt(k22 / iqo) * (V(OUT, VSS) - vt22);
        zn      = knee(znmax - knee(znmax - 1 - u / vovn, 0.02), 0.02);
        zp      = knee(zpmax - knee(zpmax - 1 + u / vovp, 0.02), 0.02);
        isource = state * limited(iqo * zn * zn, isc_source);
        isink   = state * limited(iqo * zp * zp, isc_sink);

        I(VDD, OUT) <+ isource;
        I(OUT, VSS) <+ isink;

        // goo comes from the followers while both conduct, so it fades as
        // either turns off; the bound then holds the whole current. goff
        // alone is left in power-down
        I(OUT, VSS) <+ (state * goo * zn * zp + goff) * (V(OUT, VSS) - vout0)
                       + cout * ddt(V(OUT, VSS));

        // rest of the supply current, so that the total at rest is iq and
        // ioff in power-down
        I(VDD, VSS) <+ state * (iq - iqo - itail) + (1 - state) * ioff;
    end
endmodule
