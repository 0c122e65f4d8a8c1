Input capacitance of one disabled slice for the sizing study

.param vcm = 0.75

* Hold the outputs at vcm as the enabled slices beside it would, with no reference current, as
* benches/slice_op.sp does
vdd vdda 0 {vdd}
vss vss 0 0
ven en 0 0
venb enb 0 {vdd}
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac 0.5 180
voutp outp 0 {vcm}
voutn outn 0 {vcm}
vcmc vcmc 0 0.6
xdut inp inn outp outn ccp ccn vcmc ibias en enb vdda vss slice

.control
set num_threads=1

* Start the operating point with gmin stepping, as the slice benches do
option noopiter

op
let idd_off_ua = -1e6 * i(vdd)
print idd_off_ua

ac lin 1 100k 100k
let cin_off_ff = -1e15 * imag(i(vinp)) / (2 * pi * 100e3 * 0.5)
print cin_off_ff
.endc

.end
