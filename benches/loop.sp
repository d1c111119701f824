ELAST loop bench: regulator loop gain at every tap idle and running, start-up, restart from the 1.95 V tap and tap-step settling, peak vring
.include ../spice/ring_readout.spice
.include ../spice/regulator.spice
.include ../spice/path_b_driver.spice
.include sequence.spice

* acmode = 1 holds every control at a loop-gain state: regulator enabled, tap ac_tap selected,
* ring held in its preset, and path B closed when ac_path_b = 1. ring_g, ring_i and ring_v set
* the running ring's load in those runs.
.param acmode=0 ac_tap=0 ac_path_b=0 ring_g=0 ring_i=0 ring_v=0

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
* In a loop-gain state each source holds the level of its first point.
.param on={(1-acmode)*vccd} off={acmode*vccd}
.param path_b_ac={acmode*ac_path_b*vccd}
.param sel0_ac={(1-acmode)*vccd + acmode*(ac_tap==0)*vccd} sel1_ac={acmode*(ac_tap==1)*vccd}
.param sel2_ac={acmode*(ac_tap==2)*vccd} sel3_ac={acmode*(ac_tap==3)*vccd}
venable enable_source 0 pwl(0 {off} {regulator_start} {off} {regulator_start+edge} {vccd}
+ {reset_time} {vccd} {reset_time+edge} {off} {restart} {off} {restart+edge} {vccd})
renable enable_source enable_in 200
vpath_b path_b_source 0 pwl(0 {path_b_ac} {path_b_close} {path_b_ac} {path_b_close+edge} {vccd}
+ {reset_time} {vccd} {reset_time+edge} {path_b_ac} {restart_path_b} {path_b_ac} {restart_path_b+edge} {vccd})
rpath_b path_b_source path_b_in 200
vsel0 sel0_source 0 pwl(0 {sel0_ac} {tap1_step} {sel0_ac} {tap1_step+edge} 0 {restart} 0 {restart+edge} {on})
rsel0 sel0_source sel0_in 200
vsel1 sel1_source 0 pwl(0 {sel1_ac} {tap1_step} {sel1_ac} {tap1_step+edge} {on} {tap2_step} {on} {tap2_step+edge} 0)
rsel1 sel1_source sel1_in 200
vsel2 sel2_source 0 pwl(0 {sel2_ac} {tap2_step} {sel2_ac} {tap2_step+edge} {on} {tap3_step} {on} {tap3_step+edge} 0)
rsel2 sel2_source sel2_in 200
vsel3 sel3_source 0 pwl(0 {sel3_ac} {tap3_step} {sel3_ac} {tap3_step+edge} {vccd} {reset_time} {vccd} {reset_time+edge} {sel3_ac})
rsel3 sel3_source sel3_in 200
vcal_run cal_run_source 0 pwl(0 0 {path_b_close} 0 {path_b_close+edge} {on} {reset_time} {on} {reset_time+edge} 0
+ {restart_path_b} 0 {restart_path_b+edge} {on})
rcal_run cal_run_source cal_run 50
vring_run ring_run_source 0 {on}
rring_run ring_run_source ring_run 50
vpreset preset_source 0 {off}
rpreset preset_source ring_preset 50
vlow low_source 0 0
rlow_aperture low_source aperture 50
rlow_armed low_source meas_armed 50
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

* running-ring load
* An AC analysis cannot run the ring, so the running case holds the ring in its preset and
* loads vcal with ring_i at ring_v, with the slope ring_g that the transient measured at the
* same tap. A bare current sink would leave the ring's conductance out of the loop. All three
* are zero in the transient.
gring_load vcal 0 vcal 0 {ring_g}
iring_load vcal 0 {ring_i - ring_g*ring_v}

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
let supply_current = 0
meas tran supply_current avg i(vdda_source) from=$&tap3_settled to=$&reset_time
let peak = 0
meas tran peak max v(vring)
let restart_vcal = 0
meas tran restart_vcal find v(vcal) at=$&reset_time
* lowest vring from the reset through the restart and path B closing again (design review C2)
let restart_low = 1
meas tran restart_low min v(vring) from=$&reset_time to=$&loop_end
set supply_current = "$&supply_current"
set peak_vring = "$&peak"
set restart_vcal = "$&restart_vcal"
set restart_low = "$&restart_low"

* running ring at each tap, last 100 ns of its span
let tap_end = vector(4)
let tap_end[0] = tap1_step
let tap_end[1] = tap2_step
let tap_end[2] = tap3_step
let tap_end[3] = reset_time
let ring_i = vector(4)
let ring_v = vector(4)
set ring_measured = 1
let k = 0
while k < 4
  let stop = tap_end[k]
  let start = stop - 100n
  let tap_i = 0
  let tap_v = 0
  meas tran tap_i avg i(vring_meter) from=$&start to=$&stop
  meas tran tap_v avg v(vcal) from=$&start to=$&stop
  if tap_i < 1u or tap_v < 1.4
    echo "Error: no running-ring current or rail at tap $&k"
    set ring_measured = 0
  end
  let ring_i[k] = tap_i
  let ring_v[k] = tap_v
  let k = k + 1
