ELAST late_vdda bench: vdda arrives after reset release, 16-cycle calibration, static 1.70 V read
.include ../spice/regulator.spice
.include ../spice/ring_readout.spice
.include ../spice/elast.spice
.include logic_cosim.spice
.include elast_chip.spice

* timing
* rst_n rises at 200 ns with vdda still at 0. Without a hold the sequencer would open its
* first window near 750 ns, before vdda is up at 900 ns.
.param vdda_start=700n vdda_rise=200n read_start=4.5u
.param read_end={read_start + 1.28u}
.param slot0={read_end + 10n} slot1={read_end + 30n} slot2={read_end + 50n} slot3={read_end + 70n}
.param count_at={read_end - 5n} stop={read_end + 80n}
.csparam vdda_start={vdda_start}
.csparam read_start={read_start}
.csparam read_end={read_end}
.csparam slot0={slot0}
.csparam slot1={slot1}
.csparam slot2={slot2}
.csparam slot3={slot3}
.csparam count_at={count_at}
.csparam stop={stop}

* supplies and references through their source impedance, vref and ibias with vdda
vdda_source vdda_in 0 pwl(0 0 {vdda_start} 0 {vdda_start + vdda_rise} {vdd})
rdda vdda_in vdda 1
vccd_source vccd_in 0 {vccd}
rccd vccd_in vccd 1
vref_source vref_in 0 pwl(0 0 {vdda_start} 0 {vdda_start + vdda_rise} 1.2)
rref vref_in vref 100
ibias_source vdda ibias pwl(0 0 {vdda_start} 0 {vdda_start + vdda_rise} 10u)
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
vgate gate_source 0 pulse(0 {vccd} {read_start} 100p 100p 3.9n 20n 64)
rgate gate_source aperture 50

* table readout after the read, one 20 ns slot an entry (0, 1, 2, 3)
vselect1 select1_source 0 pwl(0 0 {slot1 + 10n} 0 {slot1 + 10.1n} {vccd})
rselect1 select1_source table_select1 50
vselect0 select0_source 0 pwl(0 0 {slot0 + 10n} 0 {slot0 + 10.1n} {vccd} {slot1 + 10n} {vccd} {slot1 + 10.1n} 0 {slot2 + 10n} 0 {slot2 + 10.1n} {vccd})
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
* reltol 1e-2 with vntol 100 uV took a third off a run at tt with the five count buffers, and
* moved the 16-cycle read by 0.01 mV
.option reltol=1e-2 vntol=1e-4 abstol=1e-10 klu bypass=1

.control
set num_threads=1
save v(vdda) v(vccd) v(vmon) v(vref) v(cal_done) v(rst_n) v(xchip.window) v(xchip.cal_run)
+ v(count11) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
+ v(table_count11) v(table_count10) v(table_count9) v(table_count8) v(table_count7) v(table_count6)
+ v(table_count5) v(table_count4) v(table_count3) v(table_count2) v(table_count1) v(table_count0)
+ v(phase0) v(phase1) v(phase2) v(phase3) v(phase4)
tran 100p $&stop

let vccd_v = 12345
meas tran vccd_v find v(vccd) at=$&read_start
let vdd_v = 12345
meas tran vdd_v find v(vdda) at=$&read_start
let vref_v = 12345
meas tran vref_v avg v(vref) from=$&read_start to=$&read_end
let threshold = vccd_v / 2

* vdda valid from its crossing of 90 % of its final level
let valid_level = 0.9 * vdd_v
let valid_s = 12345
meas tran valid_s when v(vdda)=$&valid_level rise=1
let window_s = 12345
meas tran window_s when v(xchip.window)=$&threshold rise=1
let start_s = 12345
meas tran start_s when v(xchip.cal_run)=$&threshold rise=1
let done_s = 12345
meas tran done_s when v(cal_done)=$&threshold rise=1

if vccd_v = 12345 or vdd_v = 12345 or vref_v = 12345 or valid_s = 12345 or window_s = 12345 or start_s = 12345 or done_s = 12345
  echo "Error: late_vdda has a failed measure, no figures"
else
  * cal_done over a table whose first window opened before vdda was valid
  let cal_done_without_vdda = window_s lt valid_s
  let start_after_vdda_ns = (start_s - $&vdda_start) * 1e9
  let done_after_vdda_us = (done_s - valid_s) * 1e6
  if done_s > $&read_start
    echo "Error: calibration not done before the read"
  else
    print cal_done_without_vdda start_after_vdda_ns done_after_vdda_us vref_v
  end

  * count, read while the ring is halted
  let total = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let level = -1
    meas tran level find v(count$bit) at=$&count_at
    if level < 0
      echo "Error: count$bit has no value"
    end
    if level > threshold
      let total = total + 2^$bit
    end
  end
  echo "static_count = $&total"

  * phase pins at the same time
  * A pin away from either rail prints as its fraction of vccd, which the host refuses.
  foreach pin 0 1 2 3 4
    let level = -1
    meas tran level find v(phase$pin) at=$&count_at
    let pin_fraction = level / vccd_v
    if (pin_fraction gt 0.8) | (pin_fraction lt 0.2)
      let pin_fraction = pin_fraction gt 0.5
    end
    echo "static_phase$pin = $&pin_fraction"
  end

  * calibration table, one entry per table_select slot
  let index = 0
  foreach at $&slot0 $&slot1 $&slot2 $&slot3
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

  let static_ref_v = 12345
  meas tran static_ref_v avg v(vmon) from=$&read_start to=$&count_at
  if static_ref_v = 12345
    echo "Error: measure static_ref_v failed"
  end
end
.endc
.end
