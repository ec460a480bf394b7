Operating point of the extracted switch failed at ss_cold
=========================================================

With the buses widened, the switch drop bench on the switch extracted with wire resistance (about
18,000 resistors) no longer found its operating point at ss_cold. ngspice's Sparse solver went
through dynamic and true gmin stepping and was still in source stepping after 9 minutes, while the
same deck had passed on the narrower buses and passed at the other corners. The switch's decks now
select KLU (`.option klu`), which finds the operating point at once. The drop at ss_cold is
11.97 mV (switch_drop bench, extracted with wire resistance). Neither deck runs .noise, which KLU
breaks.
