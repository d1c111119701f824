# ELAST supply-droop monitor

ELAST reads the 1.8 V core rail (vmon) of a SKY130 chip during PWM switching edges. The host sends a train of short aperture pulses timed to the edges it wants to see, reads a 12-bit count, and turns the count into the rail's mean over the apertures with the calibration table that ELAST stores after every reset. The rail is read from 1.50 to 1.95 V, with vdda from 3.0 to 3.6 V, vccd from 1.62 to 1.98 V and -40 to 125 C.

## Operation

A gated ring oscillator runs from its own rail (vring) while aperture is high, and a ripple counter counts its cycles. A NAND starts the ring. Transmission gates in front of every stage open when the aperture falls, so each stage input keeps the voltage it had mid-transition and the ring resumes at the same phase on the next pulse. Phase therefore accumulates across short pulses, and 64 apertures of 4 ns count like one continuous 256 ns window. This is the gated oscillator with intermediate voltage preservation of Ogasahara, Hashimoto and Onoye ("Dynamic Supply Noise Measurement Circuit Composed of Standard Cells Suitable for In-Site SoC Power Integrity Verification", sections II.A and II.B). The ring's frequency rises with vring, so the count of a train measures the mean rail over its apertures.

The count-to-voltage curve moves with process and temperature, so ELAST calibrates it after every reset. The sequencer switches vring from vmon (path A) to a regulated calibration rail (vcal, path B), steps vcal through 1.50, 1.65, 1.80 and 1.95 V, counts the running ring over a window of 64 cycles of the 50 MHz clock (16 when short_window is set) at each tap, and stores the four counts. Paths A and B are matched switches, so their drop cancels between calibration and measurement. When calibration is done, vring is switched back to vmon, the ring is halted at a known phase and cal_done rises. From then on the ring runs only while aperture is high.

## Block diagram

```
 vmon ──┤path A├──┐                                     ┌──────────────────────┐
                  ├─ vring ── ring_core ── count_buffer ─► dlclkp ─► dfrbp ─►   │ elast_logic
 vcal ──┤path B├──┘  (NAND, 4 inverters,    (on tap, and   (kit cells,          │ (sequencer, counter
   ▲                  hold gates, enable      one on each    transistor level)   │  bits 11..1, table)
   │                  gate ◄── aperture pin,  held node) ──► phase[4:0]         └──────────────────────┘
   │                  mode levels)
 regulator: soft start ─► ota ─► PMOS pass ─► vcal ─► tap_string (res_high_po, tap switches) ─► ota
 vref 1.2 V, ibias 10 uA         level shifters vccd ─► vdda: path A, path B (slow-closing driver), regulator enable, taps
 vdda-present detector ─► and2b with rst_n ─► reset of elast_logic
```

The analog part is the subcircuit elast (`spice/elast.spice`) and the logic is elast_logic (`rtl/`). The testbenches wire the two together as elast_chip (`benches/elast_chip.spice`), and the pins below are those of that pair.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | regulator, level shifters and switch gates |
| vccd | supply | 1.62 to 1.98 V | logic and count buffer output |
| vss | ground | 0 V | |
| vmon | analog input | 1.50 to 1.95 V | monitored core rail |
| vref | analog input | 1.2 V | reference for the calibration taps, which scale with it |
| ibias | analog input | 10 uA | bias current into the pin |
| clk | input | vccd | 50 MHz clock |
| rst_n | input | vccd | reset, asserted asynchronously and released through two flops |
| short_window | input | vccd | 16-cycle calibration windows when high, 64-cycle when low, sampled at reset release |
| aperture | input | vccd | runs the ring in measurement mode, straight to the enable gate in ring_core |
| count_clear | input | vccd | a rising edge clears the counter and presets the ring phase, in measurement mode with the ring halted |
| table_select[1:0] | input | vccd | table entry shown on table_count, 0 is the 1.50 V tap |
| count[11:0] | output | vccd | counter, valid while the ring is halted |
| table_count[11:0] | output | vccd | stored calibration count chosen by table_select |
| cal_done | output | vccd | the table is valid and measurement mode has started |
| phase[4:0] | output | vccd | held ring state, one count buffer on each held node (hold0, hold1, hold2, tap, hold4), valid while the ring is halted |
| vring | analog output | | ring rail, brought out for test (the testbenches only probe it) |
| vcal | analog output | | calibration rail, brought out for test (the testbenches only probe it) |

