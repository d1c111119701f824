ELAST model: one 64-cycle aperture, the count the counter would hold

* supplies, ring reset and the aperture, 1280 ns between its 50 % points
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 5
vccd vccd_source 0 {vccd}
rccd vccd_source vccd 2
vlevel level 0 {level}
vpreset preset_source 0 pwl(0 {vccd} 15n {vccd} {15n+edge} 0)
rpreset preset_source ring_preset 200
vrun run_source 0 pwl(0 0 18n 0 {18n+edge} {vccd})
rrun run_source ring_run 200
vwindow window_source 0 pwl(0 0 {30n-edge/2} 0 {30n+edge/2} {vccd}
+ {30n+window-edge/2} {vccd} {30n+window+edge/2} 0)
xring window_source out vring level vdda vccd ring_preset ring_run model_ring

.option klu

.control
set num_threads=1
save v(vccd) v(out)
let stop = 30n + window + 20n
tran 10p $&stop 0 100p
let ok = 1
let logic_rail = -1
meas tran logic_rail find v(vccd) at=1n
let half = logic_rail / 2

* rising edges at the buffer output, every one of them counted
let samples = length(time)
let last = samples - 1
let prev = samples - 2
let high = v(out) gt half
let up = (high[1,$&last] - high[0,$&prev]) gt 0.5
let count = floor(mean(up) * length(up) + 0.5)
let last_edge = -1
meas tran last_edge when v(out)=$&half rise=$&count
let closed = 30n + window
if (logic_rail < 1) | (count < 20) | (last_edge < 30n) | (last_edge > closed + 5n)
  echo "error: ring did not run or did not stop"
  let ok = 0
end
if ok
  echo "count = $&count"
  echo "last_edge_s = $&last_edge"
end
.endc

.end
