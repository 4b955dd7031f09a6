// ============================================================================
// kgf_gm.va : behavioural model of one Gm-C core
// ============================================================================
// Continuous-time only, so OpenVAF compiles it correctly.

`include "disciplines.vams"

module kgf_gm(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;

    // ---- fitted at one corner, code and temperature
    parameter real g    = 55e-6  from (0:inf);     // S, current into a floating load per differential volt
    parameter real g3   = 0.0;                     // A/V^3, cubic term of that current
    parameter real go   = 1e-6   from [0:inf);     // S, between outp and outn
    parameter real cin  = 50e-15 from [0:inf);     // F, each input to ground
    parameter real cout = 50e-15 from [0:inf);     // F, each output to ground
    parameter real gcm  = 100e-6 from (0:inf);     // S, common-mode feedback stand-in

    real vd, id, vcm_out;

    analog begin
        vd = V(inp, inn);
        id = g * vd + g3 * vd * vd * vd;
        vcm_out = (V(outp) + V(outn)) / 2;

        // differential output current and loss
        I(outp) <+ -id;
        I(outn) <+ id;
        I(outp, outn) <+ go * V(outp, outn);

        // output common mode held at vcm
        I(outp) <+ gcm * (vcm_out - V(vcm));
        I(outn) <+ gcm * (vcm_out - V(vcm));

        // input and output capacitance per side
        I(inp) <+ cin * ddt(V(inp));
        I(inn) <+ cin * ddt(V(inn));
        I(outp) <+ cout * ddt(V(outp));
        I(outn) <+ cout * ddt(V(outn));
    end
endmodule
