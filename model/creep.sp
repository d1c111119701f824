ELAST model: the same train read at once and after the read-time limit

vdda vdda_source 0 {vdd}
rdda vdda_source vdda 5
vccd vccd_source 0 {vccd}
rccd vccd_source vccd 2
vlevel level 0 {level}
vpreset preset_source 0 pwl(0 {vccd} 15n {vccd} {15n+edge} 0)
rpreset preset_source ring_preset 200
vrun run_source 0 pwl(0 0 18n 0 {18n+edge} {vccd})
rrun run_source ring_run 200

* Both rings take the same train, then one resumes at once and the other after the hold
vnow_train now_train 0 pulse(0 {vccd} {30n-edge/2} {edge} {edge} {4n-edge} 20n {pulses})
vnow now now_train pwl(0 0 {resume-edge/2} 0 {resume+edge/2} {vccd} {resume+15n-edge/2} {vccd} {resume+15n+edge/2} 0)
vheld_train held_train 0 pulse(0 {vccd} {30n-edge/2} {edge} {edge} {4n-edge} 20n {pulses})
vheld held held_train pwl(0 0 {resume+hold-edge/2} 0 {resume+hold+edge/2} {vccd}
+ {resume+hold+15n-edge/2} {vccd} {resume+hold+15n+edge/2} 0)
xnow now out_now vring_now level vdda vccd ring_preset ring_run model_ring
xheld held out_held vring_held level vdda vccd ring_preset ring_run model_ring

* trtol=1 and reltol=1e-4 gave the same creep with 20 ns and 100 ns steps over the hold (tt),
* where the default tolerances moved the phase of both rings by up to 0.12 of a cycle. Runs of
* the same deck still differ by up to 0.06 counts (tt: +0.025 and -0.035).
.option trtol=1 reltol=1e-4 klu

.control
set num_threads=1
save v(vccd) v(out_now) v(out_held)
let stop = resume + hold + 30n
tran 20p $&stop 0 100n
let ok = 1
let logic_rail = -1
meas tran logic_rail find v(vccd) at=1n
let half = logic_rail / 2

let samples = length(time)
let last = samples - 1
let prev = samples - 2
let resume_now = resume
let resume_held = resume + hold
foreach ring now held
  let before = time[1,$&last] lt resume_$ring
  let high = v(out_$ring) gt half
  let up = (high[1,$&last] - high[0,$&prev]) gt 0.5
  let cycles_$ring = floor(mean(up * before) * length(before) + 0.5)
  let next = cycles_$ring + 1
  let after = cycles_$ring + 2
  let edge_first = -1
  let edge_second = -1
  meas tran edge_first when v(out_$ring)=$&half rise=$&next
  meas tran edge_second when v(out_$ring)=$&half rise=$&after
  if (cycles_$ring < 4) | (edge_first < resume_$ring) | (edge_second <= edge_first)
    echo "error: ring $ring did not run or resume"
    let ok = 0
  else
    let phase_$ring = cycles_$ring - (edge_first - resume_$ring) / (edge_second - edge_first)
  end
end

if ok
  let creep_counts = phase_held - phase_now
  echo "phase_now = $&phase_now"
  echo "phase_held = $&phase_held"
  echo "creep_counts = $&creep_counts"
end
.endc

.end
