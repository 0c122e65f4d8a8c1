Transconductance of diffpair_ds

.param vcmi = 0.6
.param itail = 6u
.param vdrain = 0.4

* Supply the tail
vdd vdd 0 {vdd}
itail vdd s {itail}

* Split the input around vcmi
vcm cm 0 {vcmi}
vid id 0 0
ega ga cm id 0 0.5
egb gb cm id 0 -0.5

* Hold both drains at 0.4 V, the level of the folding nodes above the nfet loads.
vda da 0 {vdrain}
vdb db 0 {vdrain}

xdut ga gb da db s vdd diffpair_ds

.control
set num_threads=1

* Step the input by 1 mV each way
dc vid -1m 1m 1m
let idiff = i(vda) - i(vdb)

* Keep meas quiet, because signoff reads every printed name as a figure.
meas dc high find idiff at=1m > /dev/null
meas dc low find idiff at=-1m > /dev/null

* Report gm1, negated because a rising ga lowers Ida
let gm_us = -1e6 * (high - low) / 2m
print gm_us
.endc

.end
