ELAST cal16 bench: 16-cycle calibration, static 1.70 V read, calibration power
.include ../spice/regulator.spice
.include ../spice/ring_readout.spice
.include ../spice/elast.spice
.include logic_cosim.spice
.include elast_chip.spice

* supplies and references through their source impedance
vdda_source vdda_in 0 {vdd}
rdda vdda_in vdda 1
vccd_source vccd_in 0 {vccd}
rccd vccd_in vccd 1
vref_source vref_in 0 1.2
rref vref_in vref 100
ibias_source vdda ibias 10u
vmon_source vmon_in 0 1.70
rmon vmon_in vmon 1

* read timing: 64 apertures of 4 ns (50 % to 50 %) every 20 ns from read_start, the count
* sampled at its end, the table read out, then a count clear and a reset in measurement mode
.param release=200n read_start=3.8u train=1.275u table_start=5.085u clear_start=5.165u reset_start=5.3u
.csparam release=release read_start=read_start train=train table_start=table_start
.csparam clear_start=clear_start reset_start=reset_start

* clock, reset and static pins
vclk clk_source 0 pulse(0 {vccd} 0 100p 100p 9.9n 20n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release} 0 {release+100p} {vccd} {reset_start} {vccd} {reset_start+100p} 0)
rrst rst_source rst_n 50
vshort short_source 0 {vccd}
rshort short_source short_window 50
vclear clear_source 0 pulse(0 {vccd} {clear_start} 100p 100p 40n 1)
rclear clear_source count_clear 50

* read
vgate gate_source 0 pulse(0 {vccd} {read_start} 100p 100p 3.9n 20n 64)
rgate gate_source aperture 50

* table read-out after the read, one entry every 20 ns
vselect1 select1_source 0 pwl(0 0 {table_start+30n} 0 {table_start+30.1n} {vccd})
rselect1 select1_source table_select1 50
vselect0 select0_source 0 pulse(0 {vccd} {table_start+10n} 100p 100p 19.9n 40n 2)
rselect0 select0_source table_select0 50

xchip vdda vccd 0 vmon vref ibias clk rst_n short_window aperture count_clear
+ table_select1 table_select0 cal_done
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ table_count11 table_count10 table_count9 table_count8 table_count7 table_count6
+ table_count5 table_count4 table_count3 table_count2 table_count1 table_count0 vring vcal
+ phase4 phase3 phase2 phase1 phase0 elast_chip

* host bus on the phase pins
cbus_phase4 phase4 0 100f
cbus_phase3 phase3 0 100f
cbus_phase2 phase2 0 100f
cbus_phase1 phase1 0 100f
cbus_phase0 phase0 0 100f

* Whole-circuit runs are long, so they take a looser reltol, KLU and device bypass.
* Calibration and read share the same simulation error, which the table cancels.
* reltol 1e-2 with vntol 100 uV took a third off a run at tt with the five count buffers, and
* moved the 16-cycle read by 0.01 mV
.option reltol=1e-2 vntol=1e-4 abstol=1e-10 klu bypass=1

.control
set num_threads=1
save v(vdda_in) v(vdda) v(vccd) v(vmon) v(vref) v(cal_done) v(rst_n) v(aperture) v(vring) v(vcal) v(xchip.window) i(vdda_source)
+ v(count11) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
+ v(table_count11) v(table_count10) v(table_count9) v(table_count8) v(table_count7) v(table_count6)
+ v(table_count5) v(table_count4) v(table_count3) v(table_count2) v(table_count1) v(table_count0)
+ v(phase0) v(phase1) v(phase2) v(phase3) v(phase4)
let stop = reset_start + 100n
tran 100p $&stop

let vccd_v = 12345
meas tran vccd_v find v(vccd) at=$&read_start
if vccd_v = 12345
  echo "Error: measure vccd_v failed"
end
let vdd_v = 12345
meas tran vdd_v find v(vdda_in) at=1u
if vdd_v = 12345
  echo "Error: measure vdd_v failed"
end
let read_end = read_start + train
meas tran vref_v avg v(vref) from=$&read_start to=$&read_end
let threshold = vccd_v / 2

* calibration time from reset release
let release_s = 12345
meas tran release_s when v(rst_n)=$&threshold rise=1
if release_s = 12345
  echo "Error: measure release_s failed"
end
let done_s = 12345
meas tran done_s when v(cal_done)=$&threshold rise=1
if done_s = 12345
  echo "Error: measure done_s failed"
end
let done_us = (done_s - release_s) * 1e6
if done_s > read_start - 10n
  echo "Error: calibration not done before the read"
end
print done_us

* power from the analog supply over the last calibration window
let open_s = 12345
meas tran open_s when v(xchip.window)=$&threshold rise=4
if open_s = 12345
  echo "Error: measure open_s failed"
end
let close_s = 12345
meas tran close_s when v(xchip.window)=$&threshold fall=4
if close_s = 12345
  echo "Error: measure close_s failed"
end
let supply_a = 12345
meas tran supply_a avg i(vdda_source) from=$&open_s to=$&close_s
if supply_a = 12345
  echo "Error: measure supply_a failed"
end
let power_mw = -supply_a * vdd_v * 1e3
print power_mw

* mean of vcal against its tap in each window
set taps = ( 1.50 1.65 1.80 1.95 )
foreach window 1 2 3 4
  set tap = $taps[$window]
  let window_open = 12345
  meas tran window_open when v(xchip.window)=$&threshold rise=$window
  if window_open = 12345
    echo "Error: measure window_open failed"
  end
  let window_close = 12345
  meas tran window_close when v(xchip.window)=$&threshold fall=$window
  if window_close = 12345
    echo "Error: measure window_close failed"
  end
  let vcal_mean = 12345
  meas tran vcal_mean avg v(vcal) from=$&window_open to=$&window_close
  if vcal_mean = 12345
    echo "Error: measure vcal_mean failed"
  end
  let vcal_error = (vcal_mean - $tap * vref_v / 1.2) * 1e3
  echo "vcal_error_mv_window$window = $&vcal_error"
end

meas tran static_ref_v avg v(vmon) from=$&read_start to=$&read_end

* vring over every mode change: power-up in reset, path B on, path A on, count clear, reset
let path_a_from = done_s - 200n
let path_a_to = done_s + 100n
let clear_to = reset_start
let reset_to = stop
set events = ( reset_release path_b_on path_a_on count_clear reset )
set froms = ( 0 release path_a_from clear_start reset_start )
set tos = ( release path_a_from path_a_to clear_to reset_to )
let lowest = 1e9
let highest = -1e9
let measured = 1
let index = 0
foreach event $events
  let index = index + 1
  set from = $froms[$&index]
  set to = $tos[$&index]
  let event_from = {$from}
  let event_to = {$to}
  let event_min = 1e9
  let event_max = -1e9
  meas tran event_min min v(vring) from=$&event_from to=$&event_to
  meas tran event_max max v(vring) from=$&event_from to=$&event_to
  if (event_min > 1e8) | (event_max < -1e8)
    echo "Error: vring not measured over $event"
    let measured = 0
  else
    echo "vring over $event: $&event_min V to $&event_max V"
    if event_min < lowest
      let lowest = event_min
    end
    if event_max > highest
      let highest = event_max
    end
  end
end
let vring_min_v = lowest
let vring_peak_v = highest
if measured
  print vring_min_v vring_peak_v
end

* count, read while the ring is halted, then the calibration table
benches/read_bus.ctl count $&read_end static_count static
foreach slot 0 1 2 3
  let sample_at = table_start + $slot * 20n
  benches/read_bus.ctl table_count $&sample_at table$slot
end
.endc
.end
