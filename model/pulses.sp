ELAST model: one train of apertures from the preset, read at a resume after the longest train

* The model runs this deck once for each train length, all with the same resume, once the longest
* train is over; the ring then runs for a few periods. The first edge after the resume gives the
* fraction of a cycle the train had left, and the next ones the continuous period that the train
* is held against. One ring a run: where both trains shared one run, the shorter train's ring,
* halted over the longer train's pulses, took 28 % of it at 1.50 V and 39 % at 1.95 V (tt).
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
vtrain train_source resume_source pulse(0 {vccd} {30n-edge/2} {edge} {edge} {4n-edge} 20n {pulses})
xring train_source out vring level vdda vccd ring_preset ring_run model_ring

* trtol=1 at the default reltol moved the per-pulse error by less than 2 ps against reltol=1e-4
* (1.50 and 1.95 V, tt, schematic) and took half the time. A run for each train in place of both
* trains in one run moved it by +2.4 ps at 1.50 V and -2.0 ps at 1.95 V (tt, extracted core); the
* default trtol moved it by 11 ps at 1.95 V.
.option trtol=1 klu

.control
set num_threads=1
save v(vccd) v(out)
let stop = resume + run
tran 10p $&stop 0 1n
let ok = 1
let logic_rail = -1
meas tran logic_rail find v(vccd) at=1n
let half = logic_rail / 2

let samples = length(time)
let last = samples - 1
let prev = samples - 2
let before = time[1,$&last] lt resume
let high = v(out) gt half
let up = (high[1,$&last] - high[0,$&prev]) gt 0.5
let cycles = floor(mean(up * before) * length(before) + 0.5)
let first = cycles + 1
let fourth = cycles + 4
let edge_first = -1
let edge_fourth = -1
meas tran edge_first when v(out)=$&half rise=$&first
meas tran edge_fourth when v(out)=$&half rise=$&fourth
if (logic_rail < 1) | (edge_first < resume) | (edge_fourth <= edge_first)
  echo "error: the ring did not run or resume"
  let ok = 0
end

if ok
  let period = (edge_fourth - edge_first) / 3
  let phase = cycles - (edge_first - resume) / period
  let period_ns = period * 1e9
  echo "phase = $&phase"
  echo "period_ns = $&period_ns"
end
.endc

.end
