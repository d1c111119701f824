* ELAST ring core: gated ring oscillator with hold gates, enable gate and rail paths

.subckt ring_core vmon vcal vring vdda vss aperture cal_run meas_armed ring_preset ring_run path_a_on path_b_gate
+ hold0 hold1 hold2 tap hold4

* Enable gate on vring
* enable = (meas_armed and aperture) or cal_run or ring_preset, built as two NAND levels so that
* each aperture edge passes one series pair and one single device and rise and fall track.
* A pulsed ring gains part of a stage delay in every hold, because each stage output keeps
* moving while its held input is frozen. On the folded core the stage outputs carry little wire,
* so the gain is small, and xen_p1 stays at minimum length. Its length is no smooth trim: the
* hvt model changes bins at 0.18 um, and 0.19 um moved ss_cold at 1.50 V by about 200 ps.
xap_n1 armed_n aperture armed_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ wide: little overdrive at vccd 1.62 V, -40 C
xap_n2 armed_stack meas_armed vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xap_n1
xap_p1 armed_n aperture vring vring sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the series pair
xap_p2 armed_n meas_armed vring vring sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xap_p1
xmd_p1 mode_stack cal_run vring vring sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
xmd_p2 mode_n ring_preset mode_stack vring sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
xmd_n1 mode_n cal_run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmd_n2 mode_n ring_preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xen_n1 enable_mid armed_n enable_stack vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ window end, trimmed with xen_p1
xen_n2 enable_stack mode_n vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ as xen_n1
xen_p1 enable_mid armed_n vring vring sky130_fd_pr__pfet_01v8_hvt w=1.03 l=0.15 ad=0.299 as=0.299 pd=2.64 ps=2.64 $ aperture trim, set on the extracted core
xen_p2 enable_mid mode_n vring vring sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static level

* Hold gate drivers
* enable passes one inverter and enable_b an always-on gate of about the same delay, so both
* lines switch together. Their 50 ps edges keep the hold gates' threshold spread out of the aperture.
* xdr_p2 and xdr_p3 are standard-threshold so that both lines keep one width from 1.50 to 1.95 V.
* With hvt devices there, enable_b stayed low 50 ps longer than enable was high at 1.50 V.
xdr_n1 enable_pre enable_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives both line drivers
xdr_p1 enable_pre enable_mid vring vring sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x the NMOS for hvt mobility
xdr_n2 enable enable_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five hold gates and wire
xdr_p2 enable enable_pre vring vring sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rise matches the fall of enable_b
xdr_n3 enable_b vring enable_pre vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ a little slower than the inverter it matches
xdr_p3 enable_b vss enable_pre vring sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x xdr_n3

* Ring stages
* Long channels make the delay follow the gate overdrive closely, which gives the count its
* voltage slope and keeps the fast corner below 450 MHz.
xs0_na out0 hold0 nand_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair at 2x the inverter NMOS
xs0_nb nand_stack ring_run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_na
xs0_pa out0 hold0 vring vring sky130_fd_pr__pfet_01v8_hvt w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the inverter PMOS
xs0_pb out0 ring_run vring vring sky130_fd_pr__pfet_01v8_hvt w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_pa
xs1_n out1 hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.45 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ speed and current
xs1_p out1 hold1 vring vring sky130_fd_pr__pfet_01v8_hvt w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x NMOS, near-equal edges
xs2_n out2 hold2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.45 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xs1_n
xs2_p out2 hold2 vring vring sky130_fd_pr__pfet_01v8_hvt w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs1_p
xs3_n out3 tap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.45 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xs1_n
xs3_p out3 tap vring vring sky130_fd_pr__pfet_01v8_hvt w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs1_p
xs4_n out4 hold4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.45 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xs1_n
xs4_p out4 hold4 vring vring sky130_fd_pr__pfet_01v8_hvt w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs1_p

* Hold gates
* Equal NMOS and PMOS so that their charge injection cancels at the held node.
xh0_n hold0 enable out4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection
xh0_p hold0 enable_b out4 vring sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, hvt for leakage
xh1_n hold1 enable out0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xh0_n
xh1_p hold1 enable_b out0 vring sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xh0_p
xh2_n hold2 enable out1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xh0_n
xh2_p hold2 enable_b out1 vring sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xh0_p
xh3_n tap enable out2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xh0_n
xh3_p tap enable_b out2 vring sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xh0_p
xh4_n hold4 enable out3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xh0_n
xh4_p hold4 enable_b out3 vring sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xh0_p

* Rail paths
* Each path is an anti-series pair with its well on the common source. Both paths are identical,
* so calibration on path B cancels the drop of path A.
xpa1 vmon gate_a mid_a mid_a sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=60 as=60 pd=240 ps=240 $ 250 ohm for the pair at 1.50 V, ss, -40 C
xpa2 vring gate_a mid_a mid_a sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=60 as=60 pd=240 ps=240 $ as xpa1
xpb1 vcal path_b_gate mid_b mid_b sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=60 as=60 pd=240 ps=240 $ same as path A
xpb2 vring path_b_gate mid_b mid_b sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=60 as=60 pd=240 ps=240 $ same as path A

* Path A gate driver on max(vdda, vmon)
* With vdda absent path_a_on is low and gate_a follows vmon, so path A stays off.
xmax1 vmax vmon vdda vmax sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ carries only the driver current
xmax2 vmax vdda vmon vmax sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ as xmax1
xga_p gate_a path_a_on vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 1 pF of path gates in a few ns
xga_n gate_a path_a_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ as xga_p

* vring clamp
* Holds vring at vss while both paths are off. Path B's gate edge would otherwise couple through
* the path PMOS into the floating vring and pull it below ground.
xcl_a vring gate_a clamp_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on while path A is off
xcl_b clamp_mid path_b_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on while path B is off

* vring decoupling
xdecap vring vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1.1 pF at cap high, 0.27 ns with the 250 ohm path

.ends ring_core
