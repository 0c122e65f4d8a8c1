// Differential pair, behavioural

`include "constants.vams"
`include "disciplines.vams"

module diffpair(ga, gb, da, db, s, b);
    inout ga, gb, da, db, s, b;
    electrical ga, gb, da, db, s, b;

    // Device type: 1 for nfet, -1 for pfet
    parameter integer type = -1 from [-1:1] exclude 0;

    // Input offset, positive when ga must sit above gb to balance the drains
    parameter real vos = 0;

    // Slope factor, taken as 1.35 for the lvt pfet with its body 0.6 V above the source
    parameter real n = 1.35 from [1:inf);

    // Fitted to gm and Vsg of the extracted diffpair_ds, 3 uA a side, vcmi 0.6 V, drains at 0.4 V, 27 C
    parameter real beta = 9.57e-4 from (0:inf);
    parameter real vth = 0.520;

    real slope, vgs, vid, u, drive, width, total, share, ia, ib, vdsa, vdsb, vdsat;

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
        vgs = type * (0.5 * (V(ga) + V(gb)) - V(s));
        vid = V(ga, gb);
        vdsa = type * V(da, s);
        vdsb = type * V(db, s);

        // Tail current from the mean gate drive of both sides
        slope = 2 * n * $vt;
        u = (vgs - vth) / slope;
        drive = slope * softplus(u);
        total = beta * drive * drive;

        // Split the current with a width of 2 n Vt below threshold and Vov above, which puts gm at
        // balance at that of one side
        if (u < -40)
            width = slope;
        else
            width = drive * (1 + exp(-u));
        share = tanh((vid - vos) / width);
        ia = 0.5 * total * (1 + type * share);
        ib = 0.5 * total * (1 - type * share);

        // Pinch both drains off smoothly at zero drain voltage
        vdsat = drive + 4 * $vt;
        I(da, s) <+ type * ia * tanh(vdsa / vdsat);
        I(db, s) <+ type * ib * tanh(vdsb / vdsat);
    end
endmodule
