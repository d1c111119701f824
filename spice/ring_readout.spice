* ELAST ring with its read-out: the ring core and a count buffer on every held node

.subckt ring_readout vmon vcal vring vdda vccd vss aperture cal_run meas_armed ring_preset ring_run
+ path_a_on path_b_gate ring_clock phase0 phase1 phase2 phase3 phase4
xcore vmon vcal vring vdda vss aperture cal_run meas_armed ring_preset ring_run path_a_on path_b_gate
+ hold0 hold1 hold2 tap hold4 ring_core

* Five buffers drawn alike, so every held node carries the same load. Only the one on tap
* clocks the counter, and the clock outputs of the others drive nothing.
xbuffer0 hold0 clock0 phase0 vring vccd vss count_buffer
xbuffer1 hold1 clock1 phase1 vring vccd vss count_buffer
xbuffer2 hold2 clock2 phase2 vring vccd vss count_buffer
xbuffer3 tap ring_clock phase3 vring vccd vss count_buffer
xbuffer4 hold4 clock4 phase4 vring vccd vss count_buffer

* estimated wire loads, each buffer abutting the core beside its held node
cwire_hold0 hold0 vss 0.5f
cwire_hold1 hold1 vss 0.5f
cwire_hold2 hold2 vss 0.5f
cwire_tap tap vss 0.5f
cwire_hold4 hold4 vss 0.5f
.ends ring_readout
