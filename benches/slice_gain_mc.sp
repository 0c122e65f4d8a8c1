Open-loop gain of one slice at a balanced output

.param vcm = 0.75
.param cc = 2.4p
.param cload = 1.1p

* Supplies, enable and the 1 uA reference, drawn from vdda through the slice's reference diode
vdd vdda 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
iref ibias 0 1u

* Servo the DC input until the differential output is near zero, as the latch bench does, so a
* mismatched sample's gain is read at balance. Filter the servo through 1 Gohm into 1 F, so it acts
* at DC only and the 1 Hz gain stays open loop. Clamp it to 0.1 V, because an unbounded first
* Newton step overflows the resistor model's power law.
vcm cm 0 {vcm}
eservo servo 0 value={max(-0.1, min(0.1, -100 * (v(outp) - v(outn))))}
rservo servo servoed 1g
cservo servoed 0 1

* Add the AC input in series with the servo and split it around vcm
vid id servoed dc 0 ac 1
ep inp cm id 0 0.5
en inn cm id 0 -0.5

xdut inp inn outp outn ccp ccn vcmc ibias en enb vdda vss slice

* Shared Miller capacitors and the output load of each side
cc1 ccp outp {cc}
cc2 ccn outn {cc}
cl1 outp 0 {cload}
cl2 outn 0 {cload}

* Hold the output common mode at vcm with an ideal loop on vcmc, as the ac bench does
ecm vcmc 0 value={max(0, min(vdd, 0.9 + 1000 * ((v(outp) + v(outn)) / 2 - vcm)))}

.control
set num_threads=1

* Start the operating point with gmin stepping, because the direct Newton step fails on the
* slice and costs about a second before ngspice falls back to it
option noopiter

* Read the differential output at the operating point; a sample whose servo sits at its clamp
* leaves it far from zero
op
let vod_mv = 1e3 * (v(outp) - v(outn))
print vod_mv

* Read the gain at 1 Hz
ac dec 10 1 10
let gain = db(v(outp) - v(outn))
let in_phase = real(v(outp) - v(outn))
meas ac gain_1 find gain at=1 > /dev/null
meas ac real_1 find in_phase at=1 > /dev/null

* Print a gain of the wrong sign negated, as the ac bench does, because stage 1 then regenerates
let gain_db = gain_1
if real_1 < 0
  let gain_db = -gain_1
end
print gain_db
.endc

.end
