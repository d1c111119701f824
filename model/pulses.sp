ELAST model: trains of two lengths from the preset, both read at one resume

* Both trains resume together once the long one is over and run for a few periods. The first
* edge after the resume gives the fraction of a cycle each had left, and the next ones the
* continuous period that the trains are held against.
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 5
vccd vccd_source 0 {vccd}
rccd vccd_source vccd 2
vlevel level 0 {level}
vpreset preset_source 0 pwl(0 {vccd} 15n {vccd} {15n+edge} 0)
rpreset preset_source ring_preset 200
vrun run_source 0 pwl(0 0 18n 0 {18n+edge} {vccd})
rrun run_source ring_run 200

* apertures at their 50 % points
vresume resume_source 0 pwl(0 0 {resume-edge/2} 0 {resume+edge/2} {vccd})
vshort short_source resume_source pulse(0 {vccd} {30n-edge/2} {edge} {edge} {4n-edge} 20n {short})
vlong long_source resume_source pulse(0 {vccd} {30n-edge/2} {edge} {edge} {4n-edge} 20n {long})
xshort short_source out_short vring_short level vdda vccd ring_preset ring_run model_ring
xlong long_source out_long vring_long level vdda vccd ring_preset ring_run model_ring

* trtol=1 at the default reltol moved the per-pulse error by less than 2 ps against reltol=1e-4
* (1.50 and 1.95 V, tt, schematic) and took half the time.
.option trtol=1 klu

.control
set num_threads=1
save v(vccd) v(out_short) v(out_long)
let stop = resume + run
tran 10p $&stop 0 1n
let ok = 1
let logic_rail = -1
meas tran logic_rail find v(vccd) at=1n
let half = logic_rail / 2

let samples = length(time)
let last = samples - 1
let prev = samples - 2
let at = resume
foreach ring short long
  let before = time[1,$&last] lt at
  let high = v(out_$ring) gt half
  let up = (high[1,$&last] - high[0,$&prev]) gt 0.5
  let cycles = floor(mean(up * before) * length(before) + 0.5)
  let first = cycles + 1
  let fourth = cycles + 4
  let edge_first = -1
  let edge_fourth = -1
  meas tran edge_first when v(out_$ring)=$&half rise=$&first
  meas tran edge_fourth when v(out_$ring)=$&half rise=$&fourth
  if (edge_first < at) | (edge_fourth <= edge_first)
    echo "error: ring $ring did not run or resume"
    let ok = 0
  else
    let period = (edge_fourth - edge_first) / 3
    let phase = cycles - (edge_first - at) / period
    let period_$ring = period
    echo "phase_$ring = $&phase"
  end
end

if ok
  let period_ns = (period_short + period_long) / 2 * 1e9
  echo "period_ns = $&period_ns"
end
.endc

.end
