// Current mirror, behavioural

`include "constants.vams"
`include "disciplines.vams"

module mirror(ref, out, s, b);
    inout ref, out, s, b;
    electrical ref, out, s, b;

    // Device type: 1 for nfet, -1 for pfet
    parameter integer type = 1 from [-1:1] exclude 0;
    parameter real ratio = 4 from (0:inf);

    // Fitted to the extracted mirror_ds diode, 0.1 uA to 10 uA into ref at 27 C
    parameter real beta = 5.93e-4 from (0:inf);
    parameter real vth = 0.586;
    parameter real n = 1.38 from [1:inf);

    // Fitted to the extracted mirror_ds, 1 uA into ref, out at 0.9 V and 1.1 V
    parameter real va = 9.39 from (0:inf);

    real slope, vgs, vds, drive, vdsat, iref, iout;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        vgs = type * V(ref, s);
        vds = type * V(out, s);

        // Square law that turns exponential below threshold
        slope = 2 * n * $vt;
        drive = slope * softplus((vgs - vth) / slope);
        iref = 0.5 * beta * drive * drive;

        // Copy with Early voltage about the diode's drain voltage
        vdsat = drive + 4 * $vt;
        iout = ratio * iref * (1 + (vds - vgs) / va) * tanh(vds / vdsat);

        I(ref, s) <+ type * iref;
        I(out, s) <+ type * iout;
    end
endmodule
