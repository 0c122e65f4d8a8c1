Stage-1 differential conductance of one slice

.param vcm = 0.75
.param cc = 2.4p
.param cload = 1.1p

vdd vdda 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
iref ibias 0 1u

* Servo the differential input until the differential output is near zero, as the offset bench
* does, or a mismatched sample rails its open-loop output and leaves stage 1 off its operating
* point. Filter the servo through 1 Gohm into 1 F, so it acts at DC only: unfiltered, it feeds the
* stage-1 voltage back through the pair at 1 Hz, and gds_us reads 9.2e6 uS at tt.
vcm cm 0 {vcm}
eservo servo 0 value={max(-0.1, min(0.1, -100 * (v(outp) - v(outn))))}
rservo servo id 1g
cservo id 0 1
ep inp cm id 0 0.5
en inn cm id 0 -0.5

xdut inp inn outp outn ccp ccn vcmc ibias en enb vdda vss slice
cc1 ccp outp {cc}
cc2 ccn outn {cc}
cl1 outp 0 {cload}
cl2 outn 0 {cload}
ecm vcmc 0 value={max(0, min(vdd, 0.9 + 1000 * ((v(outp) + v(outn)) / 2 - vcm)))}

* Differential current into the two stage-1 outputs
ic1 0 xdut.s1l dc 0 ac 1
ic2 0 xdut.s1r dc 0 ac 1 180

.control
set num_threads=1

* Start the operating point with gmin stepping, because the direct Newton step that ngspice tries
* first overflows the resistor model's power law in some ss_1v62_m40c samples
option noopiter
op
let vod_mv = 1e3 * (v(outp) - v(outn))
print vod_mv

* Take the real part of each side's admittance, so a negative gds_us is a regenerative stage 1
ac lin 1 1 1
let gds_us = 1e6 * real(2 / (v(xdut.s1l) - v(xdut.s1r)))
print gds_us
.endc

.end
