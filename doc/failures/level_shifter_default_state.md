# Level shifter lost its default state at ff_hot

With vccd at 0 and vdda at 3.6 V (ff, 125 C) the first level shifter settled with out at 1.44 V and out_b at 0, drawing 95 uA through the output inverter. Both pull-downs are off without vccd, so the only thing that decided the latch was a weak permanent leak on node_b, and the latch PMOS on the other side overpowered it. The operating point found the wrong stable state.

The fix gives node_a its own pull-up whose gate sits at vccd. It is fully on while vccd is absent and only a weak leak while vccd is present. The leak on node_b now has its gate on node_a, so it only conducts in the off state and costs no current while out is high. The shifter now holds out at 0 and out_b at vdda with vccd at 0 at tt, ss_cold and ff_hot, and its static current with out high dropped from about 5 uA to about 0.2 uA.
