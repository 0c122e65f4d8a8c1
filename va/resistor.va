// Segmented xhigh_po resistor, behavioural

`include "constants.vams"
`include "disciplines.vams"

module segmented_resistor(p, n, b);
    inout p, n, b;
    electrical p, n, b;

    // Segments in series and their drawn size in um
    parameter integer segments = 8 from [1:inf);
    parameter real length = 1.59 from (0.0592:inf);
    parameter real width = 0.69 from [0.35:inf);

    // Kit's sheet resistance (sw_sky130_fd_pr__res_xhigh_po_rs) and head resistance numerator
    parameter real rsh = 2000 from (0:inf);
    parameter real rend = 188.2 from [0:inf);

    // Kit's resbody and reshead coefficients about the card's tnom of 25 C. The body tc1 is
    // -1.47e-3 - 5e-7 rsh.
    parameter real tc1 = -2.47e-3;
    parameter real tc2 = 2.7e-6;
    parameter real tc1_end = -4.3e-4;
    parameter real tc2_end = -1.3e-5;
    parameter real tnom = 25;

    // Kit's poly-to-substrate capacitance (p2ps) in F/um2, 0 to leave it out
    parameter real cpoly = 1.06e-16 from [0:inf);

    real narrow, body, head, delta, r, cb;

    analog begin
        // Apply the kit's effective size and narrow-width crowding
        narrow = width - 0.056 - 0.0672 * max(0.69 - width, 0);
        body = rsh * (length - 0.0592) / narrow;
        head = rend / (narrow + 1.41);

        delta = $temperature - (tnom + `P_CELSIUS0);
        r = segments * (body * (1 + tc1 * delta + tc2 * delta * delta)
                        + 2 * head * (1 + tc1_end * delta + tc2_end * delta * delta));
        I(p, n) <+ V(p, n) / r;

        // Split the body capacitance between the ends
        cb = segments * cpoly * (width - 0.056) * (length + 2.08);
        I(p, b) <+ ddt(0.5 * cb * V(p, b));
        I(n, b) <+ ddt(0.5 * cb * V(n, b));
    end
endmodule
