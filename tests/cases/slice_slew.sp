Differential slew rate of four slices in unity feedback

.param vcm = 0.75
.param cc = 2.4p
.param cload = 1.1p
.param step = 0.5
.csparam step = {step}

vdd vdda 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0

* Four slices on shared inputs, outputs, Cc nodes and vcmc, each with its own 1 uA reference
iref1 ibias1 0 1u
iref2 ibias2 0 1u
iref3 ibias3 0 1u
iref4 ibias4 0 1u
x1 inp inn outp outn ccp ccn vcmc ibias1 en enb vdda vss slice
x2 inp inn outp outn ccp ccn vcmc ibias2 en enb vdda vss slice
x3 inp inn outp outn ccp ccn vcmc ibias3 en enb vdda vss slice
x4 inp inn outp outn ccp ccn vcmc ibias4 en enb vdda vss slice

cc1 ccp outp {cc}
cc2 ccn outn {cc}
cl1 outp 0 {cload}
cl2 outn 0 {cload}

* Hold the output common mode with the benches' loop, gain 1000 about 0.9 V, rolled off to a gain of
* 1 above 0.5 MHz. Unfiltered, that loop oscillates in a transient: with no input step, vcmc leaves
* its operating point within 100 ns and swings from rail to rail.
ecmerror cmerror 0 value={1000 * ((v(outp) + v(outn)) / 2 - vcm)}
rlag1 cmerror lag 999k
rlag2 lag lagc 1k
clag lagc 0 318p
ecm vcmc 0 value={max(0, min(vdd, 0.9 + v(lag)))}

* Close the loop from each output to the input of the other polarity, since outp follows inp, with
* half the differential input added to each side. The sources are grounded, so the pair's gate
* capacitance does not load the outputs.
vin id 0 pulse({-step / 2} {step / 2} 0.1u 1n 1n 0.5u 2u)
ep inp 0 value={v(outn) + v(id) / 2}
en inn 0 value={v(outp) - v(id) / 2}

.control
set num_threads=1
tran 2n 1.1u 0 2n

* Time the differential output from 20 % to 80 % of the step, rising and then falling
let vod = v(outp) - v(outn)
let low = -0.3 * step
let high = 0.3 * step
meas tran rise_low when vod = low rise = 1 td = 0.1u
meas tran rise_high when vod = high rise = 1 td = 0.1u
meas tran fall_high when vod = high fall = 1 td = 0.6u
meas tran fall_low when vod = low fall = 1 td = 0.6u
let rise_v_us = 0.6 * step / (rise_high - rise_low) / 1e6
let fall_v_us = 0.6 * step / (fall_low - fall_high) / 1e6
let step_v = step
print step_v
print rise_v_us
print fall_v_us

* Read the settled output before each step
meas tran settled_high_v find vod at = 0.59u
meas tran settled_low_v find vod at = 1.09u
print settled_high_v
print settled_low_v
.endc

.end
