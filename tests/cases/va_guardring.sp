Tie resistance of guardring_ds

.include dut.spice
.temp 27

* Hold the enclosed body at ground and push 1 mA into the ring's port
vbody body 0 0
itest 0 b 1m

xdut b body tie

.control
set num_threads=1

op
let tie_ohm = v(b) / 1m
print tie_ohm
.endc

.end
