// Guard ring tie, behavioural

`include "constants.vams"
`include "disciplines.vams"

module guardring(ring, sub);
    inout ring, sub;
    electrical ring, sub;

    // Fitted to the extracted guardring_ds, port b to the nfet's body terminals
    parameter real r = 65.8 from (0:inf);

    analog begin
        I(ring, sub) <+ V(ring, sub) / r;
    end
endmodule
