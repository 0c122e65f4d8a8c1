// Vertical pnp array, centre unit and group of eight, behavioural

`include "constants.vams"
`include "disciplines.vams"

module pnp3x3(e1, e8, base, c);
    inout e1, e8, base, c;
    electrical e1, e8, base, c;

    // Emitter areas in units of one pnp_05v5_W3p40L3p40
    parameter real area1 = 1 from (0:inf);
    parameter real area8 = 8 from (0:inf);

    // Kit's card at tref: is 7.119e-18 x dkispp5x, nf x dknfpp5x, bf 16.603 x dkbfpp5x
    parameter real is = 7.152e-18 from (0:inf);
    parameter real n = 1.0009 from (0:inf);
    parameter real bf = 18.74 from (0:inf);
    parameter real eg = 1.125 from (0:inf);
    parameter real xti = 5;
    parameter real xtb = 1.692;
    parameter real tref = 30;

    // Kit's reverse Early voltage, which in the card's Gummel-Poon model also lowers the forward current
    parameter real var = 4.3 from (0:inf);

    real t0, ratio, ist, bft, vt, i1, i8, early1, early8;

    analog begin
        // Scale Is and the current gain to the temperature as SPICE does
        t0 = tref + `P_CELSIUS0;
        ratio = $temperature / t0;
        vt = $vt;
        ist = is * pow(ratio, xti) * exp(eg * (ratio - 1) / vt);
        bft = bf * pow(ratio, xtb);

        i1 = area1 * ist * (limexp(V(e1, base) / (n * vt)) - 1);
        i8 = area8 * ist * (limexp(V(e8, base) / (n * vt)) - 1);

        // Scale the collector current by 1 - Veb / var, the inverse of the card's base charge. The floor
        // of 0.1 lies far beyond any forward bias and only keeps the factor positive.
        early1 = max(1 - V(e1, base) / var, 0.1);
        early8 = max(1 - V(e8, base) / var, 0.1);

        I(e1, c) <+ i1 * early1;
        I(e1, base) <+ i1 / bft;
        I(e8, c) <+ i8 * early8;
        I(e8, base) <+ i8 / bft;
    end
endmodule
