* ELAST resume read-out: resume_edges.ctl RING counts the rising edges of out_RING before the
* vector resume (cycles_RING) and times its first two rising edges after it (edge_RING and
* edge_RING_2) at the level half. A measure that fails leaves -1, which the deck checks.
.control
let samples = length(time)
let last = samples - 1
let prev = samples - 2
let before = time[1,$&last] lt resume
let high = v(out_$argv[1]) gt half
let up = (high[1,$&last] - high[0,$&prev]) gt 0.5
let cycles_$argv[1] = floor(mean(up * before) * length(before) + 0.5)
let next = cycles_$argv[1] + 1
let after = cycles_$argv[1] + 2
let edge_$argv[1] = -1
let edge_$argv[1]_2 = -1
meas tran edge_$argv[1] when v(out_$argv[1])=$&half rise=$&next
meas tran edge_$argv[1]_2 when v(out_$argv[1])=$&half rise=$&after
.endc
