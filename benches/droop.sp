ELAST droop bench: 64-cycle calibration, static 1.70 V read, then droop reads at four delays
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

* read timing: each read is 64 apertures of 4 ns (50 % to 50 %) every 20 ns from its start,
* then the count is sampled and cleared. The droop reads start 0, 5, 10 and 15 ns into a
* triangle period.
.param droop_start=9.4u
.param read_static=8.0u read_0ns=9.6u read_5ns=11.205u read_10ns=12.81u read_15ns=14.415u
.param train=1.275u clear_width=40n table_start=15.71u
.csparam droop_start=droop_start train=train table_start=table_start
.csparam read_static=read_static read_0ns=read_0ns read_5ns=read_5ns read_10ns=read_10ns read_15ns=read_15ns

* monitored rail: 1.70 V, then a triangle 1.80 to 1.65 V every 20 ns
vmon_static vmon_step 0 pwl(0 1.70 {droop_start-1n} 1.70 {droop_start} 1.80)
vmon_droop vmon_source vmon_step pwl(0 0 10n -0.15 20n 0) td={droop_start} r=0
rmon vmon_source vmon 1

* clock, reset and static pins
vclk clk_source 0 pulse(0 {vccd} 0 100p 100p 9.9n 20n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 200n 0 200.1n {vccd})
rrst rst_source rst_n 50
vshort short_source 0 0
rshort short_source short_window 50

* count clears 5 ns after each read is sampled, host timing
vclear_static clear1 0 pulse(0 {vccd} {read_static+train+5n} 100p 100p {clear_width} 1)
vclear_0ns clear2 clear1 pulse(0 {vccd} {read_0ns+train+5n} 100p 100p {clear_width} 1)
vclear_5ns clear3 clear2 pulse(0 {vccd} {read_5ns+train+5n} 100p 100p {clear_width} 1)
vclear_10ns clear_source clear3 pulse(0 {vccd} {read_10ns+train+5n} 100p 100p {clear_width} 1)
rclear clear_source count_clear 50

* apertures
vgate_static gate1 0 pulse(0 {vccd} {read_static} 100p 100p 3.9n 20n 64)
vgate_0ns gate2 gate1 pulse(0 {vccd} {read_0ns} 100p 100p 3.9n 20n 64)
vgate_5ns gate3 gate2 pulse(0 {vccd} {read_5ns} 100p 100p 3.9n 20n 64)
vgate_10ns gate4 gate3 pulse(0 {vccd} {read_10ns} 100p 100p 3.9n 20n 64)
vgate_15ns gate_source gate4 pulse(0 {vccd} {read_15ns} 100p 100p 3.9n 20n 64)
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

* Whole-circuit runs are long, so they take a looser reltol, KLU, device bypass and steps of up
* to 200 ps. Calibration and read share the same simulation error, which the table cancels.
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
meas tran vref_v avg v(vref) from=$&read_static to=$&at_end
let threshold = vccd_v / 2

* calibration must be done before the first read
let done_s = 12345
meas tran done_s when v(cal_done)=$&threshold rise=1
if done_s = 12345
  echo "Error: measure done_s failed"
end
if done_s > read_static - 50n
  echo "Error: calibration not done before the first read"
end

* counts, sampled at the end of each train while the ring is halted
set reads = ( static droop0 droop5 droop10 droop15 )
set starts = ( read_static read_0ns read_5ns read_10ns read_15ns )
let index = 0
foreach name $reads
  let index = index + 1
  set start = $starts[$&index]
  let sample_at = {$start} + train
  benches/read_bus.ctl count $&sample_at {$name}_count {$name}
end

* calibration table, one entry per table_select slot
foreach slot 0 1 2 3
  let sample_at = table_start + $slot * 20n
  benches/read_bus.ctl table_count $&sample_at table$slot
end

* rail references: the static rail's mean over its read, and each droop read's mean
* over its 33rd aperture, since the triangle repeats every 20 ns
let read_end = read_static + train
meas tran static_ref_v avg v(vmon) from=$&read_static to=$&read_end
set names = ( droop0 droop5 droop10 droop15 )
set starts = ( read_0ns read_5ns read_10ns read_15ns )
let index = 0
foreach name $names
  let index = index + 1
  set start = $starts[$&index]
  let aperture_open = {$start} + 640.05n
  let aperture_close = aperture_open + 4n
  let reference = -1
  meas tran reference avg v(vmon) from=$&aperture_open to=$&aperture_close
  if reference < 1
    echo "Error: no rail reference for $name"
  else
    echo "{$name}_ref_v = $&reference"
  end
end
.endc
.end
