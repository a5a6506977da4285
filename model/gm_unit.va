// ----------------------------------------------------------------------------
// gm_unit.va  behavioural model of one gm_core transconductor
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module gm_unit(inp, inn, outp, outn, vcb, vcm, vss);
    inout inp, inn, outp, outn, vcb, vcm, vss;
    electrical inp, inn, outp, outn, vcb, vcm, vss;
    electrical lag;

    // gm(Vc) per half at 5 MHz, a polynomial in the composite gate drive
    // u = vcb - vc0 - kcm (vicm - vcm), which the input common mode moves
    parameter real vc0  = 0.75;
    parameter real gm0  = 130e-6;
    parameter real gm1  = 0.0;
    parameter real gm2  = 0.0;
    parameter real gm3  = 0.0;
    parameter real gm4  = 0.0;
    parameter real gmin = 1e-6 from (0:inf);
    parameter real kcm  = 1.0;

    // large signal and offset
    parameter real g3   = 0.0;
    parameter real vos  = 0.0;

    // excess phase: an all-pass of time constant tlag, or a zero of tlead
    parameter real tlag  = 0.0 from [0:inf);
    parameter real tlead = 0.0 from [0:inf);

    // per-side pin admittances
    parameter real go   = 2e-6  from [0:inf);
    parameter real cout = 0.45e-12 from [0:inf);
    parameter real gin  = 0.0   from [0:inf);
    parameter real cin  = 0.31e-12 from [0:inf);

    // output common mode held at vcm + ocm0 + acm (vicm - vcm) + ocm2 vd^2,
    // as the CMFB holds it
    parameter real ocm0 = 0.0;
    parameter real acm  = 0.0;
    parameter real ocm2 = 0.0;
    parameter real gcm  = 1e-3 from (0:inf);

    real vicm, u, gm, vd, vx, iside, vocm, vtarget;

    analog begin
        vicm = 0.5 * (V(inp, vss) + V(inn, vss));
        u  = V(vcb, vss) - vc0 - kcm * (vicm - V(vcm, vss));
        gm = gm0 + u * (gm1 + u * (gm2 + u * (gm3 + u * gm4)));
        if (gm < gmin)
            gm = gmin;

        // Input and its phase. The lag node obeys
        // V(lag) + tlag/2 ddt(V(lag)) = vd - tlag/2 ddt(vd) + tlead ddt(vd),
        // an all-pass for a lag and a zero for a lead. Its current is scaled
        // to 1 mS to keep the matrix even. A ddt() outside a contribution
        // stopped the filter's transient at its first step, so none is used.
        vd = V(inp, inn) - vos;
        I(lag, vss) <+ 1e-3 * (V(lag, vss) - vd + 0.5 * tlag * ddt(V(lag, vss) + vd) - tlead * ddt(vd));
        vx = V(lag, vss);

        // Output current of each side
        iside = 0.5 * (gm * vx + g3 * vx * vx * vx);
        vocm  = 0.5 * (V(outp, vss) + V(outn, vss));
        vtarget = V(vcm, vss) + ocm0 + acm * (vicm - V(vcm, vss)) + ocm2 * vd * vd;

        I(outp, vss) <+ -iside + go * (V(outp, vss) - vocm) + gcm * (vocm - vtarget) + cout * ddt(V(outp, vss));
        I(outn, vss) <+  iside + go * (V(outn, vss) - vocm) + gcm * (vocm - vtarget) + cout * ddt(V(outn, vss));

        // Inputs
        I(inp, vcm) <+ gin * V(inp, vcm);
        I(inn, vcm) <+ gin * V(inn, vcm);
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
    end
endmodule