Inside the pair, elast_logic drives elast through the signals below. rst_n enters elast, which holds the logic in reset (logic_rst_n) until its vdda-present detector sees vdda.

| Signal | From | Function |
|---|---|---|
| cal_run, meas_armed, ring_preset, ring_run | elast_logic | ring enable terms and stop. The ring enable is cal_run, or ring_preset, or meas_armed and aperture. |
| path_a_en, path_b_en, reg_en, tap_en[3:0] | elast_logic | rail paths, regulator enable and one-hot tap select, shifted to vdda inside elast |
| window | elast_logic | GATE of the kit clock gate in front of counter bit 0 |
| count_reset_b | elast_logic | reset of counter bit 0 and of bits 11 to 1 |
| count_q0 | elast | counter bit 0, from the kit flop |
| logic_rst_n | elast | rst_n, held low until vdda is up, to the rst_n input of elast_logic |

## Modes

| Mode | Ring rail | Regulator | Ring | Counter clock |
|---|---|---|---|---|
| reset | none, both paths off | off | halted | gated off |
| calibration | vcal through path B | on | running | gated by the 64 or 16-cycle window |
| measurement | vmon through path A | off | runs while aperture is high | always on |

## Calibration

Calibration starts when rst_n is released and needs no action from the host. The sequencer turns on the regulator at the 1.50 V tap, and five cycles later closes path B and starts the ring, which then runs on vcal through the last window, so the regulator sees a constant load. At each tap it waits 25 cycles (500 ns) for vcal to settle, clears the counter, opens the clock gate for the window and closes it. The next tap is selected at the same edge, and the count is stored two cycles later while the next settle runs. After the last tap the ring is halted and preset, path B opens, path A closes and cal_done rises.

| Event, clock edges after rst_n rises | 16-cycle window | 64-cycle window |
|---|---|---|
| regulator on at the 1.50 V tap | 2 | 2 |
| ring starts on vcal | 7 | 7 |
| window at each tap | 16 cycles (320 ns) | 64 cycles (1.28 us) |
| cal_done rises | 173 | 365 |
| cal_done, at most, after rst_n rises | 3.48 us | 7.32 us |

In the clean-clone sign-off of afbf01f the cal16 bench gave cal_done 3.48 us after the release at every corner (row calibration_time_16, extracted ring core and count buffers, other blocks schematic, logic in d_cosim), and the droop bench gave 7.32 us with the 64-cycle window at tt. The stored counts can be read at any time after cal_done through table_select and table_count.

## Reading the rail

A read goes as follows:

1. After cal_done, read the four table entries through table_select and table_count.
2. With aperture low, pulse count_clear, and wait at least 9 clock cycles (180 ns) from its rising edge before the first aperture. The clear is synchronised, presets the ring phase and clears the counter, and the aperture is armed again at most 8 cycles (160 ns) after count_clear rises. An aperture inside that latency is not counted, but one that rises in the last two cycles before arming can be counted in part, so the wait has no exception. The droop testbench leaves 320 ns.
3. Send the aperture train, for example 64 pulses of 4 ns, each placed on the PWM edge of interest. The ring runs only while aperture is high.
4. With aperture low, read count and phase[4:0]. Sample them together, and use the read once two samples a clock cycle apart agree, because a held node that stopped near its threshold can still add one counted edge after the aperture falls.
5. Turn count and phase into volts on the host (`host/elast_host.py`, fine_cycles and read_voltage).

The halted ring holds more than its count. Each of the five held nodes sits on one side of its stage's threshold, and a five-stage ring passes ten states a period, so the phase pins name the state k from 0 to 9 in which the ring stopped (state 0 begins with the counted edge, and the preset leaves state 7). The host gives each state its part of a period, W(k) for the states before it and w(k) for the state itself, and turns a read into ring cycles as

    cycles = count - 1 + S + W(k) + w(k)/2

