// ---------------------------------------------------------------------------
// wakefd.va               macromodel of ota and bias together
// ---------------------------------------------------------------------------
// Ports follow the amplifier part of the top: the bias block and the drawn
// core, with the sensor inputs senp and senn as pins of their own so that a
// loop-gain probe can break the common-mode loop between outputs and sensors.
// Every parameter is fitted at one corner by model/fit.py.

`include "disciplines.vams"
`include "constants.vams"

module wakefd_amp(vdd, vss, iref, vcm, sump, sumn, outp, outn, senp, senn);
    inout vdd, vss, iref, vcm, sump, sumn, outp, outn, senp, senn;
    electrical vdd, vss, iref, vcm, sump, sumn, outp, outn, senp, senn;
    electrical dm, cm;

    // differential path
    parameter real gm    = 2.0e-3  from (0:inf);   // input pair transconductance (S)
    parameter real islew = 0.3e-3  from (0:inf);   // largest differential output current (A)
    parameter real rout  = 1.0e6   from (0:inf);   // output resistance per side (Ohm)
    parameter real cout  = 0.4e-12 from [0:inf);   // output capacitance per side (F)
    parameter real cin   = 0.3e-12 from [0:inf);   // input capacitance per side (F)
    parameter real fp2   = 500e6   from (0:inf);   // second pole (Hz)

    // common-mode loop
    parameter real gcm   = 1.2e-3  from (0:inf);   // common-mode transconductance per side (S)
    parameter real icmup = 0.6e-3  from (0:inf);   // largest charging current per side (A)
    parameter real icmdn = 0.6e-3  from (0:inf);   // largest discharging current per side (A)
    parameter real fpcm  = 1e9     from (0:inf);   // pole of the common-mode path (Hz)
    parameter real e0    = 0.0;                    // output common-mode error at zero swing (V)
    parameter real k2    = 0.0;                    // error rise with swing squared (1/V)

    // swing, supply and reference
    parameter real vomax = 3.0     from (-inf:inf); // highest output level (V)
    parameter real vomin = 0.3     from (-inf:inf); // lowest output level (V)
    parameter real vedge = 0.05    from (0:inf);   // softness of the swing limits (V)
    parameter real ibal  = 0.7e-3  from [0:inf);   // current an output takes past its swing limits (A)
    parameter real idd   = 5e-3    from [0:inf);   // supply current (A)
    parameter real riref = 50e3    from (0:inf);   // reference pin resistance to vss (Ohm)

    // internal nodes run at 1 mS
    localparam real gnode = 1e-3;

    real vod, vid, err, idiff, icm, limit;
    real roomp, roomn, floorp, floorn, sourcep, sourcen;

    analog begin
        vid = V(sump, sumn);
        vod = V(outp, outn);

        // input capacitance
        I(sump, vss) <+ cin * ddt(V(sump, vss));
        I(sumn, vss) <+ cin * ddt(V(sumn, vss));

        // second pole
        I(dm, vss) <+ gnode * (V(dm, vss) - vid);
        I(dm, vss) <+ gnode / (`M_TWO_PI * fp2) * ddt(V(dm, vss));

        // tanh-limited differential current
        idiff = islew * tanh(gm * V(dm, vss) / islew);

        // common-mode error, with its own pole
        err = 0.5 * (V(senp, vss) + V(senn, vss)) - V(vcm, vss) - e0 - k2 * vod * vod;
        I(cm, vss) <+ gnode * (V(cm, vss) - err);
        I(cm, vss) <+ gnode / (`M_TWO_PI * fpcm) * ddt(V(cm, vss));

        // tanh-limited common-mode current, pulling down when positive
        limit = (V(cm, vss) > 0) ? icmdn : icmup;
        icm = limit * tanh(gcm * V(cm, vss) / limit);

        // current into each output, cut off past its swing limits
        roomp = 1 / (1 + limexp((V(outp, vss) - vomax) / vedge));
        roomn = 1 / (1 + limexp((V(outn, vss) - vomax) / vedge));
        floorp = 1 / (1 + limexp((vomin - V(outp, vss)) / vedge));
        floorn = 1 / (1 + limexp((vomin - V(outn, vss)) / vedge));
        sourcep = 0.5 * idiff - icm;
        sourcen = -0.5 * idiff - icm;
        sourcep = (ibal + 0.5 * sourcep) * roomp - (ibal - 0.5 * sourcep) * floorp;
        sourcen = (ibal + 0.5 * sourcen) * roomn - (ibal - 0.5 * sourcen) * floorn;

        // outputs
        I(outp, vss) <+ -sourcep + V(outp, vcm) / rout + cout * ddt(V(outp, vss));
        I(outn, vss) <+ -sourcen + V(outn, vcm) / rout + cout * ddt(V(outn, vss));

        // supply and reference
        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss) / riref;
    end
endmodule
