Model records
=============

.. Written by benches/records.py from the runs of `make records`; do not edit.

These records come from the real-number model alone, with every parameter taken
from the block simulations at each corner (sense amplifier and switch extracted,
the other blocks from their schematics). They were made by ``make records``, whose
runs are in build/records. No transistor-level threshold search was run for them.

Threshold against code
----------------------

The table gives the model's rising trip point in mA at each code before trim, found
on a 0.1 mA/us ramp of the core current, beside the nominal tap value
10 mA × (28 + code) / 9.

==== ===== ====== ===== ===== ===== ====== ====== ===== ===== ===== ======
Code Tap   ss_m40 ss_0  ss_27 ss_85 ss_125 ff_m40 ff_0  ff_27 ff_85 ff_125
==== ===== ====== ===== ===== ===== ====== ====== ===== ===== ===== ======
0    31.11 31.37  31.41 31.43 31.45 31.47  31.53  31.57 31.58 31.62 31.66
1    32.22 32.50  32.54 32.56 32.59 32.60  32.66  32.69 32.71 32.75 32.79
2    33.33 33.62  33.66 33.69 33.72 33.73  33.79  33.82 33.84 33.88 33.93
3    34.44 34.75  34.79 34.82 34.85 34.86  34.92  34.95 34.97 35.01 35.06
4    35.56 35.88  35.92 35.94 35.98 36.00  36.04  36.08 36.10 36.14 36.19
5    36.67 37.01  37.05 37.07 37.11 37.13  37.17  37.21 37.23 37.27 37.32
6    37.78 38.14  38.18 38.20 38.24 38.26  38.30  38.33 38.36 38.40 38.45
7    38.89 39.26  39.31 39.33 39.37 39.39  39.42  39.46 39.48 39.53 39.58
8    40.00 40.39  40.44 40.46 40.50 40.53  40.55  40.59 40.61 40.66 40.71
9    41.11 41.52  41.57 41.59 41.64 41.66  41.68  41.72 41.74 41.79 41.85
10   42.22 42.65  42.70 42.72 42.77 42.79  42.80  42.85 42.87 42.92 42.98
11   43.33 43.77  43.82 43.85 43.90 43.92  43.93  43.97 44.00 44.05 44.11
12   44.44 44.90  44.95 44.98 45.03 45.06  45.06  45.10 45.13 45.18 45.24
13   45.56 46.03  46.08 46.11 46.16 46.19  46.18  46.23 46.26 46.31 46.37
14   46.67 47.16  47.21 47.24 47.29 47.32  47.31  47.36 47.38 47.44 47.50
15   47.78 48.28  48.34 48.37 48.42 48.45  48.44  48.48 48.51 48.57 48.63
==== ===== ====== ===== ===== ===== ====== ====== ===== ===== ===== ======

Threshold against temperature
-----------------------------

The table gives the model's threshold at code 8 against temperature.

====== ======= ======= =============== ==============
Corner Process VIN (V) Temperature (C) Threshold (mA)
====== ======= ======= =============== ==============
ss_m40 ss      1.08    -40             40.391
ss_0   ss      1.08    0               40.437
ss_27  ss      1.08    27              40.464
ss_85  ss      1.08    85              40.504
ss_125 ss      1.08    125             40.526
ff_m40 ff      1.32    -40             40.550
ff_0   ff      1.32    0               40.590
ff_27  ff      1.32    27              40.613
ff_85  ff      1.32    85              40.659
ff_125 ff      1.32    125             40.714
====== ======= ======= =============== ==============

.. image:: model_threshold_code.png

.. image:: model_threshold_temperature.png