where S is the part of a period from the preset to the first counted edge. The last state gets half of its share, because the time already spent in it is unknown. A code in which two stages in transition read out of order (three equal neighbour pairs instead of one) is placed on the boundary between its two neighbouring states, and any other code is refused. W, w and S are one fixed set from the ring bench at tt on the extracted core (host constants STATE_WEIGHTS and START_OFFSET). A host that reads no phase can use whole_cycles(count) = count + S - 1/2, the mean of the same expression over the states, at about ten times the quantization.

| State | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| phase[0:4] | 01011 | 01010 | 11010 | 10010 | 10110 | 10100 | 10101 | 00101 | 01101 | 01001 |
| share of a period | 0.0955 | 0.1059 | 0.1134 | 0.0976 | 0.0953 | 0.0979 | 0.1175 | 0.0825 | 0.0995 | 0.0949 |

S is 0.346. The cycles are then scaled to the calibration window and the table is inverted by monotone cubic interpolation of the tap voltage (scaled by vref/1.2) against ln(count). Beyond 1.50 and 1.95 V the host extends the curve by straight lines. The table itself holds whole counts of a free-running ring over the window (152 to 314 at tt), so its quantization is now the larger term.

As an example we take the 0 ns droop read of the droop bench at tt in the clean-clone sign-off of afbf01f (extracted ring core and count buffers, other blocks schematic, logic in d_cosim). The 64-cycle table holds 152, 208, 262 and 314 counts for 1.50, 1.65, 1.80 and 1.95 V, vref is 1.200 V, and 64 apertures of 4 ns counted 51 with phase[0:4] = 11010, which is state 2.

1. The ring ran 51 - 1 + 0.346 + (0.0955 + 0.1059) + 0.1134/2 = 50.604 cycles.
2. Scaled to the window that is 50.604 x (64 x 20 ns) / (64 x 4 ns) = 253.02.
3. ln 253.02 = 5.533 lies between ln 208 = 5.338 and ln 262 = 5.568, so the read lies between 1.65 and 1.80 V, and the cubic gives 1.7748 V.

The rail's mean over the aperture was 1.7684 V, so the read is 6.4 mV high, which is the figure of row droop_0ns. The whole-count path gives 51 + 0.34 - 0.5 = 50.84 cycles and reads 1.7782 V, 9.8 mV high. One count of this read is worth about 14 mV, and one state about 1.4 mV.

```python
from elast_host import fine_cycles, read_voltage

cycles = fine_cycles(51, (1, 1, 0, 1, 0))
read_voltage(cycles, [152, 208, 262, 314], window_cycles=64, pulses=64, pulse_ns=4.0, vref=1.2)  # 1.7748
```

### Read time

count must be read within 300 us of the count_clear that started the read, because the held phase creeps with leakage while the ring waits between apertures. At ff_hot the creep bench gave 0.126 count over one 300 us hold and 0.007 count over a 10 us gap (rows hold_creep_read and hold_creep_gap, clean-clone sign-off of 8972b59, extracted ring core and count buffers). A 64-aperture read therefore allows apertures up to about 4.6 us apart. A slower PWM must read fewer apertures or accept more creep, which grows linearly with the time.

## Pin rules

- rst_n must stay low until vdda, vref and ibias are valid. The vdda-present detector holds the logic in reset while vdda is missing, but nothing watches vref or ibias, and a table taken before they settle is wrong.
- aperture must stay low from reset until cal_done, and for 9 clock cycles (180 ns) from the rising edge of count_clear. If it is high at the end of calibration, cal_done waits for it to fall.
- Each aperture must be at least 1 ns wide, because shorter pulses do not get through the enable gate at the slow corners and the low end of the rail.
- count and phase[4:0] are read only while the ring is halted, that is, with aperture low, and are sampled together as step 4 of the read procedure says.
- count_clear acts only in measurement mode. A clear asked for while aperture is high waits until aperture has been seen low.
- short_window is sampled once at reset release.
- The supplies may come up in any order. Once vdda is up, every level shifter holds its switch off until vccd is valid. While vdda ramps with vccd absent, the switches can close briefly, and vmon can then supply current into vring and vcal. Path A stays off while vdda is missing.

