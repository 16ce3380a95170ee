// Emmol core behavioural model

`include "constants.vams"
`include "disciplines.vams"

module emmol_core(g, s, d);
    inout g, s, d;
    electrical g, s, d;
    electrical gi, lag, cascode;

    // gate-source branch, a series resistance into the gate-source capacitance
    parameter real rg = 5.0 from (0:inf);
    parameter real ct = 0.8e-12 from (0:inf);

    // gate and source to ground
    parameter real ggb = 0.0;
    parameter real cgb = 0.0 from [0:inf);
    parameter real gsb = 0.0;
    parameter real csb = 0.0 from [0:inf);

    // M1's channel current, its lag behind the voltage across ct, and its response to the source voltage
    parameter real gm1 = 14e-3 from (0:inf);
    parameter real gm3 = 0.0;
    parameter real tau = 0.0 from [0:inf);
    parameter real gmb = 0.0 from [0:inf);

    // cascode node, with the gate's and the source's coupling into it and M2's lag to the drain
    parameter real cgx = 0.0 from [0:inf);
    parameter real csx = 0.0 from [0:inf);
    parameter real tcas = 0.0 from [0:inf);

    // drain to ground, to the source and to the gate, about the fitted drain-source voltage
    parameter real gdb = 0.0;
    parameter real cdb = 0.1e-12 from [0:inf);
    parameter real gds = 0.0 from [0:inf);
    parameter real cds = 0.0 from [0:inf);
    parameter real gdg = 0.0;
    parameter real cdg = 0.0 from [0:inf);
    parameter real vds0 = 0.0;

    // input-referred white noise voltage on the voltage across ct, V/sqrt(Hz)
    parameter real en = 0.0 from [0:inf);

    real vgs, channel, cascode_current, vd;

    analog begin
        // gate-source branch
        // rg is noiseless, because en carries the whole noise of the core
        I(g, gi) <+ V(g, gi) / rg;
        I(gi, s) <+ ct * ddt(V(gi, s));

        // gate and source to ground
        I(g) <+ ggb * V(g) + cgb * ddt(V(g));
        I(s) <+ gsb * V(s) + csb * ddt(V(s));

        // transconductance lag
        // The internal nodes have a conductance of 1 S to ground, so V(lag) follows V(gi, s) with the
        // time constant tau, and V(cascode) is the cascode's current in amperes.
        I(lag) <+ V(lag) - V(gi, s) + tau * ddt(V(lag));

        // channel current, from the cascode node out of the source
        vgs = V(lag);
        channel = gm1 * vgs + gm3 * vgs * vgs * vgs - gmb * V(s);
        I(s) <+ -channel;

        // cascode node
        // M2 holds it at AC ground and passes what is drawn from it to the drain after the lag tcas.
        I(g) <+ cgx * ddt(V(g));
        I(s) <+ csx * ddt(V(s));
        cascode_current = channel - cgx * ddt(V(g)) - csx * ddt(V(s));
        I(cascode) <+ V(cascode) - cascode_current + tcas * ddt(V(cascode));
        I(d) <+ V(cascode);

        // drain
        vd = V(d) - vds0;
        I(d) <+ gdb * vd + cdb * ddt(V(d));
        I(d, s) <+ gds * (vd - V(s)) + cds * ddt(V(d, s));
        I(d, g) <+ gdg * (vd - V(g)) + cdg * ddt(V(d, g));

        // input-referred noise, injected at the drain like channel noise
        // A source in series with the gate would see the input network's voltage gain and read about
        // 1.3 dB high, because the source inductor feeds drain noise back and halves it at match.
        I(d, s) <+ white_noise(gm1 * gm1 * en * en, "core");
    end
endmodule
