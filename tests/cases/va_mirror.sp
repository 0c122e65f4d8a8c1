Output current and resistance of mirror_ds

.include dut.spice
.temp 27

* Tighten the tolerance, because the figures are differences of close currents
.options reltol=1e-6

* Feed 1 uA into ref and hold out 0.8 V under vdd
vdd vdd 0 1.8
iref vdd refin 1u
vrefin refin ref 0
vout out 0 1.0

xdut ref out 0 0 mirror_ds

.control
set num_threads=1

* Solve the bench's point
op
let iout_ua = -1e6 * i(vout)
print iout_ua

* Step out from 0.9 V to 1.1 V for the output resistance
dc vout 0.9 1.1 0.2
let rout_mohm = 1e-6 * 0.2 / (i(vout)[0] - i(vout)[1])
print rout_mohm
.endc

.end
