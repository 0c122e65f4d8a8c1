Autozero and settling loops of the four-slice stage for the sizing study

.param vcm = 0.75
.param slices = 4
.param cc = 2.4p
.param dcc = 1.6p
.param csum = 2.45p
.param cextra = 0
.param ci = 0.8p
.param cload = 1.5p

vdd vdda 0 {vdd}
vss vss 0 0
vcm cm 0 {vcm}
ven en 0 {vdd}
venb enb 0 0
iref ibias 0 1u

* Stand one slice for the four of the stage, with a quarter of every capacitor outside it, as
* benches/slice_slew.sp does
xdut inp inn outp outn ccp ccn vcmc ibias en enb vdda vss slice
cm1 ccp outp {(cc + dcc) / slices}
cm2 ccn outn {(cc + dcc) / slices}
cl1 outp 0 1e-18
cl2 outn 0 1e-18

* Probe each output as benches/slice_p1loop.sp does, and feed back to the input of the other
* polarity, since outp follows inp
vinjp jp outp dc 0 ac 0
vsensep jp fop dc 0
iinjp 0 jp dc 0 ac 0
vinjn jn outn dc 0 ac 0
vsensen jn fon dc 0
iinjn 0 jn dc 0 ac 0

* Close the autozero switch in p1 and open it in p2, where Ci closes the loop. The summing nodes
* hold Cs0, Cp and Ccmfb in both phases, and a 1 GH inductor anchors each to vcm at DC, because
* in p2 only capacitors reach them.
raz1 fop inn 1
raz2 fon inp 1
ci1 fop inn {ci / slices}
ci2 fon inp {ci / slices}
cs1 inn 0 {csum / slices}
cs2 inp 0 {csum / slices}
lanchor1 inn cm 1g
lanchor2 inp cm 1g

ecm vcmc 0 value={max(0, min(vdd, 0.9 + 1000 * ((v(outp) + v(outn)) / 2 - vcm)))}

.csparam miller_four = {(cc + dcc) / slices}
.csparam miller_one = {cc + dcc}
.csparam miller_p2 = {cc / slices}
.csparam sum_four = {csum / slices}
.csparam sum_one = {csum + cextra}
.csparam load_p2 = {cload / slices}

.control
set num_threads=1

* Start each operating point with gmin stepping, as the slice benches do
option noopiter

* Run p1 with four slices, p1 with one slice (the three disabled ones as cextra on each summing
* node), then p2 with four slices, where the loop closes through Ci
set cases = ( p1_four p1_one p2 )
set millers = ( $&miller_four $&miller_one $&miller_p2 )
set sums = ( $&sum_four $&sum_one $&sum_four )
set switches = ( 1 1 1e15 )
set loads = ( 1e-18 1e-18 $&load_p2 )
set starts = ( 10 10 1k )
let index = 1
foreach case $cases
  alter cm1 = $millers[$&index]
  alter cm2 = $millers[$&index]
  alter cs1 = $sums[$&index]
  alter cs2 = $sums[$&index]
  alter raz1 = $switches[$&index]
  alter raz2 = $switches[$&index]
  alter cl1 = $loads[$&index]
  alter cl2 = $loads[$&index]
  set start = $starts[$&index]

  * Inject a differential voltage in series with both probes
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = 0.5
  alter @vinjn[acphase] = 180
  ac dec 20 $start 1g
  set voltage_plot = $curplot
  let tv = -(v(outp) - v(outn)) / (v(fop) - v(fon))

  * Inject a differential current into both junctions
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 0.5
  alter @iinjn[acmag] = 0.5
  alter @iinjn[acphase] = 180
  ac dec 20 $start 1g
  let ti = (i(vinjp) - i(vinjn)) / (i(vsensep) - i(vsensen))

  * Combine the two as benches/slice_p1loop.sp does
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  let loop_real = real(loop)
  meas ac real_low find loop_real at = $start > /dev/null
  meas ac ugf when loop_db = 0 fall = last > /dev/null
  meas ac phase_ugf find loop_phase at = ugf > /dev/null
  if real_low <= 0
    echo "Error: the $case loop gain is not positive at $start Hz"
  end
  let {$case}_pm_deg = 180 + phase_ugf
  let {$case}_ugf_mhz = ugf / 1e6
  print {$case}_pm_deg {$case}_ugf_mhz
  let index = index + 1
end
.endc

.end
