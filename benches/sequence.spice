* Sequencer order for the regulator testbenches (loop, taps)

* cycle counts as in the sequencer
.param clock_period=20n
.param PATH_B_DELAY=5
.param RESET_SYNC_CYCLES=2

* The taps step every 400 ns, well short of the sequencer's settle and window, to keep the
* runs short. Tap 0 gets 600 ns, because the regulator starts from zero on it and the ring
* load only arrives with path B.
.param edge=0.1n
.param regulator_start=50n
.param first_tap_time=600n
.param tap_time=400n

* event times
.param path_b_close={regulator_start + PATH_B_DELAY*clock_period}
.param tap1_step={regulator_start + first_tap_time}
.param tap2_step={tap1_step + tap_time}
.param tap3_step={tap2_step + tap_time}
.param taps_end={tap3_step + tap_time}

* Restart after a reset at the end of tap 3, released at once. reg_en comes back on the
* earliest edge the reset synchroniser allows, and path B follows as at power-up.
.param reset_time={taps_end}
.param restart={reset_time + RESET_SYNC_CYCLES*clock_period}
.param restart_path_b={restart + PATH_B_DELAY*clock_period}
.param loop_end={restart + 600n}

.csparam regulator_start=regulator_start path_b_close=path_b_close tap1_step=tap1_step
.csparam tap2_step=tap2_step tap3_step=tap3_step taps_end=taps_end reset_time=reset_time
.csparam restart=restart restart_path_b=restart_path_b loop_end=loop_end
