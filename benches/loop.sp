ELAST loop bench: regulator loop gain, start-up, restart from the 1.95 V tap and tap-step settling, peak vring
.include ../spice/ring_readout.spice
.include ../spice/regulator.spice
.include ../spice/path_b_driver.spice
.include sequence.spice

* acmode = 1 holds every control at its loop-gain level (enabled, 1.95 V tap, ring halted).
* ring_load_a is the bench sink for the running case.
.param acmode=0 ring_load_a=0

* supplies and references
vdda_source vdda_in 0 {vdd}
rdda vdda_in vdda 1
vccd_source vccd_in 0 {vccd}
rccd vccd_in vccd 1
vref_source vref_in 0 1.2
rref vref_in vref 100
ibias_source vdda ibias 10u
vmon_source vmon_in 0 1.8
rmon vmon_in vmon 1

* sequencer levels at vccd swing
* Start from vcal = 0 on the 1.50 V tap, the tap steps, then a reset during the 1.95 V tap,
* released at once, so the restart gives the regulator the least time the logic allows to
* return to its start state.
.param on={(1-acmode)*vccd} off={acmode*vccd}
venable enable_source 0 pwl(0 {off} {regulator_start} {off} {regulator_start+edge} {vccd}
+ {reset_time} {vccd} {reset_time+edge} {off} {restart} {off} {restart+edge} {vccd})
renable enable_source enable_in 200
vpath_b path_b_source 0 pwl(0 {off} {path_b_close} {off} {path_b_close+edge} {vccd}
+ {reset_time} {vccd} {reset_time+edge} {off} {restart_path_b} {off} {restart_path_b+edge} {vccd})
rpath_b path_b_source path_b_in 200
vsel0 sel0_source 0 pwl(0 {on} {tap1_step} {on} {tap1_step+edge} 0 {restart} 0 {restart+edge} {on})
rsel0 sel0_source sel0_in 200
vsel1 sel1_source 0 pwl(0 0 {tap1_step} 0 {tap1_step+edge} {on} {tap2_step} {on} {tap2_step+edge} 0)
rsel1 sel1_source sel1_in 200
vsel2 sel2_source 0 pwl(0 0 {tap2_step} 0 {tap2_step+edge} {on} {tap3_step} {on} {tap3_step+edge} 0)
rsel2 sel2_source sel2_in 200
vsel3 sel3_source 0 pwl(0 {off} {tap3_step} {off} {tap3_step+edge} {vccd} {reset_time} {vccd} {reset_time+edge} {off})
rsel3 sel3_source sel3_in 200
vcal_run cal_run_source 0 pwl(0 0 {path_b_close} 0 {path_b_close+edge} {on} {reset_time} {on} {reset_time+edge} 0
+ {restart_path_b} 0 {restart_path_b+edge} {on})
rcal_run cal_run_source cal_run 50
vring_run ring_run_source 0 {vccd}
rring_run ring_run_source ring_run 50
vlow low_source 0 0
rlow_aperture low_source aperture 50
rlow_armed low_source meas_armed 50
rlow_preset low_source ring_preset 50
rlow_path_a low_source path_a_on 200

* level shifters and the path B driver, as in the IP
xshift_regulator enable_in reg_on reg_off vccd vdda 0 level_shifter
xshift_path_b path_b_in path_b_on path_b_off vccd vdda 0 level_shifter
xdrive_path_b path_b_on path_b_gate vdda 0 path_b_driver
xshift_tap0 sel0_in tap0 tap0_off vccd vdda 0 level_shifter
xshift_tap1 sel1_in tap1 tap1_off vccd vdda 0 level_shifter
xshift_tap2 sel2_in tap2 tap2_off vccd vdda 0 level_shifter
xshift_tap3 sel3_in tap3 tap3_off vccd vdda 0 level_shifter

* regulator with its loop opened by a Middlebrook probe (zero in the transient runs)
xregulator vcal vref ibias reg_on reg_off tap0 tap1 tap2 tap3 vdda 0 fb_string fb_amp regulator_loop
vprobe fb_amp fb_string dc 0 ac 0
iprobe 0 fb_amp dc 0 ac 0

* ring on vcal through path B with the count buffer and clock gate; vring_meter measures the ring's current
vring_meter vcal vcal_ring 0
xring vmon vcal_ring vring vdda vccd 0 aperture cal_run meas_armed ring_preset ring_run path_a_on path_b_gate
+ ring_clock phase0 phase1 phase2 phase3 phase4 ring_readout
* host bus on the phase pins
cbus_phase0 phase0 0 100f
cbus_phase1 phase1 0 100f
cbus_phase2 phase2 0 100f
cbus_phase3 phase3 0 100f
cbus_phase4 phase4 0 100f
xwindow ring_clock window_open 0 0 vccd vccd gated_clock sky130_fd_sc_hd__dlclkp_1
rwindow_open vccd window_open 50
cwire_ring_clock ring_clock 0 5f
cwire_gated_clock gated_clock 0 5f

* average running-ring current drawn by the bench in the running loop-gain case
iring_load vcal 0 {ring_load_a}

* 5 ns filter on vcal for the settling figure; the ring's own ripple would trip a 2 mV band
rfilter vcal vcal_filtered 5k
cfilter vcal_filtered 0 1p

* KLU took 10 % off a run at tt; the phase margins and settling times were unchanged, and peak
* vring and the restart level moved by 0.02 and 0.01 mV.
.option klu

.control
set num_threads=1

