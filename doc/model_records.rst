Model records
=============

.. Written by benches/records.py from the runs of `make records`; do not edit.

These records come from the real-number model alone, with every parameter taken
from the block simulations at each corner (sense amplifier and switch extracted,
the other blocks from their schematics). They were made by ``make records`` on
commit 4039f51-dirty. No transistor-level threshold search was run for them.

Threshold against code
----------------------

The table gives the model's rising trip point in mA at each code before trim, found
on a 0.1 mA/us ramp of the core current, beside the nominal tap value
10 mA × (28 + code) / 9.

==== ===== ====== ===== ===== ===== ====== ====== ===== ===== ===== ======
Code Tap   ss_m40 ss_0  ss_27 ss_85 ss_125 ff_m40 ff_0  ff_27 ff_85 ff_125
==== ===== ====== ===== ===== ===== ====== ====== ===== ===== ===== ======
0    31.11 31.48  31.53 31.56 31.62 31.68  31.57  31.61 31.64 31.70 31.76
1    32.22 32.61  32.66 32.69 32.76 32.81  32.70  32.74 32.77 32.83 32.89
2    33.33 33.74  33.79 33.82 33.89 33.94  33.82  33.87 33.89 33.96 34.02
3    34.44 34.86  34.92 34.95 35.02 35.07  34.95  34.99 35.02 35.09 35.16
4    35.56 35.99  36.04 36.08 36.15 36.21  36.08  36.12 36.15 36.22 36.29
5    36.67 37.12  37.17 37.21 37.28 37.34  37.20  37.25 37.28 37.35 37.42
6    37.78 38.25  38.30 38.34 38.41 38.47  38.33  38.38 38.41 38.48 38.55
7    38.89 39.37  39.43 39.47 39.54 39.60  39.46  39.51 39.54 39.61 39.68
8    40.00 40.50  40.56 40.60 40.67 40.74  40.58  40.63 40.66 40.74 40.81
9    41.11 41.63  41.69 41.73 41.81 41.87  41.71  41.76 41.79 41.87 41.94
10   42.22 42.76  42.82 42.86 42.94 43.00  42.84  42.89 42.92 43.00 43.07
11   43.33 43.88  43.95 43.99 44.07 44.13  43.97  44.02 44.05 44.13 44.21
12   44.44 45.01  45.08 45.12 45.20 45.27  45.09  45.14 45.18 45.26 45.34
13   45.56 46.14  46.20 46.25 46.33 46.40  46.22  46.27 46.31 46.39 46.47
14   46.67 47.27  47.33 47.38 47.46 47.53  47.35  47.40 47.44 47.52 47.60
15   47.78 48.39  48.46 48.51 48.59 48.66  48.47  48.53 48.56 48.65 48.73
==== ===== ====== ===== ===== ===== ====== ====== ===== ===== ===== ======

Threshold against temperature
-----------------------------

The table gives the model's threshold at code 8 against temperature.

====== ======= ======= =============== ==============
Corner Process VIN (V) Temperature (C) Threshold (mA)
====== ======= ======= =============== ==============
ss_m40 ss      1.08    -40             40.501
ss_0   ss      1.08    0               40.560
ss_27  ss      1.08    27              40.598
ss_85  ss      1.08    85              40.674
ss_125 ss      1.08    125             40.736
ff_m40 ff      1.32    -40             40.584
ff_0   ff      1.32    0               40.633
ff_27  ff      1.32    27              40.665
ff_85  ff      1.32    85              40.737
ff_125 ff      1.32    125             40.812
====== ======= ======= =============== ==============

.. image:: model_threshold_code.png

.. image:: model_threshold_temperature.png