elast_logic comes with its own timing constraints (`rtl/elast_logic.sdc`) for a chip that places it with the clock gate and counter bit 0 beside the ring. The section Port timing of the elast_logic README gives the budgets that those constraints leave to the chip.

## Electrical characteristics

The table is written by `doc/tables.py` from a sign-off run, one row for each row of the specification and of our own, whether met, missed or not yet measured. The Source column says what was simulated. The table that signoff writes labels every figure of the models configuration "on the schematic", but the cell netlists of the run show that every bench which lists the ring core and count buffer simulated them extracted (capacitance only), so the column is taken from those netlists. Rows marked open stand in the pending list with their reason.

The two regulator phase-margin rows are the worst over all four taps. The ring-halted row takes the loop gain with path B open, when only the feedback string loads vcal, and with path B closed on the ring held in its preset. The ring-running row loads vcal with the running ring's current and conductance, both measured at each tap in the same run. The lowest margin comes at the 1.50 V tap with path B open at every corner.

<!-- Generated by doc/tables.py from the clean-clone sign-off of 8972b59. Edit the script, not this table. -->

Figures from the clean-clone sign-off of 8972b59, the worst over every corner and sample of a row.

| Parameter | Limit | Worst | Where | Status | Source |
|---|---|---|---|---|---|
| Static read error after same-corner calibration, 64-cycle window, taps at mean + 3 sigma (model) | at most 25 mV | 19.99 mV | ss_cold | met | model |
| Static read error, stretch goal (model) | at most 15 mV | 19.99 mV | ss_cold | missed, stretch | model |
| Read error after a 40 C change since calibration, stretch goal (model) | at most 30 mV | 47.19 mV | ff_hot | missed, stretch | model |
| Model 64-cycle counts at 1.50, 1.80 and 1.95 V against the ring core's (extracted once drawn) | at most 1 % | 0.3477 % | ss_cold | met | model |
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 counts | 1.874 counts | ss_cold | met | extracted ring core and count buffer |
| Ring frequency with its rail at 1.95 V, at both ends of the temperature range | at most 500 MHz | 313.2 MHz | ff_hot, -40 C | met | extracted ring core and count buffer |
| 1.50 V tap error, loaded by the running ring, untrimmed, mean +- 3 sigma of 20 mismatch samples | within ±12 mV | +7.242 mV | ss_cold, 3sigma of 20 samples | met | extracted ring core and count buffer, other blocks schematic |
| 1.65 V tap error, loaded by the running ring, untrimmed, mean +- 3 sigma of 20 mismatch samples | within ±12 mV | +6.861 mV | ff_hot, 3sigma of 20 samples | met | extracted ring core and count buffer, other blocks schematic |
| 1.80 V tap error, loaded by the running ring, untrimmed, mean +- 3 sigma of 20 mismatch samples | within ±12 mV | +7.587 mV | ff_hot, 3sigma of 20 samples | met | extracted ring core and count buffer, other blocks schematic |
| 1.95 V tap error, loaded by the running ring, untrimmed, mean +- 3 sigma of 20 mismatch samples | within ±12 mV | +8.285 mV | ff_hot, 3sigma of 20 samples | met | extracted ring core and count buffer, other blocks schematic |
| Regulator phase margin, ring halted | at least 50 deg | 55.91 deg | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Regulator phase margin, ring running | at least 50 deg | 63.8 deg | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Regulator start-up and tap-step settling to within 2 mV, the worst of enable and each tap step | at most 500 ns | 428 ns | tt | met | extracted ring core and count buffer, other blocks schematic |
| 16-cycle calibration done, from reset release | at most 3.5 us | 3.48 us | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Static 1.70 V read after a 16-cycle calibration | within ±45 mV | -6.389 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Calibration-mode power from the analog supply | at most 1.4 mW | 0.6634 mW | tt | met | extracted ring core and count buffer, other blocks schematic |
| Main function at typical alone: reset, 64-cycle calibration, then a static 1.70 V read, whole circuit on transistors with the logic in d_cosim | within ±25 mV | -6.071 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Triangular droop 1.80 to 1.65 V every 20 ns: 64 pulses of 4 ns at 0 ns delay, error against the rail's mean over the aperture | within ±30 mV | +3.541 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Triangular droop read, 5 ns delay | within ±30 mV | +0.49 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Triangular droop read, 10 ns delay | within ±30 mV | -7.034 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Triangular droop read, 15 ns delay | within ±30 mV | -9.587 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Self-checking logic bench around the behavioural ring model: failed checks | at most 0 checks | 0 checks | no corner | met | RTL |
| Reset test in Icarus: outputs unknown after reset | at most 0 outputs | 0 outputs | no corner | met | RTL |
| Stock OpenROAD flow: detailed-route violations | at most 0 violations | 0 violations | no corner | met | flow |
| Stock OpenROAD flow: antenna violations | at most 0 violations | 0 violations | no corner | met | flow |
| Worst setup slack at the slow corner with a 5% derate | at least 0 ns | 0.791 ns | no corner | met | flow |
| Worst hold slack at the slow corner with a 5% derate | at least 0 ns | 0.276 ns | no corner | met | flow |
| Worst setup slack at the fast corner with a 5% derate | at least 0 ns | 1.657 ns | no corner | met | flow |
| Worst hold slack at the fast corner with a 5% derate | at least 0 ns | 0.185 ns | no corner | met | flow |
| Lowest vring from a reset during the 1.95 V tap, released at once, through the restart and path B closing again | at least -0.1 V | -0.05903 V | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Current through the vmon pin, either way, with vdda, vccd or vmon held at 0 through 10 ohm and the others at their maximum | at most 10 uA | 0.0255 uA | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Current through the vdda pin, either way, while vdda is held at 0 through 10 ohm with vccd and vmon at their maximum | at most 10 uA | 0.001619 uA | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Level shifters whose output is high while vccd is held at 0 through 10 ohm with vdda and vmon at their maximum | at most 0 shifters | 0 shifters | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Lowest vring over every power-sequence case | at least -0.1 V | -1.429e-08 V | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Highest vring over every power-sequence case | at most 1.98 V | 1.3 V | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| vdda rising 500 ns after reset release: calibration done over a table whose first window opened before vdda was valid (0 or 1) | at most 0 flag | 0 flag | tt | met | extracted ring core and count buffer, other blocks schematic |
| Static 1.70 V read after a 16-cycle calibration that waited for a late vdda | within ±45 mV | -16.05 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Lowest vring over power-up in reset, path B on, path A on, a count clear and a reset in measurement mode (whole circuit) | at least -0.1 V | -0.05834 V | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Highest vring over the same mode changes (whole circuit) | at most 1.98 V | 1.946 V | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Counted edges while the ring is held, with the held phase stepped through the count buffer's threshold and vmon and vccd moving | at most 0 counts | 0 counts | tt | met | extracted ring core and count buffer |
| Held-phase creep a 10 us gap, 16 apertures against the same train at 20 ns spacing | within ±0.0156 counts | +0.007113 counts | ff_hot | met | extracted ring core and count buffer |
| Held-phase creep over the 300 us read-time limit, one hold against the same train read at once | within ±0.3 counts | +0.1259 counts | ff_hot | met | extracted ring core and count buffer |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | within ±20 ps | +35.78 ps | ss_cold, level 1.5 | missed, open (`elast:spec:gating_pulse_error_1v50` in the pending list) | extracted ring core and count buffer |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | within ±12 ps | -66.98 ps | ss_cold | missed, open (`elast:spec:gating_pulse_error_1v95` in the pending list) | extracted ring core and count buffer |
| Held codes of the pulsed ring at vring 1.50 V, read at the phase pins in each of its 128 gaps, that the host cannot place | at most 0 codes | 6 codes | ss_cold, level 1.5 | missed, open (`elast:spec:gating_unplaced_codes_*` in the pending list) | extracted ring core and count buffer |
| Held codes of the pulsed ring at vring 1.95 V, read at the phase pins in each of its 128 gaps, that the host cannot place | at most 0 codes | 1 codes | tt | missed, open (`elast:spec:gating_unplaced_codes_*` in the pending list) | extracted ring core and count buffer |
| Host's fine count of the pulsed ring at vring 1.50 V at the end of its train, less the bench's count and fraction of a cycle at resume | within ±0.1 counts | +0.1313 counts | tt, level 1.5 | missed, open (`elast:spec:gating_fine_count_error_*` in the pending list) | extracted ring core and count buffer |
| Host's fine count of the pulsed ring at vring 1.95 V at the end of its train, less the bench's count and fraction of a cycle at resume | within ±0.1 counts | +0.0779 counts | ss_cold | met, open (`elast:spec:gating_fine_count_error_*` in the pending list) | extracted ring core and count buffer |
| Per-pulse aperture error with device mismatch: 32 pulses of 4 ns against one 128 ns window at vring 1.50 V, 3 fixed-seed samples | within ±20 ps | -29.03 ps | tt, sample 1 | missed, open (`elast:spec:gating_pulse_error_mismatch` in the pending list) | extracted ring core and count buffer |
| Tap error in the model, worst tap at its mean plus or minus 3 sigma over 30 regulator copies at the operating point (model) | at most 12 mV | 7.987 mV | ss_cold | met | model |
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference, extracted ring core | at most 3 counts | 1.901 counts | ss_cold | met | extracted ring core and count buffer |
| Model 64-cycle counts at 1.55, 1.65 and 1.85 V, between the levels of its ring runs, against the ring core's own 1280 ns apertures (model against extracted ring core) | at most 1 % | 0.3517 % | ss_cold | met | model |

