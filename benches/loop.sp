ELAST loop bench: regulator loop gain, start-up and tap-step settling, peak vring
.include ../spice/regulator.spice

* acmode = 1 holds every control at its loop-gain level (enabled, 1.95 V tap, ring halted).
* precharge sets vcal before enable, ring_load_a is the bench sink for the running case.
.param acmode=0 precharge=0 ring_load_a=0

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

* sequencer levels at vccd swing: enable and path B at 50 ns, 600 ns for start-up, then a tap step every 400 ns
venable enable_source 0 pwl(0 {acmode*vccd} 50n {acmode*vccd} 50.1n {vccd})
renable enable_source enable_in 200
vpath_b path_b_source 0 pwl(0 {acmode*vccd} 50n {acmode*vccd} 50.1n {vccd})
rpath_b path_b_source path_b_in 200
vsel0 sel0_source 0 pwl(0 {(1-acmode)*vccd} 650n {(1-acmode)*vccd} 650.1n 0)
rsel0 sel0_source sel0_in 200
vsel1 sel1_source 0 pwl(0 0 650n 0 650.1n {(1-acmode)*vccd} 1050n {(1-acmode)*vccd} 1050.1n 0)
rsel1 sel1_source sel1_in 200
vsel2 sel2_source 0 pwl(0 0 1050n 0 1050.1n {(1-acmode)*vccd} 1450n {(1-acmode)*vccd} 1450.1n 0)
rsel2 sel2_source sel2_in 200
vsel3 sel3_source 0 pwl(0 {acmode*vccd} 1450n {acmode*vccd} 1450.1n {vccd})
rsel3 sel3_source sel3_in 200
vcal_run cal_run_source 0 pwl(0 0 50n 0 50.1n {(1-acmode)*vccd})
rcal_run cal_run_source cal_run 50
vring_run ring_run_source 0 {vccd}
rring_run ring_run_source ring_run 50
vlow low_source 0 0
rlow_aperture low_source aperture 50
rlow_armed low_source meas_armed 50
rlow_preset low_source ring_preset 50
rlow_path_a low_source path_a_on 200

* level shifters, as in the IP
xshift_regulator enable_in reg_on reg_off vccd vdda 0 level_shifter
xshift_path_b path_b_in path_b_on path_b_gate vccd vdda 0 level_shifter
xshift_tap0 sel0_in tap0 tap0_off vccd vdda 0 level_shifter
xshift_tap1 sel1_in tap1 tap1_off vccd vdda 0 level_shifter
xshift_tap2 sel2_in tap2 tap2_off vccd vdda 0 level_shifter
xshift_tap3 sel3_in tap3 tap3_off vccd vdda 0 level_shifter

* regulator with its loop opened by a Middlebrook probe (zero in the transient runs)
xregulator vcal vref ibias reg_on reg_off tap0 tap1 tap2 tap3 vdda 0 fb_string fb_amp regulator_loop
vprobe fb_amp fb_string dc 0 ac 0
iprobe 0 fb_amp dc 0 ac 0

* ring on vcal through path B; vring_meter measures the ring's current
vring_meter vcal vcal_ring 0
xring vmon vcal_ring vring vdda 0 aperture cal_run meas_armed ring_preset ring_run path_a_on path_b_gate ring_tap ring_core
cbuffer_input ring_tap 0 5f

* average running-ring current drawn by the bench in the running loop-gain case
iring_load vcal 0 {ring_load_a}

* vcal held by the bench until 49 ns
vprecharge precharge_source 0 {precharge}
rprecharge precharge_source precharge_node 100
vhold hold_control 0 pwl(0 {1-acmode} 49n {1-acmode} 49.1n 0)
shold vcal precharge_node hold_control 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* 5 ns filter on vcal for the settling figure; the ring's own ripple would trip a 2 mV band
rfilter vcal vcal_filtered 5k
cfilter vcal_filtered 0 1p

.control
set num_threads=1

* start-up from vcal = 0 at the 1.50 V tap, then the three tap steps
tran 1n 1850n 0 50p
let ring_current = 0
meas tran ring_current avg i(vring_meter) from=1750n to=1850n
let supply_current = 0
meas tran supply_current avg i(vdda_source) from=1750n to=1850n
let peak = 0
meas tran peak max v(vring)
set ring_current = "$&ring_current"
set supply_current = "$&supply_current"
set peak_zero = "$&peak"

* settling to 2 mV after each event on a 1 ns grid, final value from the last 100 ns
* A crossing inside that last 100 ns means the event has not settled, and no figure is printed.
linearize v(vcal_filtered)
let vf = v(vcal_filtered)
let events = vector(5)
let events[0] = 50
let events[1] = 650
let events[2] = 1050
let events[3] = 1450
let events[4] = 1850
let n = 0
let worst = 0
while n < 4
  let first = events[n]
  let last = events[n+1]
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
  let n = n + 1
end
set settle_steps = "$&worst"

* start-up from vcal = 1.95 V at the 1.50 V tap, for peak vring
* The regulator only sources current, so vcal falls to the tap at the rate of its load.
alterparam precharge=1.95
reset
tran 1n 450n 0 50p
let peak = 0
meas tran peak max v(vring)
set peak_charged = "$&peak"
linearize v(vcal_filtered)
let vf = v(vcal_filtered)
let final = mean(vf[350,450])
let k = 450
let crossing = 50
while k > 50
  if abs(vf[k]-final) > 2m
    let crossing = k
    break
  end
  let k = k - 1
end
let dt = crossing - 50
echo "settling from 1.95 V: $&dt ns, final $&final V"
set settle_charged = "$&dt"

* loop gain at the 1.95 V tap, ring halted
alterparam precharge=0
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
let settle_ns = $settle_steps
let settle_charged_ns = $settle_charged
let peak_vring_v = $peak_zero
if $peak_charged > peak_vring_v
  let peak_vring_v = $peak_charged
end
if peak_vring_v > 1 and supply_current_ua > 1
  print peak_vring_v supply_current_ua
else
  echo "transient runs failed"
end
if settle_ns < 1e9
  print settle_ns
end
if settle_charged_ns < 300
  print settle_charged_ns
else
  echo "start-up from 1.95 V still moving in its last 100 ns"
end
.endc
.end
