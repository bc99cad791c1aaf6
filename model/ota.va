`include "disciplines.vams"

module ota_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    parameter real g = 200e-6 from (0:inf);     // S
    parameter real g3 = 0;                      // A/V^3
    parameter real tau = 0;                     // s, positive for a lead
    parameter real gout = 0 from [0:inf);       // S per side
    parameter real cin = 0 from [0:inf);        // F per side
    parameter real cout = 0 from [0:inf);       // F per side
    parameter real vcm = 0.6;                   // V

    // The common-mode loop is not modelled. gcm only sets the output level, and no
    // differential figure depends on it.
    parameter real gcm = 200e-6 from (0:inf);

    real vd, io, outcm;

    analog begin
        vd = V(inp, inn);
        outcm = (V(outp) + V(outn)) / 2;

        // transconductance, leaving at outp and returning at outn
        io = g * (vd + tau * ddt(vd)) + g3 * vd * vd * vd;
        I(outn, outp) <+ io;

        // output conductance across the pair, common mode held at vcm
        I(outp, outn) <+ gout / 2 * V(outp, outn);
        I(outp) <+ gcm * (outcm - vcm);
        I(outn) <+ gcm * (outcm - vcm);

        // capacitance per side
        I(inp) <+ cin * ddt(V(inp));
        I(inn) <+ cin * ddt(V(inn));
        I(outp) <+ cout * ddt(V(outp));
        I(outn) <+ cout * ddt(V(outn));
    end
endmodule
