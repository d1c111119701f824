| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference, extracted ring core | at most 3 | 1.4805 | counts | ss_cold | 0.78656 | 1.4805 | met |
