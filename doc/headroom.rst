Sense amplifier headroom
========================

Every MOS of the sense amplifier is a thin-oxide device (sg13_lv_nmos or sg13_lv_pmos). The
design aims to hold every device in the first stage's signal path 50 mV above its saturation
voltage (PSP's ``vdss``) at every corner and in both phases. With thin oxide that aim is not met
everywhere, and the record below says where. It was printed from the schematic with the command::

    python3 -m benches.headroom

It simulates the analog core of ``spice/elmas_core.spice`` with the leaf netlists of
``build/xschem`` at the five corners of the specification. The zeroing column has both OTA inputs
at VIN, the nulling loop closed and the second stage held where amplifying at 40 mA left it. The
amplifying columns have the sense loop closed at 1 mA and at 40 mA of core current, with the
nulling correction held. Each figure is Vds less vdss in mV, and the node voltages show where the
zeroed first stage (O1 in the zeroing column, which equals the sampled reference VREF) lands
against the second stage's input (X2).

Bias
----

With both inputs at VIN, the pair's gates would sit at the top rail, and a thin-oxide NMOS has so
little threshold at ff_hot that its Vgs could not hold the pair and the folding source above it.
NMOS source followers (MFA, MFB, four fingers of W 2 um and L 4 um, each with a one-unit sink)
therefore shift the gates down to GAS and GBS, 0.27 V below VIN at ff_hot and 0.39 V at ss_cold.
The pair (two fingers of W 2 um and L 4 um a half) then runs in moderate inversion with at least
164 mV to spare (ff_hot, zeroing), and the tail (MNT) keeps 134 mV at ss_cold without a cascode.
The followers are as large as the pair's fingers because their gates float in the gap before
PHI_AMP, and a small gate lets switch injection kick the follower gate at reconnection.

The folding sources (M3A, M3B, five fingers of W 8 um and L 1 um) are wide and short, so their vdss
stays near its weak-inversion floor of 0.155 V at ff_hot. Five fingers against the pair's four
units leave about one unit in the output branch, which raises its resistance. The PMOS cascodes
(M4A, M4B, six fingers of W 4 um and L 2 um) are wide for a low vdss (0.15 V at ff_hot), because O1
sits at the second stage's input level and leaves the folding source and the cascode together only
0.48 V at ff_hot. The folding nodes FA and FB are placed by the cascode reference: a unit current
through RP (1.8 times the bias cell's resistor) sets the reference diode MPC, drawn at the
cascodes' size, so that FA and FB sit 0.21 V to 0.27 V below VIN at every corner.

The mirror's input device M7A is diode-connected at its own drain (SA), and the input branch has no
NMOS cascode. Its twin M8A is kept beside M8B for matching with its drain and source shorted to SA.
A cascode with a fixed gate in series with a diode would set its own current and fight the
folding branch. The mirror runs in strong inversion (W 1 um, L 6 um a finger), so that the diode's
Vds, which is its Vgs, stays over its vdss at ff_hot. The output cascode M8B takes its gate from
the low-voltage reference MCN over RN (1.6 times the bias cell's resistor), which holds SB above
the mirror's vdss and leaves M8B its room at ss_hot. The different drain voltages of M7A and M7B
give a systematic offset, which the auto-zero removes with the rest of the offset.

The nulling reference's dummy (M5D, MN5D) is unchanged. It holds VREF within 12 mV of X2 at 40 mA
at every corner. The second stage (M5) leaves saturation at 1 mA at ff_hot, as before, because the
follower gate then rises close to VIN. The sense loop keeps its phase margin there (stability
bench), and at the threshold current M5 has 0.36 V to spare.

Where the aim is missed
-----------------------

The first stage's worst margin is 32 mV, on the mirror diode M7A at ff_hot, which carries less
current than before. The PMOS cascode M4B has 61 mV at ff_hot, the output cascode M8B 66 mV and
M7B 59 mV at ss_hot. Every first-stage device is saturated at every corner and in both phases.
More room for the cascode costs the folding source the same amount, and more room for M8B costs
the mirror, so 50 mV cannot be held on both sides at once with thin-oxide devices.

The first-stage gain meets first_stage_gain (at least 60 dB) at every corner. The stability bench
prints 61.4 dB at ff_hot and 61.9 dB at ss_hot on the extracted cell, and 66 dB to 67.5 dB at the
other corners. The failure note "First-stage gain with a thin-oxide pair" records how the gain was
reached.

Record
------

Printed from the schematic by ``python3 -m benches.headroom`` (every corner)::

    corner tt (tt, 1.20 V, 27 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      MFA          217       218       232
      MFB          217       218       232
      MFAS         730       730       715
      MFBS         730       730       715
      M1A1         348       348       361
      M1A2         348       348       361
      M1B1         348       348       361
      M1B2         348       348       361
      M2A1         461       462       462
      M2A2         461       462       462
      M2B1         462       463       463
      M2B2         462       463       463
      MNT          311       312       299
      MNTN         261       261       261
      M3A          114       114       113
      M3B          114       114       113
      M4A          545       546       545
      M4B          199       210       194
      M8B          275       265       281
      M7A          158       159       159
      M7B           95        95        93
      M5           497       162       497
      MN6          375       701       375
      MPF          652      1076       652
      V(O1)     0.6531    0.6423    0.6587
      V(X2)     0.6587    0.6423    0.6587
      V(VREF)    0.6508    0.6516    0.6508
      V(OUT2)    0.5051    0.8311    0.5051
      V(FA)     0.9662    0.9669    0.9669
      V(SA)     0.3064    0.3065    0.3078
      V(GAS)    0.8598    0.8602    0.8455
      V(TAIL)    0.4415    0.4418    0.4294
      V(TAILN)    0.3916    0.3916    0.3916
    corner ss_cold (ss, 1.08 V, -40 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      MFA          297       297       315
      MFB          297       297       315
      MFAS         584       584       566
      MFBS         584       584       566
      M1A1         486       487       503
      M1A2         486       487       503
      M1B1         484       485       501
      M1B2         484       485       501
      M2A1         609       610       610
      M2A2         609       610       610
      M2B1         612       612       612
      M2B2         612       612       612
      MNT          149       150       134
      MNTN          70        70        70
      M3A          113       113       112
      M3B          114       115       114
      M4A          407       408       406
      M4B          287       301       285
      M8B          171       158       174
      M7A          254       254       255
      M7B           93        93        91
      M5           591       289       591
      MN6          228       521       228
      MPF          538       979       538
      V(O1)     0.4928    0.4796    0.4955
      V(X2)     0.4955    0.4796    0.4955
      V(VREF)    0.4863    0.4870    0.4863
      V(OUT2)    0.3308    0.6241    0.3308
      V(FA)     0.8724    0.8731    0.8733
      V(SA)     0.3737    0.3738    0.3754
      V(GAS)    0.6870    0.6873    0.6689
      V(TAIL)    0.2524    0.2526    0.2372
      V(TAILN)    0.1734    0.1734    0.1734
    corner ss_hot (ss, 1.08 V, 125 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      MFA          150       150       171
      MFB          150       150       171
      MFAS         599       599       578
      MFBS         599       599       578
      M1A1         251       252       270
      M1A2         251       252       270
      M1B1         251       251       270
      M1B2         251       251       270
      M2A1         381       381       382
      M2A2         381       381       382
      M2B1         381       382       382
      M2B2         381       382       382
      MNT          174       174       157
      MNTN         130       130       130
      M3A           98        98        97
      M3B           98        98        97
      M4A          380       381       379
      M4B          164       179       156
      M8B           81        66        91
      M7A          106       106       107
      M7B           62        61        59
      M5           502        90       502
      MN6          169       568       169
      MPF          443       923       443
      V(O1)     0.5165    0.5018    0.5259
      V(X2)     0.5259    0.5018    0.5259
      V(VREF)    0.5146    0.5154    0.5146
      V(OUT2)    0.3403    0.7393    0.3403
      V(FA)     0.8286    0.8293    0.8298
      V(SA)     0.3005    0.3006    0.3029
      V(GAS)    0.7694    0.7696    0.7489
      V(TAIL)    0.3450    0.3451    0.3281
      V(TAILN)    0.3006    0.3007    0.3007
    corner ff_cold (ff, 1.32 V, -40 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      MFA          250       250       260
      MFB          250       250       260
      MFAS         867       867       857
      MFBS         867       867       857
      M1A1         386       386       395
      M1A2         386       386       395
      M1B1         386       387       395
      M1B2         386       387       395
      M2A1         475       476       476
      M2A2         475       476       476
      M2B1         475       476       476
      M2B2         475       476       476
      MNT          457       458       449
      MNTN         423       423       423
      M3A          130       130       129
      M3B          129       129       129
      M4A          705       705       704
      M4B          191       199       187
      M8B          462       454       467
      M7A          177       177       177
      M7B          122       122       121
      M5           462       180       462
      MN6          581       856       581
      MPF          842      1219       842
      V(O1)     0.8106    0.8028    0.8147
      V(X2)     0.8147    0.8028    0.8147
      V(VREF)    0.8090    0.8097    0.8090
      V(OUT2)    0.6850    0.9606    0.6850
      V(FA)     1.0925    1.0932    1.0929
      V(SA)     0.2963    0.2963    0.2970
      V(GAS)    0.9712    0.9716    0.9615
      V(TAIL)    0.5618    0.5622    0.5535
      V(TAILN)    0.5272    0.5272    0.5272
    corner ff_hot (ff, 1.32 V, 125 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      MFA          108       109       120
      MFB          108       109       120
      MFAS         874       874       863
      MFBS         874       874       863
      M1A1         164       164       174
      M1A2         164       164       174
      M1B1         166       166       176
      M1B2         166       166       176
      M2A1         257       257       257
      M2A2         257       257       257
      M2B1         254       255       255
      M2B2         254       255       255
      MNT          465       466       456
      MNTN         473       473       473
      M3A          113       113       113
      M3B          111       111       111
      M4A          674       675       673
      M4B           70        84        61
      M8B          374       360       383
      M7A           32        32        33
      M7B           87        86        85
      M5           359       -26       359
      MN6          535       907       535
      MPF          756      1162       756
      V(O1)     0.8341    0.8209    0.8430
      V(X2)     0.8430    0.8209    0.8430
      V(VREF)    0.8367    0.8375    0.8367
      V(OUT2)    0.7084    1.0804    0.7084
      V(FA)     1.0507    1.0514    1.0512
      V(SA)     0.2285    0.2286    0.2296
      V(GAS)    1.0472    1.0476    1.0360
      V(TAIL)    0.6388    0.6391    0.6293
      V(TAILN)    0.6461    0.6461    0.6461
    worst headroom, first stage: 32 mV (M7A, ff_hot, zero), aim 50 mV
    worst headroom, second stage and follower: -26 mV (M5, ff_hot, amp_1ma), aim 50 mV
