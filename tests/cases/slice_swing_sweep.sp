Open-loop sweep of one slice across 1 V differential output

.param vcm = 0.75
.param cc = 2.4p
.param cload = 1.1p

vdd vdda 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
iref ibias 0 1u

* Split the input around vcm, with no servo
vcm cm 0 {vcm}
vid id 0 0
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

* Keep the search state in the const plot, because each op opens a plot of its own
setplot const
let target = 0
let vid_a = 0
let vod_a = 0
let vid_b = 0
let vod_b = 0
let count = 0
let vid_c = 0
let pos_vid = 0
let neg_vid = 0
let vod_zero = 0
let low = 0
let high = 0

* Read the output at zero input, the first point of both searches
op
let const.vod_zero = v(outp) - v(outn)

* Find the input that puts the output at +1 V and then at -1 V by the secant method, starting from
* zero and 100 uV toward the target; stop within 1 mV, or after 8 steps
foreach sign 1 -1
  let const.target = $sign
  let const.vid_a = 0
  let const.vod_a = vod_zero
  let const.vid_b = 100u * ($sign)
  alter vid = vid_b
  op
  let const.vod_b = v(outp) - v(outn)
  let const.count = 0
  while count < 8 & abs(vod_b - target) > 1m
    let const.vid_c = vid_b + (target - vod_b) * (vid_b - vid_a) / (vod_b - vod_a)
    let const.vid_a = vid_b
    let const.vod_a = vod_b
    let const.vid_b = vid_c
    alter vid = vid_b
    op
    let const.vod_b = v(outp) - v(outn)
    let const.count = count + 1
  end
  if $sign > 0
    let const.pos_vid = vid_b
  else
    let const.neg_vid = vid_b
  end
end

* Sweep 2.5 uV each side of the input found for each sign, and print both points in uV and V
let const.low = pos_vid - 2.5u
let const.high = pos_vid + 2.5u
dc vid $&low $&high 5u
let vod = v(outp) - v(outn)
let pos_low_vid_uv = 1e6 * v(id)[0]
let pos_low_vod_v = vod[0]
let pos_high_vid_uv = 1e6 * v(id)[1]
let pos_high_vod_v = vod[1]
print pos_low_vid_uv pos_low_vod_v pos_high_vid_uv pos_high_vod_v

let const.low = neg_vid - 2.5u
let const.high = neg_vid + 2.5u
dc vid $&low $&high 5u
let vod = v(outp) - v(outn)
let neg_low_vid_uv = 1e6 * v(id)[0]
let neg_low_vod_v = vod[0]
let neg_high_vid_uv = 1e6 * v(id)[1]
let neg_high_vod_v = vod[1]
print neg_low_vid_uv neg_low_vod_v neg_high_vid_uv neg_high_vod_v
.endc

.end
