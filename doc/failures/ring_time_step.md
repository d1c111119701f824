# Ring current wrong with a coarse time step

The first loop bench ran its transient with a 1 ns print step, which also limits ngspice's largest internal step to 1 ns. The ring still oscillated, but at a 7 % longer period and with 10 % less current than a run with a 2 ps step, so the running-ring load seen by the regulator was wrong. The benches now cap the internal step at 50 ps, which agrees with 2 ps and 20 ps runs within 0.2 % in period and current.
