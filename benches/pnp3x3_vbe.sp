Base-emitter voltages of pnp3x3_ds

.param iunit = 1u

* Feed both emitters, base and collector at ground
ie1 0 e1 {iunit}
ie8 0 e8 {iunit}
vbase base 0 0
vc c 0 0

* Thermal voltage at the simulation temperature
bvt vt 0 v = 8.617333262e-5 * (temper + 273.15)

xdut e1 e8 base c pnp3x3_ds

.control
set num_threads=1

* Equal currents: the group runs at an eighth of the unit's density
op
let vbe_mv = 1000 * v(e1)
let dvbe_mv = 1000 * (v(e1) - v(e8))
let ideal_mv = 1000 * v(vt) * ln(8)
let dvbe_err_pct = 100 * (dvbe_mv / ideal_mv - 1)
print vbe_mv dvbe_mv ideal_mv dvbe_err_pct

* Equal density: eight times the current into the group
alter ie8 dc = 8u
op
let density_dvbe_mv = 1000 * (v(e1) - v(e8))
print density_dvbe_mv
.endc

.end
