ELAST model: short ring run from the aperture pin, period, start phase, state shares, rail and current

* supplies, ring reset and one long aperture from 30 ns
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 5
vccd vccd_source 0 {vccd}
rccd vccd_source vccd 2
vlevel level 0 {level}
vpreset preset_source 0 pwl(0 {vccd} 15n {vccd} {15n+edge} 0)
rpreset preset_source ring_preset 200
vrun run_source 0 pwl(0 0 18n 0 {18n+edge} {vccd})
rrun run_source ring_run 200
vwindow window_source 0 pwl(0 0 {30n-edge/2} 0 {30n+edge/2} {vccd})
xring window_source out vring level vdda vccd ring_preset ring_run model_ring

.option klu

.control
set num_threads=1
save v(vccd) v(out) v(vring) v(xring.xring.xcore.enable) i(vlevel) v(xring.xring.xbuffer0.schmitt)
+ v(xring.xring.xbuffer1.schmitt) v(xring.xring.xbuffer2.schmitt) v(xring.xring.xbuffer3.schmitt)
+ v(xring.xring.xbuffer4.schmitt)
tran 10p $&stop 0 100p
let ok = 1
let logic_rail = -1
meas tran logic_rail find v(vccd) at=1n
let half = logic_rail / 2
let ring_half = -1
meas tran ring_half find v(vring) at=29n
let ring_half = ring_half / 2
let enable_rise = -1
meas tran enable_rise when v(xring.xring.xcore.enable)=$&ring_half rise=1 td=29n
if (logic_rail < 1) | (ring_half < 0.5) | (enable_rise < 29n)
  echo "error: no rails or no enable"
  let ok = 0
end

* first six edges for the start phase, then the period over ten cycles
let previous = enable_rise
foreach rise 1 2 3 4 5 6 13
  let edge_time = -1
  meas tran edge_time when v(out)=$&half rise=$rise td=29n
  if edge_time <= previous
    echo "error: edge $rise missing"
    let ok = 0
  end
  let edge_$rise = edge_time
  let previous = edge_time
end

* The counter takes an edge once the count buffer's Schmitt stage has flipped, even if the ring
* stops before the edge reaches the output, so the model needs the delay from there to the output.
let commit = -1
meas tran commit when v(xring.xring.xbuffer3.schmitt)=$&ring_half rise=3 td=29n
if (commit < edge_2) | (commit > edge_3)
  echo "error: count buffer Schmitt stage not found before edge 3"
  let ok = 0
end

if ok
  let period_ns = (edge_13 - edge_3) / 10 * 1e9
  let output_delay_ns = (edge_3 - commit) * 1e9
  let rail_v = -1
  let current_ua = 1
  meas tran rail_v avg v(vring) from=$&edge_3 to=$&edge_13
  meas tran current_ua avg i(vlevel) from=$&edge_3 to=$&edge_13
  let current_ua = -current_ua * 1e6
  if (rail_v < 1) | (current_ua <= 0)
    echo "error: rail or current not measured"
    let ok = 0
  end
end

* every crossing of the phase bits after the start, for the state shares
let samples = length(time)
let last = samples - 1
let prev = samples - 2
let running = time[1,$&last] gt 29n
*> read-out

if ok
  echo "period_ns = $&period_ns"
  echo "output_delay_ns = $&output_delay_ns"
  echo "enable_s = $&enable_rise"
  echo "edge1_s = $&edge_1"
  echo "edge2_s = $&edge_2"
  echo "edge3_s = $&edge_3"
  echo "edge4_s = $&edge_4"
  echo "edge5_s = $&edge_5"
  echo "edge6_s = $&edge_6"
  echo "edge13_s = $&edge_13"
  echo "rail_v = $&rail_v"
  echo "current_ua = $&current_ua"
end
.endc

.end
