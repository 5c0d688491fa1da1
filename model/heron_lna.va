// Behavioural model of heron_lna from rf_in to rf_out, one parameter set for each corner

`include "disciplines.vams"
`include "constants.vams"

module heron_lna(rf_in, rf_out);
    inout rf_in, rf_out;
    electrical rf_in, rf_out;
    electrical stage, pole, slope;

    // bias code
    (* type="instance" *) parameter real code = 16 from [0:31];

    // ports
    (* type="instance" *) parameter real rin = 50 from (0:inf);
    (* type="instance" *) parameter real rout = 1 from (0:inf);

    // voltage gain from rf_in in dB, a cubic in (code - 16)/16
    (* type="instance" *) parameter real gain0 = 20;
    (* type="instance" *) parameter real gain1 = 0;
    (* type="instance" *) parameter real gain2 = 0;
    (* type="instance" *) parameter real gain3 = 0;

    // pole pair, natural frequency and quality factor, cubics in (code - 16)/16
    (* type="instance" *) parameter real fpole0 = 3e9 from (0:inf);
    (* type="instance" *) parameter real fpole1 = 0;
    (* type="instance" *) parameter real fpole2 = 0;
    (* type="instance" *) parameter real fpole3 = 0;
    (* type="instance" *) parameter real qpole0 = 0.7 from (0:inf);
    (* type="instance" *) parameter real qpole1 = 0;
    (* type="instance" *) parameter real qpole2 = 0;
    (* type="instance" *) parameter real qpole3 = 0;

    // cubic term a3 = a1 c3 (positive compresses) and the level where the output saturates, at rf_in
    (* type="instance" *) parameter real c3 = 0;
    (* type="instance" *) parameter real vsat = 1 from (0:inf);

    // white noise density ahead of the poles
    (* type="instance" *) parameter real noise = 0 from [0:inf);

    real u, a1, fpole, qpole, w0, k, x;

    analog begin
        u = (code - 16) / 16;
        a1 = pow(10, (gain0 + u * (gain1 + u * (gain2 + u * gain3))) / 20);
        fpole = fpole0 + u * (fpole1 + u * (fpole2 + u * fpole3));
        qpole = qpole0 + u * (qpole1 + u * (qpole2 + u * qpole3));
        w0 = `M_TWO_PI * fpole;

        // The inner cubic is chosen so that the whole curve has exactly c3 at small signal.
        k = 1 / (3 * vsat * vsat) - c3;

        // input resistance
        I(rf_in) <+ V(rf_in) / rin;

        // gain, cubic term and saturation
        x = V(rf_in);
        I(stage) <+ V(stage) - a1 * vsat * tanh((x + k * x * x * x) / vsat);
        I(stage) <+ white_noise(noise * noise, "output");

        // pole pair: pole'' / w0^2 + pole' / (q w0) + pole = stage
        I(slope) <+ V(slope) - ddt(V(pole)) / w0;
        I(pole) <+ V(pole) + V(slope) / qpole + ddt(V(slope)) / w0 - V(stage);

        // output
        I(rf_out) <+ (V(rf_out) - V(pole)) / rout;
    end
endmodule
