Open-loop gain and gain-bandwidth of one slice

.param vcm = 0.75
.param cc = 2.4p
.param cload = 1.1p

* Supplies, enable and the 1 uA reference, drawn from vdda through the slice's reference diode
vdd vdda 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
iref ibias 0 1u

* Split the input around vcm
vcm cm 0 {vcm}
vid id 0 dc 0 ac 1
ep inp cm id 0 0.5
en inn cm id 0 -0.5

xdut inp inn outp outn ccp ccn vcmc ibias en enb vdda vss slice

* Shared Miller capacitors and the output load of each side
cc1 ccp outp {cc}
cc2 ccn outn {cc}
cl1 outp 0 {cload}
cl2 outn 0 {cload}

* Hold the output common mode at vcm with an ideal loop on vcmc, which stands in for the
* switched-capacitor CMFB of the C2V stage; a higher vcmc lowers the M9 current
ecm vcmc 0 value={max(0, min(vdd, 0.9 + 1000 * ((v(outp) + v(outn)) / 2 - vcm)))}

.control
set num_threads=1

* Start each operating point with gmin stepping, because the direct Newton step fails on the
* slice and costs about a second before ngspice falls back to it
option noopiter

op
let vocm_mv = 1e3 * (v(outp) + v(outn)) / 2
print vocm_mv

* Read the DC gain at 1 Hz, and the gain-bandwidth product at 10 kHz, above the dominant pole and
* two decades below the zero of Rc and Cc
ac dec 10 1 100meg
let gain = db(v(outp) - v(outn))
let in_phase = real(v(outp) - v(outn))
meas ac gain_1 find gain at=1 > /dev/null
meas ac real_1 find in_phase at=1 > /dev/null
meas ac gain_10k find gain at=10k > /dev/null

* Print a DC gain of the wrong sign negated, because stage 1 then regenerates and any feedback
* around the slice turns positive
let gain_db = gain_1
if real_1 < 0
  let gain_db = -gain_1
end
let gbw_mhz = 10e3 * 10^(gain_10k / 20) / 1e6
print gain_db
print gbw_mhz
.endc

.end
