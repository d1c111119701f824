| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static read error after same-corner calibration, 64-cycle window, taps at mean + 3 sigma (model) | at most 25 |  | mV |  |  |  | not measured |
| Static read error, stretch goal (model) | at most 15 |  | mV |  |  |  | not measured (stretch) |
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 1.4776 | counts | ss_cold | 0.78892 | 1.4776 | met on the schematic |
| Regulator phase margin, ring halted | at least 50 | 59.097 | deg | 59.097 | 62.177 | met on the schematic |
| Main function at typical alone: reset, 64-cycle calibration, then a static 1.70 V read, whole circuit on transistors with the logic in d_cosim | at least -25, at most 25 | -4.02 | mV | tt | -4.02 | -4.02 | met on the schematic |
| Self-checking logic bench around the behavioural ring model: failed checks | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | -56.323 | ps | ss_cold | -56.323 | 38.016 | missed on the schematic |
