// One group of a MiM capacitor array, behavioural

`include "constants.vams"
`include "disciplines.vams"

module caparray(top, bot, b);
    inout top, bot, b;
    electrical top, bot, b;

    // Units of the group and their drawn plate size in um
    parameter integer count = 8 from [1:inf);
    parameter real w = 6.92 from (0:inf);
    parameter real l = 6.92 from (0:inf);

    // Kit's MiM area capacitance (sw_cap_mim_ca, F/um2) and edge growth (sw_cap_mim_dw, um)
    parameter real ca = 2e-15 from [0:inf);
    parameter real dw = 0.15;

    // Magic's metal4-to-metal3 overlap (F/um2) and side overlap (F/um), which extraction adds over every plate
    parameter real coverlap = 84.03e-18 from [0:inf);
    parameter real cside = 70.52e-18 from [0:inf);

    // Fitted to the extracted caparray_ds group cip at 1 MHz, per unit
    parameter real cbot = 3.86e-15 from [0:inf);
    parameter real ctop = 3.05e-15 from [0:inf);

    real c;

    analog begin
        c = count * (ca * (w + dw) * (l + dw) + coverlap * w * l + 2 * cside * (w + l));
        I(top, bot) <+ ddt(c * V(top, bot));
        I(bot, b) <+ ddt(count * cbot * V(bot, b));
        I(top, b) <+ ddt(count * ctop * V(top, b));
    end
endmodule
