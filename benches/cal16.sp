ELAST cal16 bench: 16-cycle calibration, static 1.70 V read, calibration power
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
vmon_source vmon_in 0 1.70
rmon vmon_in vmon 1

* clock, reset and static pins
vclk clk_source 0 pulse(0 {vccd} 0 100p 100p 9.9n 20n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 200n 0 200.1n {vccd})
rrst rst_source rst_n 50
vshort short_source 0 {vccd}
rshort short_source short_window 50
vclear clear_source 0 0
rclear clear_source count_clear 50

* read: 64 apertures of 4 ns (50 % to 50 %) every 20 ns
vgate gate_source 0 pulse(0 {vccd} 3.8u 100p 100p 3.9n 20n 64)
rgate gate_source aperture 50

* table readout after the read
vselect1 select1_source 0 pwl(0 0 5.115u 0 5.1151u {vccd})
rselect1 select1_source table_select1 50
vselect0 select0_source 0 pwl(0 0 5.095u 0 5.0951u {vccd} 5.115u {vccd} 5.1151u 0 5.135u 0 5.1351u {vccd})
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
save v(vdda_in) v(vdda) v(vccd) v(vmon) v(vref) v(cal_done) v(rst_n) v(aperture) v(vring) v(vcal) v(xchip.window) i(vdda_source)
+ v(count11) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
+ v(table_count11) v(table_count10) v(table_count9) v(table_count8) v(table_count7) v(table_count6)
+ v(table_count5) v(table_count4) v(table_count3) v(table_count2) v(table_count1) v(table_count0)
tran 100p 5.155u

let vccd_v = 12345
meas tran vccd_v find v(vccd) at=5u
if vccd_v = 12345
  echo "Error: measure vccd_v failed"
end
let vdd_v = 12345
meas tran vdd_v find v(vdda_in) at=1u
if vdd_v = 12345
  echo "Error: measure vdd_v failed"
end
meas tran vref_v avg v(vref) from=3.8u to=5u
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
if done_s > 3.79e-6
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

* count, read while the ring is halted
let total = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let level = -1
  meas tran level find v(count$bit) at=5.075u
  if level < 0
    echo "Error: count$bit has no value"
  end
  if level > threshold
    let total = total + 2^$bit
  end
end
echo "static_count = $&total"

* calibration table, one entry per table_select slot
set slots = ( 5.085u 5.105u 5.125u 5.145u )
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

meas tran static_ref_v avg v(vmon) from=3.8u to=5.08u
.endc
.end
