`include "constants.vams"
`include "disciplines.vams"

module gm_slice_va(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical lag;

    (*type="instance"*) parameter real gm = 50e-6 from [0:inf);
    (*type="instance"*) parameter real g3 = 0;
    (*type="instance"*) parameter real tau = 0 from [0:inf);
    (*type="instance"*) parameter real ro = 10e6 from (0:inf);
    (*type="instance"*) parameter real cin = 0 from [0:inf);
    (*type="instance"*) parameter real cout = 0 from [0:inf);
    parameter real vcm = 0.32;
    parameter real gcm = 1e-3 from (0:inf);

    real v, current, common;

    analog begin
        // input capacitance, each side to ground
        I(inp) <+ cin*ddt(V(inp));
        I(inn) <+ cin*ddt(V(inn));

        // excess phase of the slice as one pole: v lags the differential input
        I(lag) <+ V(lag) - V(inp, inn) + tau*ddt(V(lag));
        v = V(lag);

        // differential output current, half into each side
        current = gm*v - g3*v*v*v;
        I(outp) <+ -current/2;
        I(outn) <+ current/2;

        // output resistance between the sides, capacitance of each side
        I(outp, outn) <+ V(outp, outn)/ro;
        I(outp) <+ cout*ddt(V(outp));
        I(outn) <+ cout*ddt(V(outn));

        // common-mode hold in place of the cmfb, invisible to a differential signal
        common = (V(outp) + V(outn))/2;
        I(outp) <+ gcm*(common - vcm);
        I(outn) <+ gcm*(common - vcm);
    end
endmodule
