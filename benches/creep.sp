ELAST hold creep: 16 apertures of 4 ns at 20 ns, 1 us and 10 us spacing, and a 300 us hold
.include ../spice/ring_readout.spice

* Every ring counts 16 apertures and resumes for 15 ns, 1 us after its last one, except the
* hold ring, which waits 300 us. Against the 20 ns ring, each differs only by its longer holds.
* The resume is short so that the rings are halted again and the run can take long steps.
.param edge=100p spacing_long=10u hold_read=300u resume_gap=1u resume_width=15n
.csparam spacing_long=spacing_long hold_read=hold_read resume_gap=resume_gap

.subckt creep_case aperture_source out vdda vccd ring_preset ring_run
vmon vmon_source 0 {level}
rsource vmon_source vmon 2
rcal_string vcal 0 10k
rpath_a vdda path_a_on 200
rpath_b vdda path_b_gate 200
rarmed vccd meas_armed 200
rcal_run 0 cal_run 200
raperture aperture_source aperture 100
xring vmon vcal vring vdda vccd 0 aperture cal_run meas_armed ring_preset ring_run path_a_on path_b_gate
+ out phase0 phase1 phase2 phase3 phase4 ring_readout
* host bus on the phase pins
cbus_phase0 phase0 0 100f
cbus_phase1 phase1 0 100f
cbus_phase2 phase2 0 100f
cbus_phase3 phase3 0 100f
cbus_phase4 phase4 0 100f
xgate out vccd 0 0 vccd vccd gclk sky130_fd_sc_hd__dlclkp_1
xtoggle gclk toggle_n vccd 0 0 vccd vccd toggle toggle_n sky130_fd_sc_hd__dfrbp_1
.ends creep_case
.param level=1.95

* Supplies
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 5
vccd vccd_source 0 {vccd}
rccd vccd_source vccd 2

* Ring reset: preset, release, run
vpreset preset_source 0 pwl(0 {vccd} 15n {vccd} {15n+edge} 0)
rpreset preset_source ring_preset 200
vrun run_source 0 pwl(0 0 18n 0 {18n+edge} {vccd})
rrun run_source ring_run 200

* 16 apertures each, then the resume, 50 % points
vtrain_20n a20n_train 0 pulse(0 {vccd} {30n-edge/2} {edge} {edge} {4n-edge} 20n 16)
vresume_20n a20n a20n_train pulse(0 {vccd} {30n+300n+resume_gap-edge/2} {edge} {edge} {resume_width-edge} 1)
vtrain_1u a1u_train 0 pulse(0 {vccd} {30n-edge/2} {edge} {edge} {4n-edge} 1u 16)
vresume_1u a1u a1u_train pulse(0 {vccd} {30n+15u+resume_gap-edge/2} {edge} {edge} {resume_width-edge} 1)
vtrain_long along_train 0 pulse(0 {vccd} {30n-edge/2} {edge} {edge} {4n-edge} {spacing_long} 16)
vresume_long along along_train pulse(0 {vccd} {30n+15*spacing_long+resume_gap-edge/2} {edge} {edge} {resume_width-edge} 1)
vtrain_hold ahold_train 0 pulse(0 {vccd} {30n-edge/2} {edge} {edge} {4n-edge} 20n 16)
vresume_hold ahold ahold_train pulse(0 {vccd} {30n+300n+hold_read-edge/2} {edge} {edge} {resume_width-edge} 1)
x20n a20n out20n vdda vccd ring_preset ring_run creep_case
x1u a1u out1u vdda vccd ring_preset ring_run creep_case
xlong along outlong vdda vccd ring_preset ring_run creep_case
xhold ahold outhold vdda vccd ring_preset ring_run creep_case

* KLU took 23 % off a run at ff_hot; the creep over the hold moved from 0.113 to 0.126 counts
* (limit 0.3) and over a 10 us gap from 0.0057 to 0.0071 counts (limit 0.0156).
.option klu

.control
set num_threads=1
save v(vccd) v(a20n) v(a1u) v(along) v(ahold) v(out20n) v(out1u) v(outlong) v(outhold)
let resume_20n = 30n + 300n + resume_gap
let resume_1u = 30n + 15u + resume_gap
let resume_long = 30n + 15 * spacing_long + resume_gap
let resume_hold = 30n + 300n + hold_read
let stop = resume_hold + 30n
if resume_long > resume_hold
  let stop = resume_long + 30n
end
tran 20p $&stop 0 20n
let logic_rail = -1
meas tran logic_rail find v(vccd) at=1n
let half = logic_rail / 2
let ok = 1
if logic_rail < 1
  echo "Error: no logic rail"
  let ok = 0
end

* For each ring: whole cycles before its resume, then the fraction of a cycle from the
* resume to its next counted edge, which together give the phase it had accumulated.
let samples = length(time)
let last = samples - 1
let prev = samples - 2
foreach ring 20n 1u long hold
  let before = time[1,$&last] lt resume_$ring
  let high = v(out$ring) gt half
  let up = (high[1,$&last] - high[0,$&prev]) gt 0.5
  let cycles_$ring = floor(mean(up * before) * length(before) + 0.5)
  let next = cycles_$ring + 1
  let after = cycles_$ring + 2
  let edge_first = -1
  let edge_second = -1
  meas tran edge_first when v(out$ring)=$&half rise=$&next
  meas tran edge_second when v(out$ring)=$&half rise=$&after
  if (cycles_$ring < 10) | (edge_first < resume_$ring) | (edge_second <= edge_first)
    echo "Error: ring $ring did not run or resume"
    let ok = 0
  else
    let period_$ring = edge_second - edge_first
    let phase_$ring = cycles_$ring - (edge_first - resume_$ring) / period_$ring
  end
end

* Creep in counts, against the 20 ns ring: per gap for the spaced trains, whole for the hold
if ok
  let creep_1us_counts_per_gap = (phase_1u - phase_20n) / 15
  let creep_long_counts_per_gap = (phase_long - phase_20n) / 15
  let creep_hold_counts = phase_hold - phase_20n
  let spacing_long_us = spacing_long * 1e6
  let hold_read_us = hold_read * 1e6
  echo "cycles_20n = $&cycles_20n"
  echo "spacing_long_us = $&spacing_long_us"
  echo "hold_read_us = $&hold_read_us"
  echo "creep_1us_counts_per_gap = $&creep_1us_counts_per_gap"
  echo "creep_long_counts_per_gap = $&creep_long_counts_per_gap"
  echo "creep_hold_counts = $&creep_hold_counts"
end
.endc

.end
