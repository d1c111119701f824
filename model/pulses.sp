ELAST model: a short train of 4 ns apertures against one window of the same length

* Both rings resume together after the train, and the first edges after that give the
* fraction of a cycle each one had left. The window has one pair of aperture edges of its
* own, so the difference holds the error of one pulse fewer than the train.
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
vwindow window_source 0 pwl(0 0 {30n-edge/2} 0 {30n+edge/2} {vccd} {30n+pulses*4n-edge/2} {vccd}
+ {30n+pulses*4n+edge/2} 0 {resume-edge/2} 0 {resume+edge/2} {vccd})
vtrain train_source resume_source pulse(0 {vccd} {30n-edge/2} {edge} {edge} {4n-edge} 20n {pulses})
vresume resume_source 0 pwl(0 0 {resume-edge/2} 0 {resume+edge/2} {vccd})
xwindow window_source out_window vring_window level vdda vccd ring_preset ring_run model_ring
xtrain train_source out_train vring_train level vdda vccd ring_preset ring_run model_ring

.option trtol=1 reltol=1e-4 klu

.control
set num_threads=1
save v(vccd) v(out_window) v(out_train)
* A tight truncation-error control with at most 100 ps in the gaps, as in the gating testbench
let stop = resume + 40n
tran 10p $&stop 0 100p
let ok = 1
let logic_rail = -1
meas tran logic_rail find v(vccd) at=1n
let half = logic_rail / 2

let samples = length(time)
let last = samples - 1
let prev = samples - 2
let before = time[1,$&last] lt resume
foreach ring window train
  let high = v(out_$ring) gt half
  let up = (high[1,$&last] - high[0,$&prev]) gt 0.5
  let cycles_$ring = floor(mean(up * before) * length(before) + 0.5)
  let next = cycles_$ring + 1
  let after = cycles_$ring + 2
  let edge_first = -1
  let edge_second = -1
  meas tran edge_first when v(out_$ring)=$&half rise=$&next
  meas tran edge_second when v(out_$ring)=$&half rise=$&after
  if (cycles_$ring < 4) | (edge_first < resume) | (edge_second <= edge_first)
    echo "error: ring $ring did not run or resume"
    let ok = 0
  else
    let period_$ring = edge_second - edge_first
    let phase_$ring = cycles_$ring - (edge_first - resume) / period_$ring
  end
end

if ok
  let pulse_error_ps = (phase_train - phase_window) * period_window / (pulses - 1) * 1e12
  let period_ns = period_window * 1e9
  echo "cycles_window = $&cycles_window"
  echo "cycles_train = $&cycles_train"
  echo "phase_window = $&phase_window"
  echo "phase_train = $&phase_train"
  echo "period_ns = $&period_ns"
  echo "pulse_error_ps = $&pulse_error_ps"
end
.endc

.end
