Transconductance of diffpair_ds

.include dut.spice
.temp 27

* Tighten the tolerance, because the figures are differences of close currents
.options reltol=1e-6

* Supply a 6 uA tail
vdd vdd 0 1.8
itail vdd s 6u

* Split the input around 0.6 V
vcm cm 0 0.6
vid id 0 0
ega ga cm id 0 0.5
egb gb cm id 0 -0.5

* Hold both drains at 0.4 V
vda da 0 0.4
vdb db 0 0.4

xdut ga gb da db s vdd diffpair_ds

.control
set num_threads=1

* Step the input by 1 mV each way, negated because a rising ga lowers Ida
dc vid -1m 1m 1m
let idiff = i(vda) - i(vdb)
let gm_us = -1e6 * (idiff[2] - idiff[0]) / 2m
print gm_us

* Read the drain difference at +10 mV
alter vid dc = 10m
op
let idiff_10mv_na = 1e9 * (i(vda) - i(vdb))
print idiff_10mv_na
.endc

.end
