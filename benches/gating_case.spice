* ELAST gating test circuit, shared by the gating and gating_mismatch benches: the ring at a rail
* level from vmon, its supplies and the sequencer's ring reset. The deck sets .param level and edge.

* One ring with its rail path, counter load and bench drivers
.subckt gating_case aperture_source out vdda vccd ring_preset ring_run vring
vmon vmon_source 0 {level}
rsource vmon_source vmon 2
rcal_string vcal 0 10k
rpath_a vdda path_a_on 200
rpath_b vdda path_b_gate 200
rarmed vccd meas_armed 200
rcal_run 0 cal_run 200
raperture aperture_source aperture 100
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
.ends gating_case

* Supplies
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 5
vccd vccd_source 0 {vccd}
rccd vccd_source vccd 2

* Ring reset as the sequencer does it: preset, release, run
vpreset preset_source 0 pwl(0 {vccd} 15n {vccd} {15n+edge} 0)
rpreset preset_source ring_preset 200
vrun run_source 0 pwl(0 0 18n 0 {18n+edge} {vccd})
rrun run_source ring_run 200
