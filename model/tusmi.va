// ------------------------------------------------------------------------------
// tusmi.va    Behavioural model of the TUSMI current sink
// ------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module tusmi(iref, out, code0, code1, code2, range, vdd, vss);
    inout iref, out, code0, code1, code2, range, vdd, vss;
    electrical iref, out, code0, code1, code2, range, vdd, vss;
    electrical ny, ng;

    branch (iref, vss) reference;

    // ------------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------------
    parameter real iu       = 5e-6    from (0:inf);
    parameter real iref_nom = 20e-6   from (0:inf);
    parameter real go       = 2e-4    from [0:inf);
    parameter real vk       = 0.08    from (0:inf);
    parameter real mk       = 2.0     from (0:inf);
    parameter real vx       = 1.1;
    parameter real rx       = 20e3    from [0:inf);
    parameter real gmu      = 60e-6   from (0:inf);
    parameter real rf       = 5e6     from (0:inf);
    parameter real cg       = 40e-12  from [0:inf);
    parameter real cu       = 0.0;
    parameter real qu       = 0.0;
    parameter real sw       = 1.9e-23 from [0:inf);
    parameter real kf       = 2e-19   from [0:inf);
    parameter real af       = 1.0     from (0:inf);
    parameter real sws      = 0.0     from [0:inf);
    parameter real kfs      = 0.0     from [0:inf);
    parameter real afs      = 1.0     from (0:inf);
    parameter real svw      = 1e-15   from [0:inf);
    parameter real svf      = 1e-11   from [0:inf);
    parameter real afv      = 1.0     from (0:inf);
    parameter real idd      = 11e-6;
    parameter real vsmooth  = 0.02    from (0:inf);

    // low range, range high
    parameter real iu_low   = 2.5e-6  from (0:inf);
    parameter real gmu_low  = 30e-6   from (0:inf);
    parameter real sw_low   = 1e-23   from [0:inf);
    parameter real kf_low   = 1e-19   from [0:inf);
    parameter real af_low   = 1.0     from (0:inf);
    parameter real sws_low  = 0.0     from [0:inf);
    parameter real kfs_low  = 0.0     from [0:inf);
    parameter real afs_low  = 1.0     from (0:inf);

    // The output voltage is clipped at zero over this width, so that the knee
    // stays real and smooth when out is driven below vss.
    localparam real vclip   = 4e-3;

    // The gate-line deviation is set through this Norton resistance.
    localparam real rnorton = 1.0;

    real c0, c1, c2, n, low, unit_current, unit_gm, dv, vo, vpos, knee;

    analog begin
        // Reference pin
        V(reference) <+ vx + rx*(I(reference) - iref_nom);

        // Code bits
        c0 = 0.5*(1 + tanh((V(code0, vss) - V(vdd, vss)/2)/vsmooth));
        c1 = 0.5*(1 + tanh((V(code1, vss) - V(vdd, vss)/2)/vsmooth));
        c2 = 0.5*(1 + tanh((V(code2, vss) - V(vdd, vss)/2)/vsmooth));
        n  = 1 + c0 + 2*c1 + 4*c2;

        // Range, each unit's current and transconductance from G
        low          = 0.5*(1 + tanh((V(range, vss) - V(vdd, vss)/2)/vsmooth));
        unit_current = (1 - low)*iu + low*iu_low;
        unit_gm      = (1 - low)*gmu + low*gmu_low;

        // Gate line
        // The deviation is scaled by the range's own iu/gmu, so that the output
        // follows the reference as a mirror does in either range.
        dv = (I(reference) - iref_nom)*unit_current/(iref_nom*unit_gm);
        I(ny, vss) <+ (V(ny, vss) - dv)/rnorton;
        I(ny, vss) <+ white_noise(svw/(rnorton*rnorton), "gate_line");
        I(ny, vss) <+ flicker_noise(svf/(rnorton*rnorton), afv, "gate_line_flicker");
        I(ny, ng)  <+ V(ny, ng)/rf + white_noise(4*`P_K*$temperature/rf, "rf");

        // cg is the line at code 7. Each unit that is off sits in its linear
        // region and adds cu of channel to G. cg, cu and qu are fitted with
        // range low and serve both ranges.
        I(ng, vss) <+ ddt((cg + (8 - n)*cu)*V(ng, vss));

        // Each unit that turns on moves qu onto G, as its channel leaves the
        // linear region, and one that turns off takes it back.
        I(vss, ng) <+ ddt(qu*n);

        // Output array
        vo   = V(out, vss);
        vpos = 0.5*(vo + sqrt(vo*vo + vclip*vclip));
        knee = pow(tanh(pow(vpos/vk, mk)), 1/mk);
        I(out, vss) <+ n*(unit_current + unit_gm*V(ng, vss))*(1 + go*(vo - 1.0))*knee;
        I(out, vss) <+ white_noise((1 - low)*n/8*sw*knee*knee, "array");
        I(out, vss) <+ flicker_noise((1 - low)*n/8*kf*knee*knee, af, "array_flicker");
        I(out, vss) <+ white_noise(low*n/8*sw_low*knee*knee, "array_low");
        I(out, vss) <+ flicker_noise(low*n/8*kf_low*knee*knee, af_low, "array_low_flicker");

        // The cascode bias is shared, so its noise adds coherently over the
        // units that are on.
        I(out, vss) <+ white_noise((1 - low)*n*n/64*sws*knee*knee, "array_shared");
        I(out, vss) <+ flicker_noise((1 - low)*n*n/64*kfs*knee*knee, afs, "array_shared_flicker");
        I(out, vss) <+ white_noise(low*n*n/64*sws_low*knee*knee, "array_low_shared");
        I(out, vss) <+ flicker_noise(low*n*n/64*kfs_low*knee*knee, afs_low, "array_low_shared_flicker");

        // Supply
        I(vdd, vss) <+ idd;
    end
endmodule
