ELAST power_sequence bench: each supply held at 0 while the others are at their maximum
.include ../spice/regulator.spice
.include ../spice/ring_readout.spice
.include ../spice/elast.spice

* Cases, one run each (code):
*   0 vdda at 0, logic in reset       1 vdda at 0, logic measuring
*   2 vccd at 0, logic unpowered      3 vmon at 0, logic in reset      4 vmon at 0, logic measuring
*   5 every supply up, logic in reset
* With vccd absent every level shifter must come up with its output low, as in reset.
.param vdda_on=0 vccd_on=1 vmon_on=1 measuring=0
.param vdda_max=3.6 vccd_max=1.98 vmon_max=1.95
.param vccd_level={vccd_on*vccd_max}
.param ramp=200n

* supplies, each ramped up in 200 ns or held at 0 through 10 ohm
vdda_source vdda_in 0 pwl(0 0 {ramp} {vdda_on*vdda_max})
rdda vdda_in vdda_meter_in {10-9*vdda_on}
vdda_meter vdda_meter_in vdda 0
vccd_source vccd_in 0 pwl(0 0 {ramp} {vccd_level})
rccd vccd_in vccd {10-9*vccd_on}
vmon_source vmon_in 0 pwl(0 0 {ramp} {vmon_on*vmon_max})
rmon vmon_in vmon_meter_in {10-9*vmon_on}
vmon_meter vmon_meter_in vmon 0

* reference and bias come from vdda's own domain, so they are absent with it
vref_source vref_in 0 pwl(0 0 {ramp} {vdda_on*1.2})
rref vref_in vref 100
ibias_source vdda_in ibias {vdda_on*10u}

* logic levels: reset (every output low) or measuring (path A on, ring armed, aperture low)
vlow low_source 0 0
vhigh high_source 0 pwl(0 0 {ramp} {measuring*vccd_level})
rpath_a high_source path_a_en 50
rring_run high_source ring_run 50
rmeas_armed high_source meas_armed 50
rwindow high_source window 50
rcount_reset high_source count_reset_b 50
raperture low_source aperture 50
rcal_run low_source cal_run 50
rring_preset low_source ring_preset 50
rpath_b low_source path_b_en 50
rreg low_source reg_en 50
rtap0 low_source tap_en0 50
rtap1 low_source tap_en1 50
rtap2 low_source tap_en2 50
rtap3 low_source tap_en3 50

* the analog IP with its count buffer, clock gate and bit 0
xanalog vdda vccd 0 vmon vref ibias aperture cal_run meas_armed ring_preset ring_run
+ path_a_en path_b_en reg_en tap_en0 tap_en1 tap_en2 tap_en3 window count_reset_b count_q0 vring vcal
+ rst_n logic_rst_n phase0 phase1 phase2 phase3 phase4 elast
rrst high_source rst_n 50
cwire_count_q0 count_q0 0 20f
cbus_phase0 phase0 0 100f
cbus_phase1 phase1 0 100f
cbus_phase2 phase2 0 100f
cbus_phase3 phase3 0 100f
cbus_phase4 phase4 0 100f
cwire_logic_rst_n logic_rst_n 0 20f

.control
set num_threads=1
save v(vring) v(vcal) i(vdda_meter) i(vmon_meter) v(xanalog.path_a_on) v(xanalog.path_b_on) v(xanalog.reg_on)
+ v(xanalog.tap0) v(xanalog.tap1) v(xanalog.tap2) v(xanalog.tap3)

set worst_vmon = 0
set worst_vdda = 0
set lowest_vring = 10
set highest_vring = -10
set runs = 0
set shifters_on = -1
foreach code 0 1 2 3 4 5
  let vdda_on = $code gt 1
  let vccd_on = $code ne 2
  let vmon_on = ($code lt 3) or ($code eq 5)
  let measuring = ($code eq 1) or ($code eq 4)
  alterparam vdda_on = $&vdda_on
  alterparam vccd_on = $&vccd_on
  alterparam vmon_on = $&vmon_on
  alterparam measuring = $&measuring
  reset
  tran 0.2n 700n

  * supply currents settle well within 500 ns of the ramp's end
  let vmon_a = 12345
  meas tran vmon_a avg i(vmon_meter) from=600n to=700n
  let vdda_a = 12345
  meas tran vdda_a avg i(vdda_meter) from=600n to=700n
  let low = 12345
  meas tran low min v(vring)
  let high = 12345
  meas tran high max v(vring)
  if vmon_a = 12345 or vdda_a = 12345 or low = 12345 or high = 12345
    echo "Error: power_sequence case $code has a failed measure"
  else
    let vmon_ua = abs(vmon_a)*1e6
    let vdda_ua = abs(vdda_a)*1e6
    echo "case $code (vdda_on $&vdda_on, vccd_on $&vccd_on, vmon_on $&vmon_on, measuring $&measuring): vmon $&vmon_ua uA, vdda $&vdda_ua uA, vring $&low to $&high V"
    if vmon_ua > $worst_vmon
      set worst_vmon = "$&vmon_ua"
    end
    if vdda_on = 0 and vdda_ua > $worst_vdda
      set worst_vdda = "$&vdda_ua"
    end
    if low < $lowest_vring
      set lowest_vring = "$&low"
    end
    if high > $highest_vring
      set highest_vring = "$&high"
    end
    let runs = $runs + 1
    set runs = "$&runs"
  end

  * level shifter outputs left high with vccd absent
  if $code = 2
    let count = 0
    foreach net path_a_on path_b_on reg_on tap0 tap1 tap2 tap3
      let level = 12345
      meas tran level avg v(xanalog.$net) from=600n to=700n
      if level = 12345
        echo "Error: shifter output $net has no value"
        let count = 12345
      end
      if level > 1.8
        let count = count + 1
      end
    end
    if count < 12345
      set shifters_on = "$&count"
    end
  end
end

* figures only when every case ran
if $runs = 6 and $shifters_on ge 0
  let vmon_current_ua = $worst_vmon
  let vdda_current_ua = $worst_vdda
  let shifters_on_without_vccd = $shifters_on
  let vring_min_v = $lowest_vring
  let vring_peak_v = $highest_vring
  print vmon_current_ua vdda_current_ua shifters_on_without_vccd vring_min_v vring_peak_v
else
  echo "power_sequence: $runs of 6 cases ran, no figures"
end
.endc
.end
