// upmix behavioural model: IF port to quad drains, LO at the quad gates
`include "disciplines.vams"

module upmix_va(ifp, ifn, logp, logn, mode, rfp, rfn, vdd, vss);
    inout ifp, ifn, logp, logn, mode, rfp, rfn, vdd, vss;
    electrical ifp, ifn, logp, logn, mode, rfp, rfn, vdd, vss;

    // IF port
    parameter real rin = 100 from (0:inf);

    // transconductance from the IF port voltage to the differential output current
    parameter real g1_high = 0;
    parameter real g3_high = 0;
    parameter real g1_low = 0;
    parameter real g3_low = 0;

    // LO switching
    parameter real vsw = 0.1 from (0:inf);
    parameter real clo = 0 from [0:inf);

    // quad drains, each side
    parameter real cout = 0 from [0:inf);
    parameter real gout_high = 0 from [0:inf);
    parameter real gout_low = 0 from [0:inf);

    // The mode pin is read through a 50 mV wide tanh so that a mode change stays continuous.
    parameter real mode_width = 0.05 from (0:inf);

    real v, vlo, high, g1, g3, gout, current;

    analog begin
        v = V(ifp, ifn);
        vlo = V(logp, logn);

        // mode
        high = 0.5 * (1.0 + tanh((V(mode, vss) - 0.5 * V(vdd, vss)) / mode_width));
        g1 = g1_low + high * (g1_high - g1_low);
        g3 = g3_low + high * (g3_high - g3_low);
        gout = gout_low + high * (gout_high - gout_low);

        // mixing
        current = (g1 * v + g3 * v * v * v) * tanh(vlo / vsw);

        // IF port, half of rin on each side
        I(ifp, vss) <+ V(ifp, vss) / (0.5 * rin);
        I(ifn, vss) <+ V(ifn, vss) / (0.5 * rin);

        // quad gates
        I(logp, vss) <+ clo * ddt(V(logp, vss));
        I(logn, vss) <+ clo * ddt(V(logn, vss));

        // outputs
        I(rfp, vss) <+ 0.5 * current + cout * ddt(V(rfp, vss));
        I(rfn, vss) <+ -0.5 * current + cout * ddt(V(rfn, vss));
        I(rfp, vdd) <+ gout * V(rfp, vdd);
        I(rfn, vdd) <+ gout * V(rfn, vdd);
    end
endmodule
