// Behavioural model of the Dewal low-noise amplifier at 4 GHz, fitted per corner.

`include "constants.vams"
`include "disciplines.vams"

module dewal_lna(rfin, rfout, lowg, gnd);
    inout rfin, rfout, lowg, gnd;
    electrical rfin, rfout, lowg, gnd;
    electrical d2;
    electrical i_lin_hi, i_lin_lo, i_lout_hi, i_lout_lo, i_lob;  // inductor currents, 1 V per A

    // INPUT STAGE, HIGH RANGE
    parameter real gin_hi = 0.0;                   // S
    parameter real cin_hi = 0.0 from [0:inf);      // F
    parameter real lin_hi = 0.0 from [0:inf);      // H, 0 for none
    parameter real g1_hi = 0.0;                    // S
    parameter real g3_hi = 0.0;                    // A/V^3
    parameter real gout_hi = 0.0;
    parameter real cout_hi = 0.0 from [0:inf);
    parameter real lout_hi = 0.0 from [0:inf);
    parameter real in2_hi = 0.0 from [0:inf);      // A^2/Hz

    // INPUT STAGE, LOW RANGE
    parameter real gin_lo = 0.0;
    parameter real cin_lo = 0.0 from [0:inf);
    parameter real lin_lo = 0.0 from [0:inf);
    parameter real g1_lo = 0.0;
    parameter real g3_lo = 0.0;
    parameter real gout_lo = 0.0;
    parameter real cout_lo = 0.0 from [0:inf);
    parameter real lout_lo = 0.0 from [0:inf);
    parameter real in2_lo = 0.0 from [0:inf);

    // BUFFER
    parameter real gbuf = 0.0;
    parameter real gob = 0.0;
    parameter real cob = 0.0 from [0:inf);
    parameter real lob = 0.0 from [0:inf);

    // RANGE SELECTION
    parameter real vth = 0.6;                      // V
    parameter real vsmooth = 0.05 from (0:inf);    // V

    real w_hi, w_lo;
    real v, vd2, vout;
    real gin, cin, gout, cout, g1, g3, in2;

    analog begin
        w_lo = 0.5*(1.0 + tanh((V(lowg, gnd) - vth)/vsmooth));
        w_hi = 1.0 - w_lo;

        v = V(rfin, gnd);
        vd2 = V(d2, gnd);
        vout = V(rfout, gnd);

        gin = w_hi*gin_hi + w_lo*gin_lo;
        cin = w_hi*cin_hi + w_lo*cin_lo;
        g1 = w_hi*g1_hi + w_lo*g1_lo;
        g3 = w_hi*g3_hi + w_lo*g3_lo;
        gout = w_hi*gout_hi + w_lo*gout_lo;
        cout = w_hi*cout_hi + w_lo*cout_lo;
        in2 = w_hi*in2_hi + w_lo*in2_lo;

        // INPUT ADMITTANCE AND NOISE
        I(rfin, gnd) <+ gin*v + ddt(cin*v) + w_hi*V(i_lin_hi) + w_lo*V(i_lin_lo);
        I(rfin, gnd) <+ white_noise(in2, "input");

        // TRANSCONDUCTANCE INTO D2
        I(gnd, d2) <+ g1*v - g3*v*v*v;

        // OUTPUT ADMITTANCE AT D2
        I(d2, gnd) <+ gout*vd2 + ddt(cout*vd2) + w_hi*V(i_lout_hi) + w_lo*V(i_lout_lo);

        // BUFFER
        I(gnd, rfout) <+ gbuf*vd2;
        I(rfout, gnd) <+ gob*vout + ddt(cob*vout) + V(i_lob);

        // INDUCTOR BRANCHES
        // Each range's inductor is driven by its weight, and its current decays through 1 ohm
        // while the other range is selected. Two ideal inductors in parallel would otherwise
        // leave the operating point singular. A zero inductance holds its current at zero.
        if (lin_hi > 0)
            I(i_lin_hi) <+ ddt(lin_hi*V(i_lin_hi)) + w_lo*V(i_lin_hi) - w_hi*v;
        else
            I(i_lin_hi) <+ V(i_lin_hi);

        if (lin_lo > 0)
            I(i_lin_lo) <+ ddt(lin_lo*V(i_lin_lo)) + w_hi*V(i_lin_lo) - w_lo*v;
        else
            I(i_lin_lo) <+ V(i_lin_lo);

        if (lout_hi > 0)
            I(i_lout_hi) <+ ddt(lout_hi*V(i_lout_hi)) + w_lo*V(i_lout_hi) - w_hi*vd2;
        else
            I(i_lout_hi) <+ V(i_lout_hi);

        if (lout_lo > 0)
            I(i_lout_lo) <+ ddt(lout_lo*V(i_lout_lo)) + w_hi*V(i_lout_lo) - w_lo*vd2;
        else
            I(i_lout_lo) <+ V(i_lout_lo);

        if (lob > 0)
            I(i_lob) <+ ddt(lob*V(i_lob)) - vout;
        else
            I(i_lob) <+ V(i_lob);
    end
endmodule
