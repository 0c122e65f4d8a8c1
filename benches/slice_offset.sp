Input-referred offset of one slice

.param vcm = 0.75
.param cc = 2.4p
.param cload = 1.1p

vdd vdda 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
iref ibias 0 1u

* Servo the differential input until the differential output is zero; the input that does it is
* minus the offset. Clamp it to 0.1 V, because an unbounded first Newton step overflows the
* resistor model's power law.
vcm cm 0 {vcm}
eservo id 0 value={max(-0.1, min(0.1, -100 * (v(outp) - v(outn))))}
ep inp cm id 0 0.5
en inn cm id 0 -0.5

xdut inp inn outp outn ccp ccn vcmc ibias en enb vdda vss slice
cc1 ccp outp {cc}
cc2 ccn outn {cc}
cl1 outp 0 {cload}
cl2 outn 0 {cload}
ecm vcmc 0 value={max(0, min(vdd, 0.9 + 1000 * ((v(outp) + v(outn)) / 2 - vcm)))}

.control
set num_threads=1

* Start the operating point with gmin stepping, because the direct Newton step that ngspice tries
* first overflows the resistor model's power law in some samples
option noopiter
op
let vos_mv = -1e3 * v(id)
let vout_uv = 1e6 * (v(outp) - v(outn))
print vos_mv
print vout_uv
.endc

.end