<!-- End of generated table -->

## Read accuracy (model)

Static read accuracy over the whole rail and every combination of tap errors is too long a record for transistor runs, so it comes from the read model (`model/`). The model says a count is the ring's frequency at its rail times the time the ring runs. It takes every parameter from block runs at the corner, made by the model bench in the same sign-off run on the extracted ring core and count buffer:

| Term | Taken from |
|---|---|
| f(V) | short ring runs at eight levels from 1.45 to 2.00 V, interpolated in ln f |
| start phase and state shares | the same runs, less the count buffer's output delay for the start phase, because an edge in flight when the ring stops is still counted, and the ten state shares from the five buffers' Schmitt stages |
| tap error | 30 regulator copies at their operating point, each with its own mismatch draw from the kit's matching constants, loaded by a current sink at the running ring's mean current from the same run. The taps are set at their mean plus or minus 3 sigma in every combination of signs. |
| table quantization | either whole count of a free-running ring over the 1280 ns window |
| read quantization | the stop placed in the state that the corner's shares give, converted by the host with its fixed tt weights |
| per-pulse error | the slope between trains of 4 and 16 pulses at eight levels from 1.50 to 1.95 V, which holds the aperture error, the charge injection of the hold gates and vring's recovery between pulses and cancels a one-time start or stop offset. A read between two levels takes the worse neighbour. |
| hold creep | the same train held for the 300 us read-time limit at 1.95 V |
| jitter | an estimate from .noise of one ring stage at its switching point, accumulated over every stage transition of a read, at plus or minus 3 sigma |

