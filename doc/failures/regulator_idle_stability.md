# Regulator unstable with the ring halted

The first loop used the OTA's Miller pole as the only dominant pole, with 10 pF on vcal and a 130 kohm string. With the ring halted the load is only the string, so the vcal pole fell to about 120 kHz, far below crossover, and the loop-gain run gave a phase margin of -15 deg at tt.

Three changes fixed it. The nulling resistor was raised well above 1/gm of the second stage, which puts a left-half-plane zero near 1.7 MHz that offsets the low vcal pole. The string was lowered to 49 kohm (40 uA at 1.95 V), which raises the idle vcal pole and narrows the change of pass gm between idle and running. A 1.25 pF feed-forward capacitor across the string cancels the pole of the tap impedance against the 400 um2 input pair. The loop bench now reads 56 to 62 deg at tt, ss_cold and ff_hot, idle and running.

A first try with the feed-forward capacitor on the 130 kohm string left a slow tail of about 100 ns after every tap step (top resistance times the capacitor), which is why the string current went up rather than the capacitor.
