Open-loop figures of one slice for the sizing study

.param vcm = 0.75
.param cc = 2.4p
.param cload = 1.1p

vdd vdda 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
iref ibias 0 1u

* Servo the differential output to the target while v(mode) is 1, as benches/slice_swing.sp does;
* with v(mode) at 0 the servo has no gain and the input sits at vcm
vmode mode 0 0
vtarget target 0 1
vcm cm 0 {vcm}
eservo servo 0 value={v(mode) * max(-0.1, min(0.1, 100 * (v(target) - (v(outp) - v(outn)))))}
vid id servo dc 0 ac 1
ep inp cm id 0 0.5
en inn cm id 0 -0.5

xdut inp inn outp outn ccp ccn vcmc ibias en enb vdda vss slice
cc1 ccp outp {cc}
cc2 ccn outn {cc}
cl1 outp 0 {cload}
cl2 outn 0 {cload}
ecm vcmc 0 value={max(0, min(vdd, 0.9 + 1000 * ((v(outp) + v(outn)) / 2 - vcm)))}

* Differential current into the two stage-1 outputs, off until the conductance runs
ic1 0 xdut.s1l dc 0 ac 0
ic2 0 xdut.s1r dc 0 ac 0

.control
set num_threads=1

* Start each operating point with gmin stepping, as the slice benches do
option noopiter

op
let idd_ua = -1e6 * i(vdd)
let vocm_mv = 1e3 * (v(outp) + v(outn)) / 2
print idd_ua
print vocm_mv

* Print the operating point of one finger of each group

* Read the DC gain at 1 Hz, with a gain of the wrong sign negated as benches/slice_ac.sp does
ac lin 1 1 1
let gain_db = db(v(outp) - v(outn))
let in_phase = real(v(outp) - v(outn))
if in_phase < 0
  let gain_db = -gain_db
end
print gain_db

* Read the gain-bandwidth product at 10 kHz, and Rc with its switch from the current through Cc
ac lin 1 10k 10k
let cc_farad = @cc1[capacitance]
set cc_value = "$&cc_farad"
let gbw_mhz = 10e3 * abs(v(outp) - v(outn)) / 1e6
let icc = (v(ccp) - v(outp)) * 2 * pi * 10e3 * cc_farad * sqrt(-1)
let rc_kohm = real((v(xdut.s1l) - v(ccp)) / icc) / 1e3
print gbw_mhz
print rc_kohm

* Read each side's differential input capacitance at 100 kHz
ac lin 1 100k 100k
let cin_ff = -1e15 * imag(i(ep)) / (2 * pi * 100e3 * 0.5)
print cin_ff

* Read the stage-1 differential conductance at 1 Hz, as benches/slice_latch.sp does
alter vid ac = 0
alter @ic1[acmag] = 1
alter @ic2[acmag] = 1
alter @ic2[acphase] = 180
ac lin 1 1 1
let gds_us = 1e6 * real(2 / (v(xdut.s1l) - v(xdut.s1r)))
print gds_us

* Read C1 at 1 MHz with Cc left off, as benches/slice_op.sp does
alter cc1 = 1e-18
alter cc2 = 1e-18
ac lin 1 1meg 1meg
let c1_ff = 1e15 * imag(2 / (v(xdut.s1l) - v(xdut.s1r))) / (2 * pi * 1e6)
print c1_ff

* Step the output 10 mV each side of -1 V and of +1 V with the servo on, as benches/slice_swing.sp
* does, and keep the lesser gain of both signs, negated when of the wrong sign and 0 dB when the
* servo misses its target by more than 0.5 mV
alter cc1 = $cc_value
alter cc2 = $cc_value
alter vmode dc = 1
set swing_text = 1000
foreach level -1 1
  let low = $level - 0.01
  let high = $level + 0.01
  dc vtarget $&low $&high 0.02
  let vod = v(outp) - v(outn)
  let slope = (vod[1] - vod[0]) / (v(id)[1] - v(id)[0])
  let side_db = db(slope)
  if slope < 0
    let side_db = -side_db
  end
  if vecmax(abs(vod - v(target))) > 0.5m
    let side_db = 0
  end
  set side_text = "$&side_db"
  if $side_text < $swing_text
    set swing_text = "$side_text"
  end
end
let swing_db = $swing_text
print swing_db
.endc

.end
