Resistance of resistor A of resistor_ds

.include dut.spice
.temp 27

* Put 0.1 V across resistor A about 0.75 V and hold resistor B at 0.75 V
vp1 p1 0 0.8
vn1 n1 0 0.7
vp2 p2 0 0.75
vn2 n2 0 0.75
vb b 0 0

xdut p1 n1 p2 n2 b resistor_ds

.control
set num_threads=1

* Read the current at the far end
op
let ra_kohm = 1e-3 * 0.1 / i(vn1)
print ra_kohm
.endc

.end