* start-up from vcal = 0, tap steps, restart from the 1.95 V tap
tran 1n $&loop_end 0 50p
let tap3_settled = reset_time - 100n
let ring_current = 0
meas tran ring_current avg i(vring_meter) from=$&tap3_settled to=$&reset_time
let supply_current = 0
meas tran supply_current avg i(vdda_source) from=$&tap3_settled to=$&reset_time
let peak = 0
meas tran peak max v(vring)
let restart_vcal = 0
meas tran restart_vcal find v(vcal) at=$&reset_time
* lowest vring from the reset through the restart and path B closing again (design review C2)
let restart_low = 1
meas tran restart_low min v(vring) from=$&reset_time to=$&loop_end
set ring_current = "$&ring_current"
set supply_current = "$&supply_current"
set peak_vring = "$&peak"
set restart_vcal = "$&restart_vcal"
set restart_low = "$&restart_low"

* settling to 2 mV after each event on a 1 ns grid, final value from the last 100 ns of its span
* A crossing inside that last 100 ns means the event has not settled, and no figure is printed.
linearize v(vcal_filtered)
let vf = v(vcal_filtered)
let points = 0
let points = length(vf)

* event spans in ns, which are indices on that grid
let starts = vector(5)
let ends = vector(5)
let starts[0] = floor(1e9*regulator_start + 0.5)
let starts[1] = floor(1e9*tap1_step + 0.5)
let starts[2] = floor(1e9*tap2_step + 0.5)
let starts[3] = floor(1e9*tap3_step + 0.5)
let starts[4] = floor(1e9*restart + 0.5)
let ends[0] = starts[1]
let ends[1] = starts[2]
let ends[2] = starts[3]
let ends[3] = floor(1e9*reset_time + 0.5)
let ends[4] = floor(1e9*loop_end + 0.5)

set settle_all = 1e9
set settle_restart = 1e9
if points < ends[4] + 1
  echo "Error: filtered vcal is missing or short, no settling figure"
else
  let n = 0
  let worst = 0
  while n < 5
    let first = starts[n]
    let last = ends[n]
    let final = mean(vf[last-100,last])
    let k = last
    let crossing = first
    while k > first
      if abs(vf[k]-final) > 2m
        let crossing = k
        break
      end
      let k = k - 1
    end
    let dt = crossing - first
    echo "settling after event at $&first ns: $&dt ns, final $&final V"
    if crossing > last - 100
      echo "still moving in the last 100 ns after $&first ns, no settling figure"
      let worst = 1e9
    end
    if dt > worst
      let worst = dt
    end
    if n = 4
      set settle_restart = "$&dt"
    end
    let n = n + 1
  end
  set settle_all = "$&worst"
end

* loop gain at the 1.95 V tap, ring halted
alterparam acmode=1
reset
op
print v(vcal) v(xregulator.pass_gate)
alter vprobe ac=1
alter iprobe ac=0
ac dec 20 1 1g
set voltage_plot = $curplot
let tv = -v(fb_string)/v(fb_amp)
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1 1g
let ti = i(vprobe)/(1-i(vprobe))
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let crossover = 0
meas ac crossover when loop_db=0
let phase = 0
meas ac phase find loop_deg when loop_db=0
let gain = loop_db[0]
set crossover_idle = "$&crossover"
set phase_idle = "$&phase"
set gain_idle = "$&gain"

* same with the bench drawing the running ring's average current from vcal
alter vprobe ac=0
alter iprobe ac=0
alterparam ring_load_a = $ring_current
reset
alter vprobe ac=1
alter iprobe ac=0
ac dec 20 1 1g
set voltage_plot = $curplot
let tv = -v(fb_string)/v(fb_amp)
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1 1g
let ti = i(vprobe)/(1-i(vprobe))
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let crossover = 0
meas ac crossover when loop_db=0
let phase = 0
meas ac phase find loop_deg when loop_db=0
let gain = loop_db[0]
set crossover_running = "$&crossover"
set phase_running = "$&phase"
set gain_running = "$&gain"

* figures, each checked before it is printed
let ring_current_ua = 1e6*$ring_current
let supply_current_ua = -1e6*$supply_current
if $crossover_idle > 0
  let pm_idle_deg = $phase_idle + 180
  let dc_gain_idle_db = $gain_idle
  let crossover_idle_mhz = $crossover_idle/1e6
  print pm_idle_deg dc_gain_idle_db crossover_idle_mhz
else
  echo "loop gain, ring halted: no crossover found"
end
if $crossover_running > 0 and ring_current_ua > 1
  let pm_running_deg = $phase_running + 180
  let dc_gain_running_db = $gain_running
  let crossover_running_mhz = $crossover_running/1e6
  print pm_running_deg dc_gain_running_db crossover_running_mhz ring_current_ua
else
  echo "loop gain, ring running: no crossover found"
end
let peak_vring_v = $peak_vring
if peak_vring_v > 1 and supply_current_ua > 1
  print peak_vring_v supply_current_ua
else
  echo "transient run failed"
end

* the reset must come on a settled 1.95 V tap, or the restart tests nothing
let restart_vcal_v = $restart_vcal
let settle_ns = $settle_all
let settle_restart_ns = $settle_restart
if settle_ns < 1e9 and restart_vcal_v > 1.8
  print restart_vcal_v settle_restart_ns settle_ns
else
  echo "settling: an event did not settle or vcal was below 1.8 V at the reset, no figure"
end

* lowest vring through the restart, on a reset that came on the 1.95 V tap
let restart_vring_min_v = $restart_low
if restart_vcal_v > 1.8 and restart_vring_min_v < 1
  print restart_vring_min_v
else
  echo "restart: vcal was below 1.8 V at the reset or vring never fell, no figure"
end
.endc
.end
