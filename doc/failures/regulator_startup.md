# Regulator start-up missed the first tap

Two problems showed up in the taps bench at the 1.50 V tap, whose window starts with the regulator's enable.

The OTA's power-down grounded stage1. At enable the second stage was therefore off and its current source pulled the pass gate to vdda before stage1 had charged up. Stage1 now waits at the bias diode's voltage while disabled and a switch in the second stage's source keeps it from sinking current meanwhile.

In power-down the parked pass device charged vcal to about 1.5 V while the soft-start reference began at zero. The OTA saturated with the pass gate at vdda, vcal could only fall at the rate of its load, and the integrator wound up. One of 20 mismatch samples at tt read 170 mV low and the others 10 to 55 mV low. vcal is now cleared to vss while disabled, so the reference and vcal ramp up together with the OTA in its linear range, and the soft start is a two-section RC so that the ramp starts with zero slope and the OTA does not slew at enable.
