// Emmol core behavioural model

`include "constants.vams"
`include "disciplines.vams"

module emmol_core(g, s, d);
    inout g, s, d;
    electrical g, s, d;
    electrical gi;

    // input, series gate resistance into the total gate-source capacitance
    parameter real ct = 0.8e-12 from (0:inf);
    parameter real rg = 5.0 from (0:inf);

    // transconductance with its cubic term, on the voltage across ct
    parameter real gm1 = 14e-3 from (0:inf);
    parameter real gm3 = 0.0;

    // input-referred white noise voltage on the voltage across ct, V/sqrt(Hz)
    parameter real en = 0.0 from [0:inf);

    // drain output capacitance and conductance, no current at the fitted drain-source voltage
    parameter real cout = 0.1e-12 from [0:inf);
    parameter real gout = 0.0 from [0:inf);
    parameter real vds0 = 0.0;

    real vgs;

    analog begin
        // input impedance
        // rg is noiseless, because en carries the whole noise of the core
        I(g, gi) <+ V(g, gi) / rg;
        I(gi, s) <+ ct * ddt(V(gi, s));

        // drain current
        vgs = V(gi, s);
        I(d, s) <+ gm1 * vgs + gm3 * vgs * vgs * vgs;

        // input-referred noise, injected at the drain like channel noise
        // A source in series with the gate would see the input network's voltage gain and read about
        // 1.3 dB high, because the source inductor feeds drain noise back and halves it at match.
        I(d, s) <+ white_noise(gm1 * gm1 * en * en, "core");

        // output admittance
        I(d, s) <+ gout * (V(d, s) - vds0) + cout * ddt(V(d, s));
    end
endmodule
