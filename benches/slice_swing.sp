DC gain of one slice at 1 V differential output

.param vcm = 0.75
.param cc = 2.4p
.param cload = 1.1p

vdd vdda 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
iref ibias 0 1u

* Servo the differential input until the differential output meets the target. Clamp it to 0.1 V,
* because an unbounded first Newton step overflows the resistor model's power law.
vtarget target 0 1
vcm cm 0 {vcm}
eservo id 0 value={max(-0.1, min(0.1, 100 * (v(target) - (v(outp) - v(outn)))))}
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

* Start each operating point with gmin stepping, because the direct Newton step fails on the
* slice and costs about a second before ngspice falls back to it
option noopiter

* Step the target 10 mV each side of -1 V, then of +1 V
dc vtarget -1.01 -0.99 0.02
let vod = v(outp) - v(outn)
let gain_neg = (vod[1] - vod[0]) / (v(id)[1] - v(id)[0])
let miss_neg = vecmax(abs(vod - v(target)))

dc vtarget 0.99 1.01 0.02
let vod = v(outp) - v(outn)
let gain_pos = (vod[1] - vod[0]) / (v(id)[1] - v(id)[0])
let miss_pos = vecmax(abs(vod - v(target)))

* Print a gain of the wrong sign negated, as benches/slice_ac.sp does, and 0 dB when the output
* misses its target by more than 0.5 mV, because the servo has then reached its clamp and the
* input no longer sets the output
let gain_pos_db = db(gain_pos)
let gain_neg_db = db(dc1.gain_neg)
if gain_pos < 0
  let gain_pos_db = -gain_pos_db
end
if dc1.gain_neg < 0
  let gain_neg_db = -gain_neg_db
end
if miss_pos > 0.5m
  let gain_pos_db = 0
end
if dc1.miss_neg > 0.5m
  let gain_neg_db = 0
end
let gain_db = gain_pos_db
if gain_neg_db < gain_pos_db
  let gain_db = gain_neg_db
end
let target_miss_uv = 1e6 * miss_pos
if dc1.miss_neg > miss_pos
  let target_miss_uv = 1e6 * dc1.miss_neg
end
print gain_pos_db
print gain_neg_db
print gain_db
print target_miss_uv

* Show the swing of each side at +1 V, midway between the two steps
let out_low_v = mean(v(outn))
let out_high_v = mean(v(outp))
let vocm_mv = 1e3 * (out_low_v + out_high_v) / 2
print out_low_v
print out_high_v
print vocm_mv
.endc

.end
