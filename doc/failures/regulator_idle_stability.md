# Regulator unstable with the ring halted

The first loop used the OTA's Miller pole as the only dominant pole, with 10 pF on vcal and a 130 kohm string. With the ring halted the load is only the string, so the vcal pole fell to about 120 kHz, far below crossover, and the loop-gain run gave a phase margin of -15 deg at tt.

Three changes fixed that. The nulling resistor was raised well above 1/gm of the second stage, which puts a left-half-plane zero below crossover that offsets the low vcal pole. The string was lowered to 49 kohm (40 uA at 1.95 V), which raises the idle vcal pole and narrows the change of pass gm between idle and running. A feed-forward capacitor across the string cancels the pole of the tap impedance against the 400 um2 input pair. A first try with the feed-forward capacitor on the 130 kohm string left a slow tail of about 100 ns after every tap step (top resistance times the capacitor), which is why the string current went up rather than the capacitor.

## Margin below 50 deg at the 1.50 V tap

The loop testbench then took the loop gain at the 1.95 V tap only. Its halted ring had ring_run high and the hold gates open, so the operating point left the five held nodes floating near 0.6 V, where the ring stages drew about 39 uA of crossover current from vcal. No state of the sequence loads vcal like that: before path B closes only the string does, and a ring held in its preset draws a few nA. The running case added the ring's mean current as a bare sink, without its conductance. The testbench now takes every tap with path B open, with path B closed on the ring held in its preset, and with the running ring's current and conductance from the same run's transient (row phase_margin_idle is the worst of the first two, phase_margin_running the third). Taken that way, the regulator as it stood missed 50 deg at two corners (signoff sim of the loop testbench at 0486bcf, extracted ring core, other blocks schematic):

| Corner | Idle | Running |
|---|---|---|
| tt | 48.9 deg | 55.8 deg |
| ss_cold | 54.0 deg | 58.7 deg |
| ff_hot | 40.6 deg | 52.2 deg |

Every worst case was at the 1.50 V tap, idle with path B open.

## Cause

Between the vcal pole and crossover the loop is two integrators, the Miller stage and the pass device into 12.3 pF, and only the nulling zero lifts the phase. Much of that lift went to the first stage's NMOS mirror, whose two 100 um2 gates put a pole at about 40 MHz at tt and 32 MHz at ff_hot (where the mirror node's impedance falls by 3 dB), against a crossover of 6 to 8 MHz with the ring idle. Cutting the mirror to 16 um2 alone, which moves that pole to about 140 and 110 MHz, raised the margin at the 1.50 V tap by 10 deg at tt and ff_hot. At ff_hot every gm is lowest and the nulling resistor smallest, so the zero sits highest against crossover. The 1.50 V tap is the worst of the four because it has the smallest resistance above the tap, which puts the feed-forward capacitor's zero highest.

## Attempts

Hand runs with the loop testbench's circuit and extracted ring core: an AC deck for the idle margin with path B open at the 1.50 V tap (it lacks the testbench's settling filter on vcal and reads about 1 deg lower), and the testbench's transient at the three corners and at the crossings:

| Change | Idle margin, tt and ff_hot | Why it was not kept |
|---|---|---|
| Miller capacitor 2.6 to 5.2 pF, mirror 36 um2 | 60.5 and 57.4 deg | The zero moved down to about 0.85 MHz. Tap steps took 197 to 271 ns to settle, and 400 ns after a step vcal was still up to 4.3 mV short of the tap at tt (0.2 mV before). |
| Both stages at twice the current (+40 uA), Miller capacitor 5.2 pF, resistor 29 kohm, mirror 36 um2, feed-forward capacitor 3.2 pF | 66.0 and 57.9 deg | The feed-forward capacitor's time constant on the top of the string slowed the tap steps to 400 ns at ss_cold, 5 mV short of the 1.95 V tap after 400 ns. |
| Second stage at 40 uA (+20 uA), mirror 16 um2, feed-forward capacitor 1.57 pF | 61.7 and 56.8 deg | While every tap switch is off in the reset, the vcal clear couples fb through the feed-forward capacitor to about -0.45 V. At the restart the stronger second stage then opened the pass device fully (pass gate at 0.19 V against 0.79 V before) and vcal overshot to 1.83 V before path B closed, at tt with 3.6 V and -40 C. Restart settling rose to 469 to 480 ns at four crossings at 3.6 V or 125 C (374 to 477 ns before). A switch holding fb at vss while disabled brought the first of them back to 387 ns, but the kept change needs neither the current nor the switch. |

## Fix

The mirror is 4 um by 4 um (16 um2, the same W/L), the nulling resistor is 57 kohm (l = 120 um, zero near 1.3 MHz at tt) and the feed-forward capacitor is 1.57 pF. The supply current is unchanged. The loop testbench at 5846ce9 (signoff sim, extracted ring core, other blocks schematic) gives:

| Corner | Idle | Running | Settling | Lowest vring at the restart |
|---|---|---|---|---|
| tt | 61.0 deg | 64.9 deg | 428 ns | -0.041 V |
| ss_cold | 63.9 deg | 64.8 deg | 428 ns | -0.059 V |
| ff_hot | 55.9 deg | 63.8 deg | 379 ns | -0.016 V |

The worst idle case is still the 1.50 V tap with path B open. The tap steps settle more slowly than before (104 to 234 ns against 74 to 193 ns), and vcal lies up to 0.7 mV lower 400 ns after a step. In the model's 30 regulator copies the tap sigma rose from 1.25 to 2.00 mV to 1.67 to 2.51 mV at tt, and the model's tap error from 6.3 to 7.8 mV against 12 mV. The record "Regulator loop at the crossings" under `doc/` has the testbench at 3.0 and 3.6 V with -40 and 125 C for tt, ss and ff.
