// ----------------------------------------------------------------------------
// vco_divider.va  Phase-domain VCO and divide-by-32 of one band
// ----------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

module vco_divider(vctrl, div_out, vdd, vss);
    inout vctrl, div_out, vdd, vss;
    electrical vctrl, div_out, vdd, vss;
    electrical drift;

    // ---- band: f = c0 + c1 x + c2 x^2 + c3 x^3, x = vctrl - v0 -------------
    parameter real v0   = 0.6;
    parameter real vmin = 0.15;
    parameter real vmax = 1.05;
    parameter real c0   = 4.8e9;
    parameter real c1   = 0.0;
    parameter real c2   = 0.0;
    parameter real c3   = 0.0;

    // ---- divider and output ------------------------------------------------
    parameter integer ratio     = 32;
    parameter real    f_nominal = 4.8e9 from (0:inf);
    parameter real    phase0    = 0.0;
    parameter real    delay     = 0.0 from [0:inf);
    parameter real    rise_time = 50e-12 from (0:inf);
    parameter real    rout      = 1.2e3 from (0:inf);

    // ---- load on vctrl -----------------------------------------------------
    parameter real cvar = 0.0 from [0:inf);

    real x, f, phase, k, level, cycle, since, until, window;

    analog begin
        // frequency, held at its end value outside the fitted span
        x = min(max(V(vctrl, vss), vmin), vmax) - v0;
        f = c0 + x * (c1 + x * (c2 + x * c3));

        // VCO phase in cycles: a ramp at f_nominal plus the integrated drift.
        // The drift node would be singular in the operating point, so it is
        // tied to zero there ($abstime is zero only in that solution).
        if ($abstime > 0.0)
            I(drift) <+ 1e-12 * (ddt(V(drift)) - (f - f_nominal));
        else
            I(drift) <+ 1e-12 * (ddt(V(drift)) + V(drift));
        phase = phase0 + f_nominal * $abstime + V(drift);

        // div_out rises when the phase, less the chain delay, reaches a
        // multiple of the ratio
        cycle = (phase - f * delay) / ratio;
        k = ln(4.0) * ratio / (`M_TWO_PI * f_nominal * rise_time);
        level = 0.5 * V(vdd, vss) * (1.0 + tanh(k * sin(`M_TWO_PI * cycle)));
        I(div_out, vss) <+ (V(div_out, vss) - level) / rout;

        // Time steps are bounded near each rising edge and made to land just
        // before the next one, because a long step across an edge moves it.
        since = (cycle - floor(cycle)) * ratio / f_nominal;
        until = ratio / f_nominal - since;
        window = 3.0 * rise_time;
        if (since < window || until < window)
            $bound_step(rise_time / 8.0);
        else
            $bound_step(until - window + rise_time / 8.0);

        // varactors
        I(vctrl, vss) <+ ddt(cvar * V(vctrl, vss));
    end
endmodule
