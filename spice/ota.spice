* two-stage Miller OTA with PMOS input pair, nulling resistor and power-down

* out rises with inp, nbias is the gate of an outside 10 uA NMOS diode, pd high stops every current
.subckt ota inp inn out nbias pd pd_b vdda vss

* bias leg, 10 uA
xbias_n bias_mid nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_sw pbias pd_b bias_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_p pbias pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_off pbias pd_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 20 uA
xtail1 tail pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, 400 um2 each, own well on the tail
* Wide and short so that it runs near weak inversion, where its gm is well above the mirror's.
xin_n mirror inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xin_p stage1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58

* NMOS mirror load, 16 um2 each, about 0.3 V overdrive
* Kept small because the mirror's pole costs the regulator phase at crossover. At 100 um2
* (pole near 40 MHz) the margin at the 1.50 V tap was 10 deg lower. The tap sigma in the
* model's regulator copies at tt rose from 1.2-2.0 mV to 1.7-2.5 mV, inside the tap budget.
xload_d mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_o stage1 mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, 20 uA
xgain out stage1 gain_source vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgain_sw gain_source pd_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource1 out pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource2 out pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down hold of stage1
* stage1 waits at the bias diode's voltage, close to its working level, so at enable the
* second stage starts in its linear range instead of pulling out to vdda.
xstage1_hold stage1 pd nbias vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller capacitor and nulling resistor
* The 57 kohm resistor sits well above 1/gm of the second stage (12 kohm), so the zero lands
* in the left half plane near 1.3 MHz, below crossover, where it offsets the vcal pole. At
* ff_hot the resistor is lower and 1/gm higher, which moves the zero up, so it is not smaller.
xzero stage1 miller vss sky130_fd_pr__res_high_po_0p69 l=120
xmiller miller out sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* estimated wire loads
cw_pbias pbias vss 10f
cw_tail tail vss 20f
cw_mirror mirror vss 10f
cw_stage1 stage1 vss 10f
cw_out out vss 10f

.ends ota
