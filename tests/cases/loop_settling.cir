loop settling known answers: filtered vcal as straight ramps after each sequencer event
* Each event ramps linearly onto its final value, so the last sample outside 2 mV lies
* 1 ns before the ramp ends and the settling time is (ramp end - event - 1) ns.
.param start_end=300n restart_end=2330n
vcal_filtered_source vcal_filtered 0 pwl(0 0 50n 0 {start_end} 1.5 650n 1.5 700n 1.65 1050n 1.65 1200n 1.8
+ 1450n 1.8 1500n 1.95 1890n 1.95 1891n 1.0 {restart_end} 1.5 2490n 1.5)
vcal_source vcal 0 1.95
