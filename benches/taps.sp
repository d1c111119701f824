ELAST taps bench: calibration rail error at each tap, ring running from vcal
.include ../spice/ring_readout.spice
.include ../spice/regulator.spice
.include ../spice/path_b_driver.spice
.include sequence.spice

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

* sequencer levels at vccd swing: regulator on tap 0, path B and the ring five cycles later,
* then the taps
venable enable_source 0 pwl(0 0 {regulator_start} 0 {regulator_start+edge} {vccd})
renable enable_source enable_in 200
vpath_b path_b_source 0 pwl(0 0 {path_b_close} 0 {path_b_close+edge} {vccd})
rpath_b path_b_source path_b_in 200
vsel0 sel0_source 0 pwl(0 {vccd} {tap1_step} {vccd} {tap1_step+edge} 0)
rsel0 sel0_source sel0_in 200
vsel1 sel1_source 0 pwl(0 0 {tap1_step} 0 {tap1_step+edge} {vccd} {tap2_step} {vccd} {tap2_step+edge} 0)
rsel1 sel1_source sel1_in 200
vsel2 sel2_source 0 pwl(0 0 {tap2_step} 0 {tap2_step+edge} {vccd} {tap3_step} {vccd} {tap3_step+edge} 0)
rsel2 sel2_source sel2_in 200
vsel3 sel3_source 0 pwl(0 0 {tap3_step} 0 {tap3_step+edge} {vccd})
rsel3 sel3_source sel3_in 200
vcal_run cal_run_source 0 pwl(0 0 {path_b_close} 0 {path_b_close+edge} {vccd})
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
xshift_path_b path_b_in path_b_on path_b_off vccd vdda 0 level_shifter
xshift_tap0 sel0_in tap0 tap0_off vccd vdda 0 level_shifter
xshift_tap1 sel1_in tap1 tap1_off vccd vdda 0 level_shifter
xshift_tap2 sel2_in tap2 tap2_off vccd vdda 0 level_shifter
xshift_tap3 sel3_in tap3 tap3_off vccd vdda 0 level_shifter

* regulator and the ring on vcal through path B
xregulator vcal vref ibias reg_on reg_off tap0 tap1 tap2 tap3 vdda 0 regulator
xring vmon vcal vring vdda vccd 0 aperture cal_run meas_armed ring_preset ring_run path_a_on path_b_gate
+ ring_clock phase0 phase1 phase2 phase3 phase4 ring_readout
* host bus on the phase pins
cbus_phase0 phase0 0 100f
cbus_phase1 phase1 0 100f
cbus_phase2 phase2 0 100f
cbus_phase3 phase3 0 100f
cbus_phase4 phase4 0 100f

* the clock gate that the tap buffer drives in the IP, held open
xwindow ring_clock window_open 0 0 vccd vccd gated_clock sky130_fd_sc_hd__dlclkp_1
rwindow_open vccd window_open 50
cwire_ring_clock ring_clock 0 5f
cwire_gated_clock gated_clock 0 5f

* Path B's driver, as in the IP. It stands last so that every other device keeps the
* mismatch draw of each sample that it had before the driver was added.
xdrive_path_b path_b_on path_b_gate vdda 0 path_b_driver

.option klu

.control
set num_threads=1
* Steps of up to 200 ps moved no tap error by more than 0.02 mV against 50 ps (tt).
tran 1n $&taps_end 0 200p

* mean of vcal over the last 100 ns of each tap against vref times the tap ratio
let from0 = tap1_step - 100n
let from1 = tap2_step - 100n
let from2 = tap3_step - 100n
let from3 = taps_end - 100n
let reference = 0
meas tran reference avg v(vref) from=$&from3 to=$&taps_end
let mean0 = 0
let mean1 = 0
let mean2 = 0
let mean3 = 0
meas tran mean0 avg v(vcal) from=$&from0 to=$&tap1_step
meas tran mean1 avg v(vcal) from=$&from1 to=$&tap2_step
meas tran mean2 avg v(vcal) from=$&from2 to=$&tap3_step
meas tran mean3 avg v(vcal) from=$&from3 to=$&taps_end
if reference > 1.1 and mean0 > 1 and mean1 > 1 and mean2 > 1 and mean3 > 1
  let error_1v50_mv = 1e3*(mean0 - 1.25*reference)
  let error_1v65_mv = 1e3*(mean1 - 1.375*reference)
  let error_1v80_mv = 1e3*(mean2 - 1.5*reference)
  let error_1v95_mv = 1e3*(mean3 - 1.625*reference)
  print error_1v50_mv error_1v65_mv error_1v80_mv error_1v95_mv
else
  echo "taps: vcal or vref missing, no figures"
end
.endc
.end
