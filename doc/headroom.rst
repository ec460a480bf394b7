Sense amplifier headroom
========================

Every device in the sense amplifier's signal path is held at least 50 mV above its saturation
voltage (PSP's ``vdss``) in the first stage, at every corner and in both phases. The record below
was printed by the schematic, with the command::

    python3 -m benches.headroom

It simulates the analog core of ``spice/elmas_core.spice`` with the leaf netlists of
``build/xschem`` at the five corners of the specification. The zeroing column has both OTA inputs
at VIN, the nulling loop closed and the second stage held where amplifying at 40 mA left it. The
amplifying columns have the sense loop closed at 1 mA and at 40 mA of core current, with the
nulling correction held. Each figure is Vds less vdss in mV, and the node voltages below show
where the zeroed first stage (O1 in the zeroing column, which equals the sampled reference VREF)
lands against the second stage's input (X2).

Bias
----

The first stage has a thick-oxide input pair (sg13_hv_nmos). With both inputs at VIN, a thin-oxide
pair leaves its source only 0.36 V below VIN at ff_hot, so the pair and the folding sources cannot
both have 50 mV to spare there. The pair's Vgs of about 0.7 V moves the tail down and leaves the
pair 0.28 V over saturation at ff_hot, while the single tail device keeps 0.16 V at ss_cold.

The folding sources and the cascodes share a low-voltage cascode reference. A unit current through
RP (1.8 times the bias cell's resistor) sets the cascode reference diode MPC at the cascodes' own
density, so the folding nodes sit at VIN less 0.2 V to 0.25 V at every corner. The output cascodes
take their gate from the same kind of reference (MCN over RN), so the mirror's drains sit at about
0.2 V. The mirror (M7A, M7B) is thick-oxide too, because the mirror input node is its gate, and a
thin-oxide Vgs leaves no room for the cascode above it at ff_hot.

The nulling reference's dummy (M5D, MN5D) is one fifth of the second stage at its current density,
and its sink now has its drain on VREF, at the second stage's input level, instead of 0.19 V under
a cascode. At the threshold current VREF is within 11 mV of X2 at every corner (32 mV before), so
at 60 dB of first-stage gain the finite-gain part of the residual stays near 10 uV.

The second stage (M5) leaves saturation at 1 mA at ff_hot, because the follower gate then rises to
within 0.25 V of VIN. The sense loop keeps its phase margin there (stability bench), and at the
threshold current M5 has 0.36 V to spare.

Record
------

::

    corner tt (tt, 1.20 V, 27 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      M1A1         415       416       429
      M1A2         415       416       429
      M1B1         416       416       429
      M1B2         416       416       429
      M2A1         472       473       473
      M2A2         472       473       473
      M2B1         472       473       473
      M2B2         472       473       473
      MNT          309       309       296
      MNTN         261       261       261
      M3A           93        93        92
      M3B           93        93        92
      M4A          226       226       225
      M4B          203       212       195
      M8A          298       298       299
      M8B          321       313       329
      M7A           79        79        79
      M7B           80        80        80
      M5           497       162       497
      MN6          375       701       375
      MPF          653      1076       653
      V(O1)     0.6507    0.6423    0.6586
      V(X2)     0.6586    0.6423    0.6586
      V(VREF)    0.6508    0.6516    0.6508
      V(OUT2)    0.5056    0.8311    0.5056
      V(FA)     0.9757    0.9763    0.9761
      V(SA)     0.1956    0.1957    0.1951
      V(TAIL)    0.4393    0.4396    0.4266
      V(TAILN)    0.3907    0.3908    0.3908
    corner ss_cold (ss, 1.08 V, -40 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      M1A1         505       506       522
      M1A2         505       506       522
      M1B1         502       503       519
      M1B2         502       503       519
      M2A1         617       618       618
      M2A2         617       618       618
      M2B1         620       621       621
      M2B2         620       621       621
      MNT          174       174       158
      MNTN          68        68        68
      M3A           96        96        96
      M3B           99        99        99
      M4A           59        60        59
      M4B          292       300       284
      M8A          435       435       436
      M8B          203       196       212
      M7A           89        89        88
      M7B           83        83        82
      M5           591       289       591
      MN6          228       521       228
      MPF          540       980       540
      V(O1)     0.4872    0.4796    0.4955
      V(X2)     0.4955    0.4796    0.4955
      V(VREF)    0.4863    0.4870    0.4863
      V(OUT2)    0.3314    0.6243    0.3314
      V(FA)     0.8790    0.8797    0.8796
      V(SA)     0.1826    0.1827    0.1819
      V(TAIL)    0.2767    0.2770    0.2609
      V(TAILN)    0.1710    0.1710    0.1710
    corner ss_hot (ss, 1.08 V, 125 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      M1A1         318       318       336
      M1A2         318       318       336
      M1B1         317       317       336
      M1B2         317       317       336
      M2A1         392       393       393
      M2A2         392       393       393
      M2B1         393       394       394
      M2B2         393       394       394
      MNT          197       197       179
      MNTN         129       129       129
      M3A           74        74        73
      M3B           74        75        74
      M4A          110       111       110
      M4B          170       184       160
      M8A          196       196       198
      M8B          137       124       148
      M7A           56        56        55
      M7B           54        53        53
      M5           501        89       501
      MN6          170       569       170
      MPF          444       923       444
      V(O1)     0.5150    0.5018    0.5258
      V(X2)     0.5258    0.5018    0.5258
      V(VREF)    0.5146    0.5154    0.5146
      V(OUT2)    0.3409    0.7395    0.3410
      V(FA)     0.8402    0.8409    0.8410
      V(SA)     0.2049    0.2049    0.2039
      V(TAIL)    0.3680    0.3681    0.3500
      V(TAILN)    0.3003    0.3003    0.3003
    corner ff_cold (ff, 1.32 V, -40 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      M1A1         457       457       466
      M1A2         457       457       466
      M1B1         458       459       467
      M1B2         458       459       467
      M2A1         485       486       485
      M2A2         485       486       485
      M2B1         483       484       484
      M2B2         483       484       484
      MNT          439       439       430
      MNTN         422       422       422
      M3A          112       112       111
      M3B          110       110       110
      M4A          366       367       366
      M4B          192       198       186
      M8A          331       331       332
      M8B          504       498       510
      M7A           99        99        99
      M7B          103       103       102
      M5           462       180       462
      MN6          581       856       581
      MPF          843      1219       843
      V(O1)     0.8085    0.8028    0.8147
      V(X2)     0.8147    0.8028    0.8147
      V(VREF)    0.8090    0.8097    0.8090
      V(OUT2)    0.6853    0.9606    0.6853
      V(FA)     1.0997    1.1004    1.1000
      V(SA)     0.1943    0.1944    0.1940
      V(TAIL)    0.5430    0.5434    0.5343
      V(TAILN)    0.5264    0.5265    0.5265
    corner ff_hot (ff, 1.32 V, 125 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      M1A1         281       281       291
      M1A2         281       281       291
      M1B1         284       284       294
      M1B2         284       284       294
      M2A1         270       270       270
      M2A2         270       270       270
      M2B1         267       268       267
      M2B2         267       268       267
      MNT          452       452       442
      MNTN         474       474       474
      M3A           86        86        86
      M3B           83        84        83
      M4A          413       414       413
      M4B           73        88        66
      M8A          101       101       102
      M8B          438       423       445
      M7A           62        62        62
      M7B           72        72        72
      M5           358       -26       358
      MN6          535       907       535
      MPF          757      1162       757
      V(O1)     0.8354    0.8209    0.8430
      V(X2)     0.8430    0.8209    0.8430
      V(VREF)    0.8367    0.8375    0.8367
      V(OUT2)    0.7087    1.0804    0.7087
      V(FA)     1.0643    1.0650    1.0646
      V(SA)     0.2124    0.2125    0.2120
      V(TAIL)    0.6254    0.6257    0.6153
      V(TAILN)    0.6471    0.6471    0.6471
    worst headroom, first stage: 53 mV (M7B, ss_hot, amp_40ma), aim 50 mV
    worst headroom, second stage and follower: -26 mV (M5, ff_hot, amp_1ma), aim 50 mV
