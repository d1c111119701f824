ELAST count buffer threshold: held phase stepped through the threshold while vmon and vccd move
.include ../spice/ring_readout.spice

* 1 ns apertures step the held ring a tenth to a fifth of a period at a time, so the tapped node
* stops near the count buffer's threshold many times. Between apertures vmon droops 150 mV every
* 20 ns and vccd swings 90 mV every 26 ns. A hold starts 3 ns after its aperture, which leaves the
* slowest ring time to finish the edge that the aperture started. benches/false_counts.py takes
* the waveform and counts the toggles in each hold beyond the first.
.param level=1.80 edge=60p width=1n start=60n steps=64 guard=3n
.csparam start=start steps=steps guard=guard width=width

* Supplies, moving
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 5
vccd_dc vccd_mid 0 {vccd}
vccd_move vccd_source vccd_mid pwl(0 0.045 13n -0.045 26n 0.045) r=0
rccd vccd_source vccd 2
vmon_dc vmon_mid 0 {level}
vmon_droop vmon_source vmon_mid pwl(0 0 10n -0.15 20n 0) r=0
rmon vmon_source vmon 2

* Ring on vmon through path A, loaded by the clock gate and the first counter flop
rcal_string vcal 0 10k
rpath_a vdda path_a_on 200
rpath_b vdda path_b_gate 200
rarmed vccd meas_armed 200
rcal_run 0 cal_run 200
xring vmon vcal vring vdda vccd 0 aperture cal_run meas_armed ring_preset ring_run path_a_on path_b_gate
+ out phase0 phase1 phase2 phase3 phase4 ring_readout
* host bus on the phase pins
cbus_phase0 phase0 0 100f
cbus_phase1 phase1 0 100f
cbus_phase2 phase2 0 100f
cbus_phase3 phase3 0 100f
cbus_phase4 phase4 0 100f
xgate out vccd 0 0 vccd vccd gclk sky130_fd_sc_hd__dlclkp_1
xtoggle gclk toggle_n vccd 0 0 vccd vccd toggle toggle_n sky130_fd_sc_hd__dfrbp_1

* Ring reset, then the apertures (50 % to 50 %)
vpreset preset_source 0 pwl(0 {vccd} 15n {vccd} {15n+edge} 0)
rpreset preset_source ring_preset 200
vrun run_source 0 pwl(0 0 18n 0 {18n+edge} {vccd})
rrun run_source ring_run 200
vaperture aperture_source 0 pulse(0 {vccd} {start-edge/2} {edge} {edge} {width-edge} 20n {steps})
raperture aperture_source aperture 100

* KLU took a fifth off a run at tt and moved no printed figure.
.option klu

.control
set num_threads=1
save v(vccd) v(out) v(aperture) v(xring.tap) v(vring)
let stop = start + steps * 20n
tran 10p $&stop
let train_start = start
let aperture_width = width
let hold_guard = guard
let aperture_period = 20n
let aperture_steps = steps
print train_start aperture_width hold_guard aperture_period aperture_steps
wrdata threshold_wave.txt v(out) v(vccd)
.endc

.end