A read is the host's own conversion of the count that the model predicts, and the error is the read minus the rail. The model scans the rail from 1.50 to 1.95 V in 10 mV steps and takes each read both ways, as one 64-cycle aperture and as 64 pulses of 4 ns, and the worse of the two is the figure of row static_read_error. The same reads after a 40 C change of temperature since calibration, inside -40 to 125 C, give drift_read_error. For those the model repeats its ring runs at the new temperature, at all eight levels, and keeps the per-pulse error, creep and jitter of the calibration temperature. In the same run the model's 64-cycle counts at 1.50, 1.80 and 1.95 V are compared with the extracted core's counts of one 1280 ns aperture (row model_agreement).

The model report under `doc/` (written by `make model-report` from the sign-off run's logs) gives every parameter and the static error with one term taken out at a time. In the clean-clone sign-off of 8972b59 a single 64-cycle aperture reads within 12.8 mV at every corner, and the 64-pulse read within 18.6 mV at tt, 20.0 mV at ss_cold and 15.9 mV at ff_hot, against 25 mV. Quantization, the state weights and the table curvature alone cost 4.1 to 6.1 mV. The per-pulse error of the folded ring core (-70 to +52 ps in the model's 4- and 16-pulse runs) is the largest term, and without it the pulsed reads stay within 13.5 mV.

