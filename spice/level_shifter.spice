* vccd to vdda level shifter, off while vccd is absent once vdda is up

.subckt level_shifter in out out_b vccd vdda vss

* input inverter on vccd
xin_n in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin_p in_b in vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* cross-coupled latch
* Pull-downs are wide against the long latch PMOS so that vccd = 1.62 V still flips it at ss_cold.
xpull_a node_a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull_b node_b in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_a node_a node_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatch_b node_b node_a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* default state
* With vccd at 0 both pull-downs are off. The pull-up on node_a is then fully on and
* node_a in turn turns on the leak on node_b, so the latch settles with out low.
* With vccd present the pull-up is weak (gate at vccd) and pull_a overrides it.
* While vdda ramps with vccd absent, the pull-up is far weaker than the latch PMOS and sets
* the latch only once vdda is well above the thresholds, so until then the outputs can follow vdda.
xdefault node_a vccd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleak node_b node_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters on vdda
xout_n out node_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p out node_a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutb_n out_b node_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutb_p out_b node_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_in_b in_b vss 1f
cw_node_a node_a vss 2f
cw_node_b node_b vss 2f
cw_out out vss 5f
cw_out_b out_b vss 5f

.ends level_shifter
