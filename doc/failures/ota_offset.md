# Tap spread too wide for the tap budget

With the pair at 40 um by 10 um (W/L of 4) and 20 uA a side, the pair ran in strong inversion with gm of 67 uS, while the 20 um by 5 um mirror had 118 uS. The mirror's threshold mismatch then reached the input amplified by 1.8, and 20 mismatch samples at tt gave a vcal sigma of 3.5 mV at the 1.95 V tap against the 3 mV that the 9 mV budget allows.

The pair keeps its 400 um2 but is now 100 um by 4 um at 10 uA a side, near weak inversion, and the mirror is 10 um by 10 um with about 0.3 V of overdrive, so its gm is a fraction of the pair's. The Miller capacitor and nulling resistor were resized for the higher pair gm.

The mirror was later cut to 4 um by 4 um at the same W/L, because its pole cost the regulator phase margin with the ring idle (failure note "Regulator unstable with the ring halted"). Its gm is still a fraction of the pair's, and the model's regulator copies at tt put the tap sigma at 1.7 to 2.5 mV.
