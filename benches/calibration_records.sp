ELAST calibration records: 64-cycle calibration, then pulsed and one-aperture static reads from 1.50 to 1.95 V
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

* read timing: vmon steps to the next rail value every value_period. After settle, the pulsed
* read runs 64 apertures of 4 ns (50 % to 50 %) every 20 ns, then the one-aperture read runs
* 1280 ns from window_offset. Each count is sampled 11 ns after its last aperture closes and
* cleared 5 ns later.
.param first_step=7.6u value_period=3.6u settle=400n window_offset=2.0u rail_edge=10n
.param train=1.275u window_train=1.291u clear_width=40n
.param table_start={first_step + 10 * value_period - 100n}
.csparam first_step=first_step value_period=value_period settle=settle window_offset=window_offset
.csparam train=train window_train=window_train table_start=table_start

* monitored rail: 1.80 V through calibration, then 1.50 to 1.95 V in 50 mV steps
vmon_rail vmon_source 0 pwl(0 1.80 {first_step} 1.80 {first_step + rail_edge} 1.50
+ {first_step + 1 * value_period} 1.50 {first_step + 1 * value_period + rail_edge} 1.55
+ {first_step + 2 * value_period} 1.55 {first_step + 2 * value_period + rail_edge} 1.60
+ {first_step + 3 * value_period} 1.60 {first_step + 3 * value_period + rail_edge} 1.65
+ {first_step + 4 * value_period} 1.65 {first_step + 4 * value_period + rail_edge} 1.70
+ {first_step + 5 * value_period} 1.70 {first_step + 5 * value_period + rail_edge} 1.75
+ {first_step + 6 * value_period} 1.75 {first_step + 6 * value_period + rail_edge} 1.80
+ {first_step + 7 * value_period} 1.80 {first_step + 7 * value_period + rail_edge} 1.85
+ {first_step + 8 * value_period} 1.85 {first_step + 8 * value_period + rail_edge} 1.90
+ {first_step + 9 * value_period} 1.90 {first_step + 9 * value_period + rail_edge} 1.95)
rmon vmon_source vmon 1

* clock, reset and static pins
vclk clk_source 0 pulse(0 {vccd} 0 100p 100p 9.9n 20n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 200n 0 200.1n {vccd})
rrst rst_source rst_n 50
vshort short_source 0 0
rshort short_source short_window 50

* count clears after each read, host timing
vclear_pulsed clear1 0 pulse(0 {vccd} {first_step + settle + train + 5n} 100p 100p {clear_width} {value_period} 10)
vclear_window clear_source clear1 pulse(0 {vccd} {first_step + window_offset + window_train + 5n} 100p 100p {clear_width} {value_period} 10)
rclear clear_source count_clear 50

* apertures: one train of 64 for each rail value, and one long aperture for each
vgate_1v50 gate1 0 pulse(0 {vccd} {first_step + settle + 0 * value_period} 100p 100p 3.9n 20n 64)
vgate_1v55 gate2 gate1 pulse(0 {vccd} {first_step + settle + 1 * value_period} 100p 100p 3.9n 20n 64)
vgate_1v60 gate3 gate2 pulse(0 {vccd} {first_step + settle + 2 * value_period} 100p 100p 3.9n 20n 64)
vgate_1v65 gate4 gate3 pulse(0 {vccd} {first_step + settle + 3 * value_period} 100p 100p 3.9n 20n 64)
vgate_1v70 gate5 gate4 pulse(0 {vccd} {first_step + settle + 4 * value_period} 100p 100p 3.9n 20n 64)
vgate_1v75 gate6 gate5 pulse(0 {vccd} {first_step + settle + 5 * value_period} 100p 100p 3.9n 20n 64)
vgate_1v80 gate7 gate6 pulse(0 {vccd} {first_step + settle + 6 * value_period} 100p 100p 3.9n 20n 64)
vgate_1v85 gate8 gate7 pulse(0 {vccd} {first_step + settle + 7 * value_period} 100p 100p 3.9n 20n 64)
vgate_1v90 gate9 gate8 pulse(0 {vccd} {first_step + settle + 8 * value_period} 100p 100p 3.9n 20n 64)
vgate_1v95 gate10 gate9 pulse(0 {vccd} {first_step + settle + 9 * value_period} 100p 100p 3.9n 20n 64)
vgate_window gate_source gate10 pulse(0 {vccd} {first_step + window_offset} 100p 100p 1279.9n {value_period} 10)
rgate gate_source aperture 50

* table read-out after the last read, one entry every 20 ns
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

* Same solver settings as the droop bench, so calibration and reads share the simulation error.
* reltol 1e-2 with vntol 100 uV took a third off a run at tt with the five count buffers, and
* moved the 16-cycle read by 0.01 mV
.option reltol=1e-2 vntol=1e-4 abstol=1e-10 klu bypass=1

.control
set num_threads=1
save v(vdda) v(vccd) v(vmon) v(vref) v(cal_done) v(aperture) v(vring) v(vcal)
+ v(count11) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
+ v(table_count11) v(table_count10) v(table_count9) v(table_count8) v(table_count7) v(table_count6)
+ v(table_count5) v(table_count4) v(table_count3) v(table_count2) v(table_count1) v(table_count0)
+ v(phase0) v(phase1) v(phase2) v(phase3) v(phase4)
let stop = table_start + 70n
tran 100p $&stop 0 200p

let vccd_v = 12345
let at_end = table_start - 10n
meas tran vccd_v find v(vccd) at=$&at_end
if vccd_v = 12345
  echo "Error: measure vccd_v failed"
end
let threshold = vccd_v / 2

let reference = -1
meas tran reference avg v(vref) from=$&first_step to=$&at_end
if reference < 1
  echo "Error: no mean of vref"
else
  echo "vref_v = $&reference"
end

* calibration must be done before the rail first moves
let done_s = 12345
meas tran done_s when v(cal_done)=$&threshold rise=1
if done_s = 12345
  echo "Error: measure done_s failed"
end
if done_s > first_step - 20n
  echo "Error: calibration not done before the first rail step"
end

* counts, sampled while the ring is halted, and each read's mean rail
set levels = ( "1v50" "1v55" "1v60" "1v65" "1v70" "1v75" "1v80" "1v85" "1v90" "1v95" )
let index = 0
foreach level $levels
  let pulsed_start = first_step + settle + index * value_period
  let pulsed_end = pulsed_start + train
  let window_start = first_step + window_offset + index * value_period
  let window_end = window_start + 1280n
  let window_sample = window_start + window_train
  let index = index + 1

  benches/read_bus.ctl count $&pulsed_end pulsed_{$level}_count pulsed_{$level}
  let reference = -1
  meas tran reference avg v(vmon) from=$&pulsed_start to=$&pulsed_end
  if reference < 1
    echo "Error: no rail reference for pulsed_$level"
  else
    echo "pulsed_{$level}_ref_v = $&reference"
  end

  benches/read_bus.ctl count $&window_sample window_{$level}_count window_{$level}
  let reference = -1
  meas tran reference avg v(vmon) from=$&window_start to=$&window_end
  if reference < 1
    echo "Error: no rail reference for window_$level"
  else
    echo "window_{$level}_ref_v = $&reference"
  end
end

* calibration table, one entry per table_select slot
foreach slot 0 1 2 3
  let sample_at = table_start + $slot * 20n
  benches/read_bus.ctl table_count $&sample_at table$slot
end
.endc
.end
