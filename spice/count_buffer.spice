* ELAST count buffer: held ring node to vccd logic swing

.subckt count_buffer in out phase vring vccd vss

* Schmitt input on vring
xsn1 sn in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small load on the ring
xsn2 schmitt in sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsn1
xsn3 vring schmitt sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, sets the hysteresis
xsp1 sp in vring vring sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small load on the ring
xsp2 schmitt in sp vring sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsp1
xsp3 vss schmitt sp vring sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, sets the hysteresis

* Restore to vccd
* The hvt PMOS stays off with its gate at vring up to 0.48 V below vccd.
xrn restore schmitt vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives both output stages
xrp restore schmitt vccd vccd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ 1.5x NMOS, kept weak for the crossing

* Clock output
xon out restore vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clock gate input and wire
xop out restore vccd vccd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 2x NMOS, near-equal edges

* Phase output
* A separate stage, so that the host bus on the phase pin never slows the counter's clock.
xpn phase restore vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 100 fF bus in under 1 ns
xpp phase restore vccd vccd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 2x NMOS

.ends count_buffer
