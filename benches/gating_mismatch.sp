ELAST gating mismatch: 32 apertures of 4 ns against one 128 ns window, vring from vmon at 1.50 V
.include ../spice/ring_readout.spice

.param level=1.50
.param edge=100p

* The test circuit: each ring with its rail path, counter load and bench drivers, the supplies
* and the ring reset
.include gating_case.spice

* Apertures of 4 ns and 128 ns at their 50 % points
* Both rings resume together at 700 ns, which lets the bench read the fraction of a cycle.
vwindow window_source 0 pwl(0 0 {30n-edge/2} 0 {30n+edge/2} {vccd} {158n-edge/2} {vccd} {158n+edge/2} 0
+ {700n-edge/2} 0 {700n+edge/2} {vccd})
vpulses pulsed_source resume_source pulse(0 {vccd} {30n-edge/2} {edge} {edge} {4n-edge} 20n 32)
vresume resume_source 0 pwl(0 0 {700n-edge/2} 0 {700n+edge/2} {vccd})
xcontinuous window_source out_continuous vdda vccd ring_preset ring_run vring_continuous gating_case
xpulsed pulsed_source out_pulsed vdda vccd ring_preset ring_run vring_pulsed gating_case

.option trtol=1 reltol=1e-3 klu

.control
set num_threads=1
save v(vccd) v(out_continuous) v(out_pulsed) v(vring_continuous) v(vring_pulsed)
* Step size is left to a tight truncation-error control, with at most 100 ps in the gaps.
* A fixed 20 ps step read the per-pulse error 15 ps low at 1.50 V, tt. reltol 1e-3 halves the run
* against 1e-4 with the five count buffers, and read 6 ps a pulse lower at tt and 1.50 V and 3 ps
* lower at ff_hot and 1.95 V on the folded core.
tran 10p 750n 0 100p
let logic_rail = -1
meas tran logic_rail find v(vccd) at=1n
let half = logic_rail / 2
let resume = 700n
let ok = 1

* Whole ring cycles before resuming, counted at the buffer output, and the first edges after
* resuming, which give the fraction of a cycle each ring had left
benches/resume_edges.ctl continuous
benches/resume_edges.ctl pulsed
if (cycles_continuous < 12) | (edge_continuous < resume) | (edge_pulsed < resume) | (edge_continuous_2 <= edge_continuous) | (edge_pulsed_2 <= edge_pulsed)
  echo "error: ring did not run or resume"
  let ok = 0
end

* Under mismatch the two rings run at periods a few percent apart, so each ring's running time
* is taken in its own period, measured after resuming. A ring that counted N edges has run
* N + start_phase - (next edge - resume) / period cycles. start_phase is the ring bench's figure
* at tt, 1.50 V, and its spread moves the result by well under 1 ps.
* The continuous window has one pair of aperture edges of its own, so the
* difference holds the error of 31 pulses.
if ok
  let start_phase = 0.34
  let period = edge_continuous_2 - edge_continuous
  let period_pulsed = edge_pulsed_2 - edge_pulsed
  let time_continuous = (cycles_continuous + start_phase - (edge_continuous - resume) / period) * period
  let time_pulsed = (cycles_pulsed + start_phase - (edge_pulsed - resume) / period_pulsed) * period_pulsed
  let difference = (time_pulsed - time_continuous) / period
  let count_difference = abs(difference)
  let pulse_error_ps = (time_pulsed - time_continuous) / 31 * 1e12
  let period_ns = period * 1e9
  echo "cycles_continuous = $&cycles_continuous"
  echo "cycles_pulsed = $&cycles_pulsed"
  echo "period_ns = $&period_ns"
  echo "signed_difference = $&difference"
  echo "count_difference = $&count_difference"
  echo "pulse_error_ps = $&pulse_error_ps"
end
.endc

.end
