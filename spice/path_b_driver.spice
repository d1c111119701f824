* path B gate driver on vdda, quick to open and slow to close

.subckt path_b_driver on gate vdda vss

* Opening keeps the speed of the level shifter's output stage, because path A closes one
* clock cycle after path B opens. Closing is slow, 12 to 41 ns from 2.5 to 0.5 V over the
* corners. A reset with vring up leaves the path's common well pumped to near vdda, and a
* fast fall drags it down and couples vring below ground between the ring core's clamp
* letting go and the path conducting.
xup gate on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the shifter's output PMOS
xdown gate on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow and long, slow close

* estimated wire load
cw_gate gate vss 5f

.ends path_b_driver
