Overload recovery of one slice in unity feedback

.param vcm = 0.75
.param cc = 4.0p
.param cload = 1.1p
.param overdrive = 0.15

vdd vdda 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
iref ibias 0 1u

xdut inp inn outp outn ccp ccn vcmc ibias en enb vdda vss slice
cc1 ccp outp {cc}
cc2 ccn outn {cc}
cl1 outp 0 {cload}
cl2 outn 0 {cload}

* Hold the output common mode with the filtered loop of the slew deck, since the plain loop of the
* AC benches oscillates in a transient
ecmerror cmerror 0 value={1000 * ((v(outp) + v(outn)) / 2 - vcm)}
rlag1 cmerror lag 999k
rlag2 lag lagc 1k
clag lagc 0 318p
ecm vcmc 0 value={max(0, min(vdd, 0.9 + v(lag)))}

* Mode: 0 in unity feedback, +1 and -1 while the inputs are forced 0.3 V apart each way
vmode mode 0 pwl(0 0 0.5u 0 0.501u 1 1.5u 1 1.501u 0 6.5u 0 6.501u -1 7.5u -1 7.501u 0)

* Close each output on the input of the other polarity, or force the inputs to vcm plus and minus
* the overdrive. The sources are grounded, so the pair's gate capacitance does not load the outputs.
ep inp 0 value={(1 - abs(v(mode))) * v(outn) + abs(v(mode)) * (vcm + overdrive * v(mode))}
en inn 0 value={(1 - abs(v(mode))) * v(outp) + abs(v(mode)) * (vcm - overdrive * v(mode))}

.control
set num_threads=1

* Start the operating point with gmin stepping, because the direct Newton step that ngspice tries
* first overflows the resistor model's power law in some samples
option noopiter

* Step at 10 ns at most, because one slice slews back for about 2 us to 3 us and finer steps move
* the recovery by a few ns only
tran 10n 12.5u 0 10n

let vod = v(outp) - v(outn)
meas tran settled_v find vod at = 0.5u > /dev/null
let settled_mv = 1e3 * settled_v
print settled_mv

* Find the last time out of the 1 mV band in the 5 us after each release with vector arithmetic,
* not meas, because a when that never crosses fails and would void the run. Take the band about
* the output settled before the first overdrive, so a slice that never recovers from the first
* cannot move the band of the second. Out of the band in the last step means no return: 5000 ns.
let outside = abs(vod - settled_v) gt 1e-3
set releases = ( 1.5e-6 7.5e-6 )
set ways = ( positive negative )
let recovery_ns = 0
let index = 1
foreach way $ways
  set release = $releases[$&index]
  let window = (time ge $release) and (time le $release + 5e-6)
  let taken_ns = max(0, 1e9 * (vecmax(outside * window * time) - $release))
  if taken_ns ge 4990
    let taken_ns = 5000
  end
  let {$way}_ns = taken_ns
  print {$way}_ns
  if taken_ns gt recovery_ns
    let recovery_ns = taken_ns
  end
  let index = index + 1
end
print recovery_ns
.endc

.end