In the same run the model's tap copies have a sigma of 1.63 to 2.58 mV against 1.78 to 2.57 mV in the taps rows, and a 1.50 V mean of -0.80 to -0.90 mV against +0.88 to +1.08 mV (the model report's Taps section). The model's tap term is therefore a little optimistic at 1.50 V.

## Calibration records

`make calibration-records` runs the whole circuit on transistors at tt, ss_cold and ff_hot outside CI, with a full 64-cycle calibration and then static reads from 1.50 to 1.95 V in 50 mV steps, each as 64 pulses of 4 ns and as one 1280 ns aperture. Its record under `doc/` names the commit and command that made it, and the model report sets its counts beside the model's. In the record made at 8972b59 every read at ss_cold is within 8.7 mV. At ff_hot the counts fall short of the model's from 1.70 V up, the table's 1.80 V entry by 9 counts, and the reads reach -102.2 mV (64 pulses, 1.80 V) and +20.2 mV (one aperture, 1.85 V), outside the ±25 mV of the static read at 1.80 V. The tt run's co-simulation fell behind ngspice twice, so the record counts it as failed. Neither cause is found yet, and both items stand in the pending list.

## Plots

`make plots` draws every plot below from the sign-off run in build/signoff with `doc/plots.py` (which needs matplotlib), and redraws the layout picture with `make layout-png`.

![Droop reads against the rail's mean](droop_reads.png)

The four droop reads of the droop bench at tt (64 apertures of 4 ns at delays of 0, 5, 10 and 15 ns into the 20 ns triangle from 1.80 to 1.65 V), against the rail's mean over the aperture, with the ±30 mV band of the specification. Counts are turned into volts as above. The picture was drawn by `doc/plots.py` from the droop bench's run.log in the clean-clone sign-off of 8972b59 (extracted ring core and count buffers, other blocks schematic, logic in d_cosim).

![Count against vring](count_vs_vring.png)

The count of a 64-cycle window against vring at tt, ss_cold and ff_hot, as the model's f(V) times 1280 ns, with the four table points of a calibration at the taps' nominal voltages. Drawn by `doc/plots.py` from the model bench's frequency.csv and table.csv in the clean-clone sign-off of 8972b59 (model, from ring runs on the extracted ring core and count buffers).

![Model read error](model_read_error.png)

The model's worst read error from 1.50 to 1.95 V at each corner, for one 64-cycle aperture and for 64 pulses of 4 ns, with the ±25 mV limit. Drawn from the model bench's read_error.csv in the same run (model).

![Ring core layout](ring_core_layout.png)

The ring core as drawn by `layout/ring_core.tcl`, pictured by `make layout-png` with KLayout. The picture shows the folded core of the same run's layout.

## Open items

Every row that is not met stands in the pending list (`signoff/pending`) with its reason and best figure, and CI prints it after the sign-off runs. The model's static read error is met at every corner. The per-pulse aperture error is missed at ss_cold at both levels, at ff_hot and 1.95 V, and in one mismatch sample (design review, cases C1 and V3), after the trims recorded in the failure note on the folded ring core. The phase read-out's own rows are missed as well: a few held codes of a 128-pulse train that the host cannot place (it refuses such a read), and a fine count up to 0.131 count high at 1.50 V. On the folded core the per-pulse sweep over the rail and the crossings (records under `doc/`) show the per-pulse error worse between the two trimmed levels, up to -104 ps at ss_cold and 1.90 V, and a phase pin left at 0.46 of vccd at ss_rc_low and 1.50 V; the calibration records read up to -37.6 mV at ff_hot on transistors, where the model gives 14.9 mV. A reset during the 1.95 V tap with an immediate release is also listed, because vring dips below the -0.1 V that holds for the other mode changes.
