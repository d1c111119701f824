# Ring states timed at the phase pins

The ring bench first timed the ten held states at the phase pins, which carry the 100 fF host bus. While the ring runs, each pin lags its held node by up to a tenth of a period, and its rise and fall lag by different amounts, so the shares timed there alternated between about 0.05 and 0.16 of a period. At ss_cold, -40 C and vring 1.95 V two pin edges crossed out of order and the bench failed on the state order.

The states are now timed at the count buffers' Schmitt outputs, which switch where a held code is decided, and the read model takes its corner's shares the same way. The phase pins are read only while the ring is halted, as the datasheet states, and there the lag does not matter.

A held node that stops just past its trip point still flips its buffer, so the held code leads the Schmitt-output timing by about the Schmitt stage's own delay. On the schematic at ff_hot and 1.95 V this put the host's fine count 0.109 count above the gating bench's own fraction at resume, against 0.1. Timing the states at the nodes' DC trip points would remove it, but a DC sweep inside the bench lost the Schmitt hysteresis, and a 40 mV/ns ramp read the trip points about 150 mV too wide, so that is not done.
