# Regulator restart from the 1.95 V tap missed 500 ns

A reset during the 1.95 V tap, released at once, leaves vcal near 1.95 V when the sequencer enables the regulator again, and the 1.50 V tap then has the same 500 ns as a start from zero. We ran this case in the loop bench with the sequencer's levels: reset at the end of the 1.95 V tap, reg_en, path B and cal_run low for 40 ns (the shortest the reset synchroniser allows), then a restart on the 1.50 V tap. At ss_cold the first cut was still moving 600 ns after the restart, 4.6 mV below the tap, and vring peaked at 2.146 V (schematic).

The regulator only sources current. The vcal clear (1 um wide, 1 um long) took far longer than 40 ns to empty the 12.3 pF of decoupling, so the reference restarted its soft-start ramp from zero while vcal sat 0.45 V above the tap. The OTA saturated with the pass device off, vcal fell only at the rate of the ring and the string, and the Miller capacitor wound up on the way. The first soft-start section was not cleared either, so after a short reset the reference ramp restarted steep.

The vcal clear is now 10 um wide and 0.5 um long, which empties the decoupling in a few ns, and the first soft-start section has its own clear. Every enable now starts from the same state as a power-up. In the loop bench (schematic) the restart settles in 403 ns at tt, 444 ns at ss_cold and 321 ns at ff_hot, and it is now the worst event at every corner. The loop bench's settling figure takes the worst of the start from zero, the three tap steps and this restart. What is left of the difference from a start from zero (362, 405 and 308 ns) is the charge on vring's decoupling, which path B dumps onto vcal at the restart.
