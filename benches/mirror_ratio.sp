Mirror ratio of mirror_ds

.param iref = 1u

* Supply the bench
vdd vdd 0 {vdd}

* Feed the reference at the ibias maximum
iref vdd refin {iref}
vrefin refin ref 0

* Hold the output 0.8 V under vdd, where the pfet diode of the slice's bias branch puts it.
vout out 0 {vdd - 0.8}

xdut ref out 0 0 mirror_ds

.control
set num_threads=1

* Solve the operating point
op

* Report the ratio error
let err_pct = 100 * (-i(vout) / (4 * i(vrefin)) - 1)
print err_pct
.endc

.end
