Slow trip at ff_hot after the thin-oxide rebias
===============================================

After the sense amplifier moved to thin-oxide MOS only, the guard bench's trip delay after its
60 mA load step was 2.05 us at ff_hot (CI run, both cells extracted), and its function check, which
holds that delay under 2 us, failed. The trip bench's 200 mA step still tripped in 1.36 us.

Cause. The narrow input pair in strong inversion has about a sixth of the transconductance of the
part-1 pair, so the sense loop's crossover at 35 mA fell to 0.11 MHz to 0.19 MHz while the 1.35 pF
Miller capacitor stayed, and its phase margins stood at 85 to 94 degrees.

Fix. The Miller capacitor is 25 um by 25 um (0.94 pF). With 21 um (0.66 pF) the delay was 1.25 us
but the saturated-replica margin fell to 41.4 degrees at ff_cold. With 25 um the guard bench at
ff_hot gives 1.55 us and function_ok 1, and the saturated-replica margin is 55.9 degrees at ff_cold
and 61.2 degrees at ff_hot (stability bench, extracted sense amplifier, `signoff sim`).
