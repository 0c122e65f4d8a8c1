Slew rate of each output of the four-slice stage in unity feedback

.param vcm = 0.75
.param cc = 2.4p
.param cload = 1.1p
.param step = 0.5

vdd vdda 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0

* Stand one slice for the four of the stage, with a quarter of Cc and of the load. Four equal
* slices on shared nets carry equal currents, so the waveforms are those of the four-slice stage,
* and the operating point of four instances takes about 25 s where one takes about 1 s.
.param slices = 4
iref ibias 0 1u
xdut inp inn outp outn ccp ccn vcmc ibias en enb vdda vss slice

cc1 ccp outp {cc / slices}
cc2 ccn outn {cc / slices}
cl1 outp 0 {cload / slices}
cl2 outn 0 {cload / slices}

* Hold the output common mode with the benches' loop, gain 1000 about 0.9 V, rolled off to a gain of
* 1 above 0.5 MHz, because the plain loop oscillates in a transient
ecmerror cmerror 0 value={1000 * ((v(outp) + v(outn)) / 2 - vcm)}
rlag1 cmerror lag 999k
rlag2 lag lagc 1k
clag lagc 0 318p
ecm vcmc 0 value={max(0, min(vdd, 0.9 + v(lag)))}

* Close the loop from each output to the input of the other polarity, since outp follows inp, with
* half the differential input added to each side. The sources are grounded, so the pair's gate
* capacitance does not load the outputs.
vin id 0 pulse({-step / 2} {step / 2} 20n 1n 1n 350n 2u)
ep inp 0 value={v(outn) + v(id) / 2}
en inn 0 value={v(outp) - v(id) / 2}

.control
set num_threads=1

* Start each operating point with gmin stepping, because the direct Newton step fails on the
* slice and costs about a second before ngspice falls back to it
option noopiter

* Hold the step at 4 ns, which reads within 0.2 % of a 1 ns step at tt_1v80_27c in half the time
tran 4n 720n 0 4n

* Read each output settled before the step up, before the step down and at the end
meas tran start_outp find v(outp) at = 20n > /dev/null
meas tran start_outn find v(outn) at = 20n > /dev/null
meas tran up_outp_v find v(outp) at = 370n > /dev/null
meas tran up_outn_v find v(outn) at = 370n > /dev/null
meas tran down_outp_v find v(outp) at = 720n > /dev/null
meas tran down_outn_v find v(outn) at = 720n > /dev/null

* Time each output from 20 % to 80 % of its own step, between its own settled readings, because
* the output common mode leaves vcm while the outputs slew (by 69 mV down and 93 mV up at
* tt_1v80_27c) and the filtered loop brings it back slowly. On the step up outp rises and outn falls.
let rise_low = start_outp + 0.2 * (up_outp_v - start_outp)
let rise_high = start_outp + 0.8 * (up_outp_v - start_outp)
meas tran outp_rise_start when v(outp) = rise_low rise = 1 td = 20n > /dev/null
meas tran outp_rise_end when v(outp) = rise_high rise = 1 td = 20n > /dev/null
let fall_high = start_outn + 0.2 * (up_outn_v - start_outn)
let fall_low = start_outn + 0.8 * (up_outn_v - start_outn)
meas tran outn_fall_start when v(outn) = fall_high fall = 1 td = 20n > /dev/null
meas tran outn_fall_end when v(outn) = fall_low fall = 1 td = 20n > /dev/null
let outp_rise_v_per_us = 0.6 * (up_outp_v - start_outp) / (outp_rise_end - outp_rise_start) / 1e6
let outn_fall_v_per_us = 0.6 * (start_outn - up_outn_v) / (outn_fall_end - outn_fall_start) / 1e6

* Time the step down, where outp falls and outn rises
let fall_high = up_outp_v + 0.2 * (down_outp_v - up_outp_v)
let fall_low = up_outp_v + 0.8 * (down_outp_v - up_outp_v)
meas tran outp_fall_start when v(outp) = fall_high fall = 1 td = 371n > /dev/null
meas tran outp_fall_end when v(outp) = fall_low fall = 1 td = 371n > /dev/null
let rise_low = up_outn_v + 0.2 * (down_outn_v - up_outn_v)
let rise_high = up_outn_v + 0.8 * (down_outn_v - up_outn_v)
meas tran outn_rise_start when v(outn) = rise_low rise = 1 td = 371n > /dev/null
meas tran outn_rise_end when v(outn) = rise_high rise = 1 td = 371n > /dev/null
let outp_fall_v_per_us = 0.6 * (up_outp_v - down_outp_v) / (outp_fall_end - outp_fall_start) / 1e6
let outn_rise_v_per_us = 0.6 * (down_outn_v - up_outn_v) / (outn_rise_end - outn_rise_start) / 1e6

* Take the lesser rate of each edge over both outputs, and the least of all
let rise_v_per_us = outp_rise_v_per_us
if outn_rise_v_per_us < rise_v_per_us
  let rise_v_per_us = outn_rise_v_per_us
end
let fall_v_per_us = outp_fall_v_per_us
if outn_fall_v_per_us < fall_v_per_us
  let fall_v_per_us = outn_fall_v_per_us
end
let v_per_us = rise_v_per_us
if fall_v_per_us < v_per_us
  let v_per_us = fall_v_per_us
end
print outp_rise_v_per_us
print outp_fall_v_per_us
print outn_rise_v_per_us
print outn_fall_v_per_us
print rise_v_per_us
print fall_v_per_us
print v_per_us
print up_outp_v
print up_outn_v
print down_outp_v
print down_outn_v
.endc

.end