end

* ring conductance: slope of a parabola through the tap and its two nearest neighbours
let ring_g = vector(4)
let k = 0
while k < 4 and $ring_measured = 1
  let first = k - 1
  if k = 0
    let first = 0
  end
  if k = 3
    let first = 1
  end
  let x = ring_v[k]
  let x0 = ring_v[first]
  let x1 = ring_v[first+1]
  let x2 = ring_v[first+2]
  let d0 = ring_i[first]/((x0-x1)*(x0-x2))
  let d1 = ring_i[first+1]/((x1-x0)*(x1-x2))
  let d2 = ring_i[first+2]/((x2-x0)*(x2-x1))
  let ring_g[k] = d0*((x-x1)+(x-x2)) + d1*((x-x0)+(x-x2)) + d2*((x-x0)+(x-x1))
  if ring_g[k] < ring_i[k]/x
    echo "Error: ring conductance at tap $&k below its current over its rail"
    set ring_measured = 0
  end
  let tap_g = ring_g[k]
  let tap_i = ring_i[k]
  echo "running ring at tap $&k: $&x V, $&tap_i A, $&tap_g S"
  let k = k + 1
end
set ring_plot = $curplot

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

* loop gain at every tap in three conditions: path B open with only the string on vcal (0),
* path B closed on the ring held in its preset (1), and the running ring's load (2)
set pm_idle = 1e9
set pm_running = 1e9
set loop_failed = 0
alterparam acmode=1
foreach tap 0 1 2 3
  foreach condition 0 1 2
    if $condition < 2 or $ring_measured = 1
      alterparam ac_tap = $tap
      if $condition = 0
        alterparam ac_path_b = 0
      else
        alterparam ac_path_b = 1
      end
      if $condition = 2
        let load_g = {$ring_plot}.ring_g[$tap]
        let load_i = {$ring_plot}.ring_i[$tap]
        let load_v = {$ring_plot}.ring_v[$tap]
        set load_g = "$&load_g"
        set load_i = "$&load_i"
        set load_v = "$&load_v"
        alterparam ring_g = $load_g
        alterparam ring_i = $load_i
        alterparam ring_v = $load_v
      else
        alterparam ring_g = 0
        alterparam ring_i = 0
        alterparam ring_v = 0
      end
      reset
      op
      let ac_vcal = v(vcal)
      set ac_vcal = "$&ac_vcal"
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
      alter iprobe ac=0
      if crossover > 0 and gain > 20
        let pm = phase + 180
        let fc_mhz = crossover/1e6
        echo "loop gain at tap $tap, condition $condition: vcal $ac_vcal V, phase margin $&pm deg at $&fc_mhz MHz, DC gain $&gain dB"
        if $condition < 2
          if pm < $pm_idle
            set pm_idle = "$&pm"
            set crossover_idle = "$&fc_mhz"
            set gain_idle = "$&gain"
            set tap_idle = $tap
            set condition_idle = $condition
          end
        else
          if pm < $pm_running
            set pm_running = "$&pm"
            set crossover_running = "$&fc_mhz"
            set gain_running = "$&gain"
            set tap_running = $tap
          end
        end
      else
        echo "Error: loop gain at tap $tap, condition $condition: no crossover found"
        set loop_failed = 1
      end
    end
  end
end

* phase margins, each checked before it is printed
if $loop_failed = 0 and $pm_idle < 1e9
  let pm_idle_deg = $pm_idle
  let dc_gain_idle_db = $gain_idle
  let crossover_idle_mhz = $crossover_idle
  let pm_idle_tap = $tap_idle
  let pm_idle_condition = $condition_idle
  print pm_idle_deg dc_gain_idle_db crossover_idle_mhz pm_idle_tap pm_idle_condition
else
  echo "loop gain, ring idle: a case had no crossover, no figure"
end
if $loop_failed = 0 and $ring_measured = 1 and $pm_running < 1e9
  let pm_running_deg = $pm_running
  let dc_gain_running_db = $gain_running
  let crossover_running_mhz = $crossover_running
  let pm_running_tap = $tap_running
  let ring_current_ua = 1e6*{$ring_plot}.ring_i[3]
  let ring_conductance_us = 1e6*{$ring_plot}.ring_g[3]
  print pm_running_deg dc_gain_running_db crossover_running_mhz pm_running_tap ring_current_ua ring_conductance_us
else
  echo "loop gain, ring running: no ring measurement or a case had no crossover, no figure"
end

* transient figures
let supply_current_ua = -1e6*$supply_current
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
