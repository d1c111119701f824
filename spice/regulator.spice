* calibration rail regulator

.subckt regulator vcal vref ibias en en_b tap0 tap1 tap2 tap3 vdda vss
xloop vcal vref ibias en en_b tap0 tap1 tap2 tap3 vdda vss fb fb regulator_loop
.ends regulator

* The loop itself, with the feedback net brought out on two ports (string side, amplifier
* side) so that a testbench can open it for a loop-gain run. regulator joins them.
.subckt regulator_loop vcal vref ibias en en_b tap0 tap1 tap2 tap3 vdda vss fb_string fb_amp

* bias diode, 10 uA from the ibias pin
xbias ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* soft start
* The reference reaches the OTA through two RC sections of about 20 ns each, so the ramp
* starts with zero slope and the loop follows it without slewing. Both sections are cleared
* while disabled, because a reset can be as short as 40 ns and a half-charged first section
* would restart the ramp steep.
xstart_sw vref en vref_switched vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_r1 vref_switched vref_mid vss sky130_fd_pr__res_high_po_0p69 l=12
xstart_c1 vref_mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xstart_r2 vref_mid vref_soft vss sky130_fd_pr__res_high_po_0p69 l=12
xstart_c2 vref_soft vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xstart_clear_mid vref_mid en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_clear vref_soft en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* error amplifier, feedback on the non-inverting input because the pass stage inverts
xamp fb_amp vref_soft pass_gate ibias en_b en vdda vss ota

* pass device
xpass vcal pass_gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

* park bias
* While disabled the pass gate sits on a diode-connected copy of the pass device at 10 uA,
* scaled so that the pass device carries about the string current at the 1.50 V tap.
xpark_n park_mid ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark_sw park en_b park_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_copy park park vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xpark_gate pass_gate en park vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback string and tap mux
xstring vcal fb_string tap0 tap1 tap2 tap3 vss tap_string

* vcal decoupling, 12.3 pF
xdecap1 vcal vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecap2 vcal vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecap3 vcal vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecap4 vcal vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecap5 vcal vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* vcal clear
* vcal is held near vss while disabled, so every start-up ramps from zero with the OTA in
* its linear range. The regulator only sources current, so a restart from the 1.95 V tap
* would otherwise wait for the load to pull vcal down. The clamp empties the decoupling
* from 1.95 V in a few ns (about 300 ohm at ss_cold), well inside the shortest 40 ns reset,
* and sinks the parked pass current, about 30 uA, the rest of the time.
xvcal_clear vcal en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

* estimated wire loads
cw_vref_mid vref_mid vss 5f
cw_vref_soft vref_soft vss 10f
cw_pass_gate pass_gate vss 20f
cw_park park vss 10f
cw_vcal vcal vss 50f

.ends regulator_loop
