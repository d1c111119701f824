ELAST droop bench: 64-cycle calibration, static 1.70 V read, then droop reads at four delays
.include ../spice/regulator.spice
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

* monitored rail: 1.70 V, then a triangle 1.80 to 1.65 V every 20 ns from 9.4 us
vmon_static vmon_step 0 pwl(0 1.70 9.399u 1.70 9.4u 1.80)
vmon_droop vmon_source vmon_step pwl(0 0 10n -0.15 20n 0) td=9.4u r=0
rmon vmon_source vmon 1

* clock, reset and static pins
vclk clk_source 0 pulse(0 {vccd} 0 100p 100p 9.9n 20n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 200n 0 200.1n {vccd})
rrst rst_source rst_n 50
vshort short_source 0 0
rshort short_source short_window 50

* count clears between reads, host timing
vclear clear_source 0 pwl(0 0 9.28u 0 9.2801u {vccd} 9.32u {vccd} 9.3201u 0
+ 10.88u 0 10.8801u {vccd} 10.92u {vccd} 10.9201u 0
+ 12.485u 0 12.4851u {vccd} 12.525u {vccd} 12.5251u 0
+ 14.09u 0 14.0901u {vccd} 14.13u {vccd} 14.1301u 0)
rclear clear_source count_clear 50

* apertures: 64 pulses of 4 ns (50 % to 50 %) every 20 ns for each read
vgate_static gate1 0 pulse(0 {vccd} 8.0u 100p 100p 3.9n 20n 64)
vgate_0ns gate2 gate1 pulse(0 {vccd} 9.6u 100p 100p 3.9n 20n 64)
vgate_5ns gate3 gate2 pulse(0 {vccd} 11.205u 100p 100p 3.9n 20n 64)
vgate_10ns gate4 gate3 pulse(0 {vccd} 12.81u 100p 100p 3.9n 20n 64)
vgate_15ns gate_source gate4 pulse(0 {vccd} 14.415u 100p 100p 3.9n 20n 64)
rgate gate_source aperture 50

* table readout after the last read
vselect1 select1_source 0 pwl(0 0 15.74u 0 15.7401u {vccd})
rselect1 select1_source table_select1 50
vselect0 select0_source 0 pwl(0 0 15.72u 0 15.7201u {vccd} 15.74u {vccd} 15.7401u 0 15.76u 0 15.7601u {vccd})
rselect0 select0_source table_select0 50

xchip vdda vccd 0 vmon vref ibias clk rst_n short_window aperture count_clear
+ table_select1 table_select0 cal_done
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ table_count11 table_count10 table_count9 table_count8 table_count7 table_count6
+ table_count5 table_count4 table_count3 table_count2 table_count1 table_count0 vring vcal elast_chip

* Whole-circuit runs are long, so they take a looser reltol, KLU and device bypass.
* Calibration and read share the same simulation error, which the table cancels.
.option reltol=3e-3 klu bypass=1

.control
set num_threads=1
save v(vdda) v(vccd) v(vmon) v(vref) v(cal_done) v(aperture) v(vring) v(vcal)
+ v(count11) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
+ v(table_count11) v(table_count10) v(table_count9) v(table_count8) v(table_count7) v(table_count6)
+ v(table_count5) v(table_count4) v(table_count3) v(table_count2) v(table_count1) v(table_count0)
tran 100p 15.78u

let vccd_v = 12345
meas tran vccd_v find v(vccd) at=15.7u
if vccd_v = 12345
  echo "Error: measure vccd_v failed"
end
meas tran vref_v avg v(vref) from=8u to=15u
let threshold = vccd_v / 2

* calibration must be done before the first read
let done_s = 12345
meas tran done_s when v(cal_done)=$&threshold rise=1
if done_s = 12345
  echo "Error: measure done_s failed"
end
if done_s > 7.95e-6
  echo "Error: calibration not done before the first read"
end

* counts, read while the ring is halted
set reads = ( static_count droop0_count droop5_count droop10_count droop15_count )
set times = ( 9.275u 10.875u 12.48u 14.085u 15.69u )
let index = 0
foreach name $reads
  let index = index + 1
  set at = $times[$&index]
  let total = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let level = -1
    meas tran level find v(count$bit) at=$at
    if level < 0
      echo "Error: count$bit has no value at $at"
    end
    if level > threshold
      let total = total + 2^$bit
    end
  end
  echo "$name = $&total"
end

* calibration table, one entry per table_select slot
set slots = ( 15.71u 15.73u 15.75u 15.77u )
let index = 0
foreach at $slots
  let total = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let level = -1
    meas tran level find v(table_count$bit) at=$at
    if level < 0
      echo "Error: table_count$bit has no value at $at"
    end
    if level > threshold
      let total = total + 2^$bit
    end
  end
  echo "table$&index = $&total"
  let index = index + 1
end

* rail references: the static rail's mean over its read, and each droop read's mean
* over its 32nd aperture, since the triangle repeats every 20 ns
meas tran static_ref_v avg v(vmon) from=8.0u to=9.28u
meas tran droop0_ref_v avg v(vmon) from=10.24005u to=10.24405u
meas tran droop5_ref_v avg v(vmon) from=11.84505u to=11.84905u
meas tran droop10_ref_v avg v(vmon) from=13.45005u to=13.45405u
meas tran droop15_ref_v avg v(vmon) from=15.05505u to=15.05905u
.endc
.end
