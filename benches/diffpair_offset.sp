Input offset of diffpair_ds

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

* Hold both drains at one level
vda da 0 {vdrain}
vdb db 0 {vdrain}

xdut ga gb da db s vdd diffpair_ds

.control
set num_threads=1

* Sweep the input over ten sigma each way
dc vid -25m 25m 0.5m
let idiff = i(vda) - i(vdb)

* Find the input that balances the drains. Keep meas quiet, because signoff reads every
* printed name as a figure.
meas dc balance when idiff=0 > /dev/null
meas dc imbalance find idiff at=0 > /dev/null

* Report the offset and the imbalance at zero input
let vos_mv = 1e3 * balance
let imbalance_na = 1e9 * imbalance
print vos_mv imbalance_na
.endc

.end
