Capacitance of the cip group of caparray_ds

.include dut.spice
.temp 27

* Hold every plate at ground, each through its own current probe
vcip_top cip_top 0 dc 0 ac 0
vcip_bot cip_bot 0 dc 0 ac 0
vcin_top cin_top 0 0
vcin_bot cin_bot 0 0
vccp_top ccp_top 0 0
vccp_bot ccp_bot 0 0
vccn_top ccn_top 0 0
vccn_bot ccn_bot 0 0
vb b 0 0

xdut cip_top cip_bot cin_top cin_bot ccp_top ccp_bot ccn_top ccn_bot b caparray_ds

.control
set num_threads=1

* Drive the top plate and read the currents into the bottom plate and into b
alter @vcip_top[acmag] = 1
ac lin 1 1meg 1meg
let cip_ff = 1e15 * abs(i(vcip_bot)) / (2 * pi * 1e6)
let ctop_ff = 1e15 * abs(i(vb)) / (2 * pi * 1e6)
print cip_ff ctop_ff

* Drive the bottom plate and read the current into b
alter @vcip_top[acmag] = 0
alter @vcip_bot[acmag] = 1
ac lin 1 1meg 1meg
let cbot_ff = 1e15 * abs(i(vb)) / (2 * pi * 1e6)
print cbot_ff
.endc

.end
