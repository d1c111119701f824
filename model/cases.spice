* Test circuits of the model's runs

* One ring on path A from a rail level, with its count buffer and the counter's clock gate and first flop
.subckt model_ring aperture_source out vring level vdda vccd ring_preset ring_run
rsource level vmon 2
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
.ends model_ring

* One regulator on one tap, loaded by the running ring's mean current
* Every copy has its own bias and reference resistor, so each draws its own mismatch. The load is
* a bench current sink set from the ring runs of the same model run, so that it draws the ring's
* current at every corner, where a resistor would follow the corner's sheet resistance.
.subckt model_regulator vcal vref_source vdda tap0 tap1 tap2 tap3 load_current=10u
rref vref_source vref 100
ibias vdda ibias 10u
ren vdda en 200
ren_b en_b 0 200
xregulator vcal vref ibias en en_b tap0 tap1 tap2 tap3 vdda 0 regulator
iload vcal 0 {load_current}
.ends model_regulator
