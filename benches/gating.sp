ELAST gating: 128 apertures of 4 ns against one 512 ns window, vring from vmon at the level given
.include ../spice/ring_readout.spice

.param level=1.95
.param edge=100p
.param lead=0

* The test circuit: each ring with its rail path, counter load and bench drivers, the supplies
* and the ring reset
.include gating_case.spice

* Apertures of 4 ns and 512 ns at their 50 % points
* Both rings resume together at 2600 ns, which lets the bench read the fraction of a cycle.
vwindow window_source 0 pwl(0 0 {30n-edge/2} 0 {30n+edge/2} {vccd} {542n+lead-edge/2} {vccd} {542n+lead+edge/2} 0
+ {2600n-edge/2} 0 {2600n+edge/2} {vccd})
vpulses pulsed_source first_source pulse(0 {vccd} {30n-edge/2} {edge} {edge} {4n-edge} 20n 128)
vresume resume_source 0 pwl(0 0 {2600n-edge/2} 0 {2600n+edge/2} {vccd})

* lead lengthens the first aperture of both rings, which moves the phase at which every later
* pulse stops the ring (make phase-sweep). The extension takes over as the first pulse falls.
vlead first_source resume_source pwl(0 0 {34n-edge/2} 0 {34n+edge/2} {lead > 0 ? vccd : 0}
+ {34n+max(lead,2*edge)-edge/2} {lead > 0 ? vccd : 0} {34n+max(lead,2*edge)+edge/2} 0)
xcontinuous window_source out_continuous vdda vccd ring_preset ring_run vring_continuous gating_case
xpulsed pulsed_source out_pulsed vdda vccd ring_preset ring_run vring_pulsed gating_case

.option trtol=1 reltol=1e-3 klu

.control
set num_threads=1
save v(vccd) v(out_continuous) v(out_pulsed) v(vring_continuous) v(vring_pulsed)
+ v(xpulsed.phase0) v(xpulsed.phase1) v(xpulsed.phase2) v(xpulsed.phase3) v(xpulsed.phase4)
+ v(xcontinuous.phase0) v(xcontinuous.phase1) v(xcontinuous.phase2) v(xcontinuous.phase3) v(xcontinuous.phase4)
+ v(xpulsed.xring.xcore.enable) v(xcontinuous.xring.xcore.enable)
+ v(xpulsed.xring.xbuffer3.schmitt) v(xcontinuous.xring.xbuffer3.schmitt)
* Step size is left to a tight truncation-error control, with at most 100 ps in the gaps.
* A fixed 20 ps step read the per-pulse error 15 ps low at 1.50 V, tt. reltol 1e-3 halves the run
* against 1e-4 with the five count buffers, and read 6 ps a pulse lower at tt and 1.50 V and 3 ps
* lower at ff_hot and 1.95 V on the folded core.
tran 10p 2650n 0 100p
let logic_rail = -1
meas tran logic_rail find v(vccd) at=1n
let half = logic_rail / 2
let resume = 2600n
let ok = 1

* Whole ring cycles before resuming, counted at the buffer output, and the first edges after
* resuming, which give the fraction of a cycle each ring had left
benches/resume_edges.ctl continuous
benches/resume_edges.ctl pulsed
if (cycles_continuous < 20) | (edge_continuous < resume) | (edge_pulsed < resume) | (edge_continuous_2 <= edge_continuous)
  echo "error: ring did not run or resume"
  let ok = 0
end

* The continuous window has one pair of aperture edges of its own, so the
* difference holds the error of 127 pulses.
if ok
  let period = edge_continuous_2 - edge_continuous
  let difference = (cycles_pulsed - cycles_continuous) - (edge_pulsed - edge_continuous) / period
  let count_difference = abs(difference)
  let pulse_error_ps = difference * period / 127 * 1e12
  let period_ns = period * 1e9
  echo "cycles_continuous = $&cycles_continuous"
  echo "cycles_pulsed = $&cycles_pulsed"
  echo "period_ns = $&period_ns"
  echo "signed_difference = $&difference"
  echo "count_difference = $&count_difference"
  echo "pulse_error_ps = $&pulse_error_ps"
end

* Phase pins of the pulsed ring late in every gap, and of both rings before resuming
* A pin away from either rail prints as its fraction of vccd, which the post step cannot place.
let hold = 0
while hold < 128
  let read_at = 49n + hold * 20n
  foreach pin 0 1 2 3 4
    let pin_level = -1
    meas tran pin_level find v(xpulsed.phase{$pin}) at=$&read_at
    let pin_fraction = pin_level / logic_rail
    if (pin_fraction gt 0.8) | (pin_fraction lt 0.2)
      let pin_fraction = pin_fraction gt 0.5
    end
    echo "hold{$&hold}_phase{$pin} = $&pin_fraction"
  end
  let hold = hold + 1
end
let read_at = resume - 1n
foreach ring pulsed continuous
  foreach pin 0 1 2 3 4
    let pin_level = -1
    meas tran pin_level find v(x{$ring}.phase{$pin}) at=$&read_at
    let pin_fraction = pin_level / logic_rail
    if (pin_fraction gt 0.8) | (pin_fraction lt 0.2)
      let pin_fraction = pin_fraction gt 0.5
    end
    echo "end_{$ring}_phase{$pin} = $&pin_fraction"
  end
end

* Fraction of a cycle each ring had left, from its own enable rising on resume to the tap
* buffer's Schmitt output, which flips as the tap crosses the trip point that the held code reads
* Note that the held code leads this timing by the Schmitt stage's own delay, because a node
* halted just past its trip point still flips its buffer. On the continuous ring at ff_hot and
* 1.95 V the halt fell 0.491 of a period after the last counted edge and the resume agreed within
* 0.004, but the code read state 5, which the ring bench starts at 0.512 there.
foreach ring pulsed continuous
  let ring_rail = -1
  let ring_enable = -1
  meas tran ring_rail find v(vring_{$ring}) at=$&resume
  let node_half = ring_rail / 2
  meas tran ring_enable when v(x{$ring}.xring.xcore.enable)=$&node_half rise=1 td=$&resume
  let edge_ring = -1
  let edge_ring_2 = -1
  meas tran edge_ring when v(x{$ring}.xring.xbuffer3.schmitt)=$&node_half rise=1 td=$&resume
  meas tran edge_ring_2 when v(x{$ring}.xring.xbuffer3.schmitt)=$&node_half rise=2 td=$&resume
  if (ring_enable > resume) & (edge_ring > ring_enable) & (edge_ring_2 > edge_ring)
    let cycles_ring = cycles_{$ring}
    let resume_fraction = (edge_ring - ring_enable) / (edge_ring_2 - edge_ring)
    echo "resume_count_{$ring} = $&cycles_ring"
    echo "resume_fraction_{$ring} = $&resume_fraction"
  else
    echo "error: $ring ring did not resume from its enable"
  end
end
.endc

.end
