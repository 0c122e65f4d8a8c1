Resistance of resistor_ds

.param vmid = 0.75
.param vacross = 0.1

* Hold both ends of each resistor about vmid, each end through its own probe
vp1 p1 0 {vmid}
vn1 n1 0 {vmid}
vp2 p2 0 {vmid}
vn2 n2 0 {vmid}
vb b 0 0

xdut p1 n1 p2 n2 b resistor_ds

.control
set num_threads=1

* Put vacross on one resistor at a time and read the current at its far end
alter vp1 dc = 0.8
alter vn1 dc = 0.7
op
let ra_kohm = 1e-3 * 0.1 / abs(i(vn1))
print ra_kohm
set a_plot = $curplot

alter vp1 dc = 0.75
alter vn1 dc = 0.75
alter vp2 dc = 0.8
alter vn2 dc = 0.7
op
let rb_kohm = 1e-3 * 0.1 / abs(i(vn2))
print rb_kohm

* Report the mismatch of the pair
let ratio_err_pct = 100 * ({$a_plot}.ra_kohm / rb_kohm - 1)
print ratio_err_pct
.endc

.end
