Settling of the mid setting's 1 V step on four slices

.param vcm = 0.75
.param cc2 = 2.4p
.param ci = 800f
.param cs0 = 350f
.param dct = {0.4p / vdd}
.param cp = 1.5p
.param ccmfb = 600f
.param cmass = 0.5p
.param cload = 1.5p
.param ron = 100

vdd vdda 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0

* Stand one slice for the four of the stage, with every capacitance outside it divided by four and
* every switch resistance multiplied by four. Four equal slices on shared nets carry equal
* currents, so the waveforms are those of the four-slice stage, and four instances take about 9 s
* to parse where one takes about 1.5 s.
.param slices = 4
iref ibias 0 1u
xdut inp inn outp outn ccp ccn vcmc ibias en enb vdda vss slice

* Phases: p1 to 500 ns, then p2 for 1.5 us
vphase1 phase1 0 pwl(0 1 500n 1 501n 0)
vphase2 phase2 0 pwl(0 0 500n 0 501n 1)

* Miller capacitance of p2 and the output load
cmillerp ccp outp {cc2 / slices}
cmillern ccn outn {cc2 / slices}
cloadp outp 0 {cload / slices}
cloadn outn 0 {cload / slices}

* Close each output onto the summing node of the other polarity, since outp follows inp
cintegratep outn inp {ci / slices}
cintegraten outp inn {ci / slices}

* Short each output to its summing node in p1, which resets Ci
.model autozero sw vt=0.5 vh=0 ron={ron * slices} roff={1e12 * slices}
sautozerop outn inp phase1 0 autozero
sautozeron outp inn phase1 0 autozero

* Step the proof mass from vexh to vexl 3 ns after the autozero switches open. Put Cs0 + dCt on inn,
* because the falling proof mass then pulls inn below inp and drives outp above outn, so the step
* reads +1 V.
vmass mass 0 pwl(0 {vdd} 503n {vdd} 504n 0)
cmass mass 0 {cmass / slices}
csensep inp mass {(cs0 - dct) / slices}
csensen inn mass {(cs0 + dct) / slices}
cparasiticp inp 0 {cp / slices}
cparasiticn inn 0 {cp / slices}

* Hold the summing-node common mode in p2 with an ideal ICMFB, gain 100 rolled off at 200 kHz
* (20 MHz gain-bandwidth). In p1 the Ccmfb bottom plates sit at vss, as in the C2V stage, so the
* ICMFB output rises from vss at the p2 edge.
ecmfberror cmfberror 0 value={100 * v(phase2) * (vcm - (v(inp) + v(inn)) / 2)}
rcmfblag cmfberror cmfblag 1k
ccmfblag cmfblag 0 796p
ecmfb icmfb 0 value={max(0, min(vdd, v(cmfblag)))}
ccmfbp inp icmfb {ccmfb / slices}
ccmfbn inn icmfb {ccmfb / slices}

* Hold the output common mode with the benches' loop, gain 1000 about 0.9 V, rolled off to a gain of
* 1 above 0.5 MHz, because the plain loop oscillates in a transient
ecmerror cmerror 0 value={1000 * ((v(outp) + v(outn)) / 2 - vcm)}
rlag1 cmerror lag 999k
rlag2 lag lagc 1k
clag lagc 0 318p
ecm vcmc 0 value={max(0, min(vdd, 0.9 + v(lag)))}

.control
set num_threads=1

* Start the operating point with gmin stepping, because the direct Newton step fails on the
* slice and costs about a second before ngspice falls back to it
option noopiter

* Step at 1 ns, which reads settle_ns within 0.2 ns of a 0.5 ns step at tt_1v80_27c
tran 1n 2u 0 1n

* Read the step at the end of p2
let vod = v(outp) - v(outn)
meas tran step_v find vod at = 2u > /dev/null
print step_v

* Find the last time out of the 1 mV band after the p2 edge, and the first time at 90 % of the
* step, with vector arithmetic, since a meas when that never crosses fails and voids the run
let p2 = time ge 500n
let outside = p2 * (abs(vod - step_v) gt 1e-3)
let settle_ns = max(0, 1e9 * (vecmax(outside * time) - 500n))
let reached = p2 * (vod ge 0.9 * step_v)
let slew_ns = 1e9 * (vecmin(time + (1 - reached) * 1) - 500n)

* Report the whole p2 when the output is still out of the band in its last 10 ns, or when it steps
* by less than 0.1 V or the wrong way, since a band about such an end value says nothing of the step
if settle_ns ge 1490
  let settle_ns = 1500
end
if step_v lt 0.1
  let settle_ns = 1500
  let slew_ns = 1500
end
print settle_ns
print slew_ns

* Sum the pair's left fingers and the left M4 cascode at the end of p2, where the stage is linear again
let gm1 = 0
let gm1_fingers = 0
foreach number 40 41 42 43 44 45 46 47 80 81 82 83 84 85 86 87
  set device = "m.xdut.xm1.xm{$number}.msky130_fd_pr__pfet_01v8_lvt"
  let gm1 = gm1 + @{$device}[gm]
  let gm1_fingers = gm1_fingers + 1
end
let i4 = 0
let i4_fingers = 0
foreach number 0 1
  set device = "m.xdut.xm4l_{$number}.msky130_fd_pr__pfet_01v8_lvt"
  let i4 = i4 + @{$device}[id]
  let i4_fingers = i4_fingers + 1
end
let gm1_us = 1e6 * gm1
let i4_ua = 1e6 * abs(i4)
print gm1_fingers gm1_us i4_fingers i4_ua
.endc

.end
