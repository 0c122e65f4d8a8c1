Base-emitter voltages of pnp3x3_ds

.include dut.spice
.temp 27

* Feed 1 uA into each emitter, base and collector at ground
ie1 0 e1 1u
ie8 0 e8 1u
vbase base 0 0
vc c 0 0

xdut e1 e8 base c pnp3x3_ds

.control
set num_threads=1

op
let vbe_mv = 1000 * v(e1)
let dvbe_mv = 1000 * (v(e1) - v(e8))
print vbe_mv dvbe_mv
.endc

.end
